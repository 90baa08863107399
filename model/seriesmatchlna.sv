// seriesmatchlna real-number model

// Complex envelope at the carrier, one sample a rising clock edge. Waves are rms
// phasors in sqrt(W): in is incident at the input, out is delivered to 100 ohms.
module seriesmatchlna_model #(
    parameter real FS_HZ = 1.0e9,
    parameter real CARRIER_HZ = 60.0e9,
    parameter integer SEED = 1,
    parameter integer NOISE_ON = 1
) (
    input wire clk,
    input real in_re,
    input real in_im,
    output real out_re,
    output real out_im
);

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_KELVIN = 290.0;
    localparam integer MAX_POLES = 64;

    // $dist_normal returns integers, so draw in millionths of a sigma
    localparam integer NORMAL_SCALE = 1000000;

    // S-parameter index
    localparam integer S11 = 0;
    localparam integer S21 = 1;
    localparam integer S12 = 2;
    localparam integer S22 = 3;

    // rational functions of the two stages
    integer pole_count [1:2];
    real pole_re [1:2][0:MAX_POLES-1];
    real pole_im [1:2][0:MAX_POLES-1];
    real constant_re [1:2][0:3];
    real constant_im [1:2][0:3];
    real residue_re [1:2][0:3][0:MAX_POLES-1];
    real residue_im [1:2][0:3][0:MAX_POLES-1];

    // loaders called by the parameter file
    task set_pole_count(input integer stage, input integer count);
        begin
            if (count < 0 || count > MAX_POLES)
                $fatal(1, "seriesmatchlna_model: stage %0d has %0d poles, at most %0d fit", stage, count,
                       MAX_POLES);
            pole_count[stage] = count;
        end
    endtask

    task set_pole(input integer stage, input integer k, input real re, input real im);
        begin
            pole_re[stage][k] = re;
            pole_im[stage][k] = im;
        end
    endtask

    task set_constant(input integer stage, input integer index, input real re, input real im);
        begin
            constant_re[stage][index] = re;
            constant_im[stage][index] = im;
        end
    endtask

    task set_residue(input integer stage, input integer index, input integer k, input real re,
                     input real im);
        begin
            residue_re[stage][index][k] = re;
            residue_im[stage][index][k] = im;
        end
    endtask

    `include `SERIESMATCHLNA_PARAMS

    // complex arithmetic
    task automatic multiply(input real a_re, input real a_im, input real b_re, input real b_im,
                            output real re, output real im);
        begin
            re = a_re * b_re - a_im * b_im;
            im = a_re * b_im + a_im * b_re;
        end
    endtask

    task automatic divide(input real a_re, input real a_im, input real b_re, input real b_im,
                          output real re, output real im);
        real magnitude;
        begin
            magnitude = b_re * b_re + b_im * b_im;
            re = (a_re * b_re + a_im * b_im) / magnitude;
            im = (a_im * b_re - a_re * b_im) / magnitude;
        end
    endtask

    // evaluate d + sum of r / (j 2 pi f - p)
    task automatic evaluate(input integer stage, input integer index, input real frequency,
                            output real re, output real im);
        integer k;
        real term_re, term_im;
        begin
            re = constant_re[stage][index];
            im = constant_im[stage][index];
            for (k = 0; k < pole_count[stage]; k = k + 1) begin
                divide(residue_re[stage][index][k], residue_im[stage][index][k],
                       -pole_re[stage][k], 2.0 * PI * frequency - pole_im[stage][k], term_re, term_im);
                re = re + term_re;
                im = im + term_im;
            end
        end
    endtask

    // compress the amplitude on a Rapp curve, keeping the phase
    task automatic compress(input real wave_re, input real wave_im, input real saturation,
                            input real smoothness, output real re, output real im);
        real amplitude, scale;
        begin
            amplitude = $sqrt(wave_re * wave_re + wave_im * wave_im);
            scale = 1.0 / (1.0 + (amplitude / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness));
            re = wave_re * scale;
            im = wave_im * scale;
        end
    endtask

    // stage S-matrices at the carrier
    real stage1_re [0:3], stage1_im [0:3];
    real stage2_re [0:3], stage2_im [0:3];

    // cascade at the carrier; interstage is S21a / (1 - S22a S11b)
    real cascade_re [0:3], cascade_im [0:3];
    real interstage_re, interstage_im;

    // noise per re and im, sqrt(W)
    real stage1_sigma, stage2_sigma;
    integer seed;

    function real normal;
        input real sigma;
        begin
            normal = sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
        end
    endfunction

    integer index;
    real mismatch_re, mismatch_im, loop_re, loop_im, through_re, through_im, term_re, term_im;

    initial begin
        out_re = 0.0;
        out_im = 0.0;
        seed = SEED;

        // load the fit
        load_rational_functions;
        if (CARRIER_HZ < FIT_LOW_HZ || CARRIER_HZ > FIT_HIGH_HZ)
            $fatal(1, "seriesmatchlna_model: carrier %g Hz is outside the fitted band %g to %g Hz",
                   CARRIER_HZ, FIT_LOW_HZ, FIT_HIGH_HZ);
        if (STAGE1_NOISE_FACTOR < 1.0 || STAGE2_NOISE_FACTOR < 1.0)
            $fatal(1, "seriesmatchlna_model: a noise factor is below 1");

        // evaluate both stages at the carrier
        for (index = 0; index < 4; index = index + 1) begin
            evaluate(1, index, CARRIER_HZ, stage1_re[index], stage1_im[index]);
            evaluate(2, index, CARRIER_HZ, stage2_re[index], stage2_im[index]);
        end

        // form the interstage mismatch 1 - S22a S11b
        multiply(stage1_re[S22], stage1_im[S22], stage2_re[S11], stage2_im[S11], loop_re, loop_im);
        mismatch_re = 1.0 - loop_re;
        mismatch_im = -loop_im;

        // cascade S21 and S12
        divide(stage1_re[S21], stage1_im[S21], mismatch_re, mismatch_im, interstage_re, interstage_im);
        multiply(interstage_re, interstage_im, stage2_re[S21], stage2_im[S21],
                 cascade_re[S21], cascade_im[S21]);
        divide(stage1_re[S12], stage1_im[S12], mismatch_re, mismatch_im, term_re, term_im);
        multiply(term_re, term_im, stage2_re[S12], stage2_im[S12], cascade_re[S12], cascade_im[S12]);

        // cascade S11 = S11a + S12a S21a S11b / (1 - S22a S11b)
        multiply(stage1_re[S12], stage1_im[S12], interstage_re, interstage_im, through_re, through_im);
        multiply(through_re, through_im, stage2_re[S11], stage2_im[S11], term_re, term_im);
        cascade_re[S11] = stage1_re[S11] + term_re;
        cascade_im[S11] = stage1_im[S11] + term_im;

        // cascade S22 = S22b + S21b S12b S22a / (1 - S22a S11b)
        multiply(stage2_re[S21], stage2_im[S21], stage2_re[S12], stage2_im[S12], through_re, through_im);
        multiply(through_re, through_im, stage1_re[S22], stage1_im[S22], term_re, term_im);
        divide(term_re, term_im, mismatch_re, mismatch_im, term_re, term_im);
        cascade_re[S22] = stage2_re[S22] + term_re;
        cascade_im[S22] = stage2_im[S22] + term_im;

        // split the available noise k T0 (F - 1) FS_HZ over re and im
        stage1_sigma = NOISE_ON ? $sqrt(BOLTZMANN * T0_KELVIN * (STAGE1_NOISE_FACTOR - 1.0) * FS_HZ / 2.0) : 0.0;
        stage2_sigma = NOISE_ON ? $sqrt(BOLTZMANN * T0_KELVIN * (STAGE2_NOISE_FACTOR - 1.0) * FS_HZ / 2.0) : 0.0;
    end

    // signal path, one sample an edge
    real wave_re, wave_im;

    always @(posedge clk) begin
        // add stage 1 input noise
        wave_re = in_re;
        wave_im = in_im;
        if (NOISE_ON) begin
            wave_re = wave_re + normal(stage1_sigma);
            wave_im = wave_im + normal(stage1_sigma);
        end

        // pass stage 1 into the loaded interstage
        multiply(interstage_re, interstage_im, wave_re, wave_im, wave_re, wave_im);

        // compress stage 1
        compress(wave_re, wave_im, STAGE1_SATURATION, STAGE1_SMOOTHNESS, wave_re, wave_im);

        // add stage 2 input noise
        if (NOISE_ON) begin
            wave_re = wave_re + normal(stage2_sigma);
            wave_im = wave_im + normal(stage2_sigma);
        end

        // pass stage 2 into the load
        multiply(stage2_re[S21], stage2_im[S21], wave_re, wave_im, wave_re, wave_im);

        // compress stage 2
        compress(wave_re, wave_im, STAGE2_SATURATION, STAGE2_SMOOTHNESS, wave_re, wave_im);

        out_re <= wave_re;
        out_im <= wave_im;
    end

endmodule
