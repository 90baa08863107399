// seriesmatchlna model self-checking bench

// Runs the model on tests/cases/model_known_params.svh and checks it against the
// same known numbers written out below, in units of 2 pi GHz.
module tb_seriesmatchlna;

    localparam real PI = 3.14159265358979323846;
    localparam real GIGA_RADIANS = 2.0 * PI * 1.0e9;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_KELVIN = 290.0;
    localparam real FS_HZ = 2.0e9;
    localparam real CARRIER_HZ = 60.0e9;

    // tone levels and sweep
    localparam real SMALL_DBM = -40.0;
    localparam real LARGE_DBM = -8.0;
    localparam real SWEEP_STEP_DB = 0.01;
    localparam real SWEEP_END_DBM = 10.0;
    localparam integer NOISE_SAMPLES = 65536;

    // Tolerances. The tone is deterministic, so it must agree to rounding. The
    // sweep step is 0.01 dB, so the interpolated 1 dB point is good to far better
    // than 0.01 dB. The mean of 65536 complex noise powers has a spread of
    // 1/sqrt(65536) = 0.4 %, 0.55 % for re or im alone, so 3 % is over five sigma.
    localparam real TONE_TOLERANCE = 1.0e-9;
    localparam real P1DB_TOLERANCE_DB = 0.01;
    localparam real NOISE_TOLERANCE = 0.03;

    // known numbers
    localparam real STAGE1_SATURATION = 0.04;
    localparam real STAGE1_SMOOTHNESS = 2.0;
    localparam real STAGE1_NOISE_FACTOR = 2.0;
    localparam real STAGE2_SATURATION = 0.08;
    localparam real STAGE2_SMOOTHNESS = 1.5;
    localparam real STAGE2_NOISE_FACTOR = 6.0;

    localparam integer S11 = 0;
    localparam integer S21 = 1;
    localparam integer S12 = 2;
    localparam integer S22 = 3;

    integer known_count [1:2];
    real known_pole_re [1:2][0:2], known_pole_im [1:2][0:2];
    real known_constant [1:2][0:3];
    real known_residue_re [1:2][0:3][0:2], known_residue_im [1:2][0:3][0:2];

    task known_pole(input integer stage, input integer k, input real re, input real im);
        begin
            known_pole_re[stage][k] = re * GIGA_RADIANS;
            known_pole_im[stage][k] = im * GIGA_RADIANS;
        end
    endtask

    task known_residue(input integer stage, input integer index, input integer k, input real re,
                       input real im);
        begin
            known_residue_re[stage][index][k] = re * GIGA_RADIANS;
            known_residue_im[stage][index][k] = im * GIGA_RADIANS;
        end
    endtask

    task load_known;
        begin
            // stage 1, one pole pair
            known_count[1] = 2;
            known_pole(1, 0, -12.0, 58.0);
            known_pole(1, 1, -12.0, -58.0);
            known_constant[1][S11] = 0.1;
            known_residue(1, S11, 0, -2.0, 3.0);
            known_residue(1, S11, 1, -2.0, -3.0);
            known_constant[1][S21] = 0.0;
            known_residue(1, S21, 0, 30.0, -10.0);
            known_residue(1, S21, 1, 30.0, 10.0);
            known_constant[1][S12] = 0.01;
            known_residue(1, S12, 0, 0.2, 0.1);
            known_residue(1, S12, 1, 0.2, -0.1);
            known_constant[1][S22] = 0.2;
            known_residue(1, S22, 0, 3.0, -4.0);
            known_residue(1, S22, 1, 3.0, 4.0);

            // stage 2, a pole pair and a real pole
            known_count[2] = 3;
            known_pole(2, 0, -15.0, 63.0);
            known_pole(2, 1, -15.0, -63.0);
            known_pole(2, 2, -90.0, 0.0);
            known_constant[2][S11] = -0.1;
            known_residue(2, S11, 0, 9.0, -4.0);
            known_residue(2, S11, 1, 9.0, 4.0);
            known_residue(2, S11, 2, -5.0, 0.0);
            known_constant[2][S21] = 0.5;
            known_residue(2, S21, 0, -20.0, 25.0);
            known_residue(2, S21, 1, -20.0, -25.0);
            known_residue(2, S21, 2, 30.0, 0.0);
            known_constant[2][S12] = 0.0;
            known_residue(2, S12, 0, 0.3, -0.2);
            known_residue(2, S12, 1, 0.3, 0.2);
            known_residue(2, S12, 2, 0.0, 0.0);
            known_constant[2][S22] = 0.1;
            known_residue(2, S22, 0, -3.0, -2.0);
            known_residue(2, S22, 1, -3.0, 2.0);
            known_residue(2, S22, 2, 2.0, 0.0);
        end
    endtask

    // models under test, without and with noise
    reg clk = 1'b0;
    real quiet_in_re = 0.0, quiet_in_im = 0.0, noisy_in_re = 0.0, noisy_in_im = 0.0;
    wire real quiet_out_re, quiet_out_im, noisy_out_re, noisy_out_im;

    seriesmatchlna_model #(.FS_HZ(FS_HZ), .CARRIER_HZ(CARRIER_HZ), .SEED(11), .NOISE_ON(0)) quiet (
        .clk(clk), .in_re(quiet_in_re), .in_im(quiet_in_im), .out_re(quiet_out_re), .out_im(quiet_out_im));

    seriesmatchlna_model #(.FS_HZ(FS_HZ), .CARRIER_HZ(CARRIER_HZ), .SEED(11), .NOISE_ON(1)) noisy (
        .clk(clk), .in_re(noisy_in_re), .in_im(noisy_in_im), .out_re(noisy_out_re), .out_im(noisy_out_im));

    integer failures = 0;
    integer bad_samples = 0;
    integer samples = 0;

    // expected S-matrices at the carrier
    real stage1_re [0:3], stage1_im [0:3], stage2_re [0:3], stage2_im [0:3];
    real expected_re [0:3], expected_im [0:3];
    real interstage_re, interstage_im;

    task automatic known_parameter(input integer stage, input integer index, output real re,
                                   output real im);
        integer k;
        real denominator_re, denominator_im, magnitude;
        begin
            re = known_constant[stage][index];
            im = 0.0;
            for (k = 0; k < known_count[stage]; k = k + 1) begin
                denominator_re = -known_pole_re[stage][k];
                denominator_im = 2.0 * PI * CARRIER_HZ - known_pole_im[stage][k];
                magnitude = denominator_re * denominator_re + denominator_im * denominator_im;
                re = re + (known_residue_re[stage][index][k] * denominator_re
                           + known_residue_im[stage][index][k] * denominator_im) / magnitude;
                im = im + (known_residue_im[stage][index][k] * denominator_re
                           - known_residue_re[stage][index][k] * denominator_im) / magnitude;
            end
        end
    endtask

    // Cascade through T-parameters, T = [[-det S, S11], [-S22, 1]] / S21, so that
    // the bench does not share the model's closed form.
    task automatic expected_cascade;
        real chain_re [0:3], chain_im [0:3], previous_re [0:3], previous_im [0:3];
        real sparameter_re [0:3], sparameter_im [0:3], transfer_re [0:3], transfer_im [0:3];
        real det_re, det_im, magnitude;
        integer stage, row, column, k;
        begin
            for (stage = 1; stage <= 2; stage = stage + 1) begin
                for (k = 0; k < 4; k = k + 1) begin
                    sparameter_re[k] = stage == 1 ? stage1_re[k] : stage2_re[k];
                    sparameter_im[k] = stage == 1 ? stage1_im[k] : stage2_im[k];
                end

                // form T in row order 11 12 21 22, over S21
                det_re = sparameter_re[S11] * sparameter_re[S22] - sparameter_im[S11] * sparameter_im[S22]
                         - (sparameter_re[S12] * sparameter_re[S21] - sparameter_im[S12] * sparameter_im[S21]);
                det_im = sparameter_re[S11] * sparameter_im[S22] + sparameter_im[S11] * sparameter_re[S22]
                         - (sparameter_re[S12] * sparameter_im[S21] + sparameter_im[S12] * sparameter_re[S21]);
                magnitude = sparameter_re[S21] ** 2 + sparameter_im[S21] ** 2;
                transfer_re[0] = (-det_re * sparameter_re[S21] - det_im * sparameter_im[S21]) / magnitude;
                transfer_im[0] = (-det_im * sparameter_re[S21] + det_re * sparameter_im[S21]) / magnitude;
                transfer_re[1] = (sparameter_re[S11] * sparameter_re[S21] + sparameter_im[S11] * sparameter_im[S21])
                                 / magnitude;
                transfer_im[1] = (sparameter_im[S11] * sparameter_re[S21] - sparameter_re[S11] * sparameter_im[S21])
                                 / magnitude;
                transfer_re[2] = (-sparameter_re[S22] * sparameter_re[S21] - sparameter_im[S22] * sparameter_im[S21])
                                 / magnitude;
                transfer_im[2] = (-sparameter_im[S22] * sparameter_re[S21] + sparameter_re[S22] * sparameter_im[S21])
                                 / magnitude;
                transfer_re[3] = sparameter_re[S21] / magnitude;
                transfer_im[3] = -sparameter_im[S21] / magnitude;

                // multiply the chain, stage 1 on the left
                for (k = 0; k < 4; k = k + 1) begin
                    previous_re[k] = stage == 1 ? (k == 0 || k == 3 ? 1.0 : 0.0) : chain_re[k];
                    previous_im[k] = stage == 1 ? 0.0 : chain_im[k];
                end
                for (row = 0; row < 2; row = row + 1)
                    for (column = 0; column < 2; column = column + 1) begin
                        chain_re[2 * row + column] =
                            previous_re[2 * row] * transfer_re[column] - previous_im[2 * row] * transfer_im[column]
                            + previous_re[2 * row + 1] * transfer_re[2 + column]
                            - previous_im[2 * row + 1] * transfer_im[2 + column];
                        chain_im[2 * row + column] =
                            previous_re[2 * row] * transfer_im[column] + previous_im[2 * row] * transfer_re[column]
                            + previous_re[2 * row + 1] * transfer_im[2 + column]
                            + previous_im[2 * row + 1] * transfer_re[2 + column];
                    end
            end

            // convert back, S21 = 1 / T22, S11 = T12 / T22, S22 = -T21 / T22, S12 = det T / T22
            magnitude = chain_re[3] ** 2 + chain_im[3] ** 2;
            expected_re[S21] = chain_re[3] / magnitude;
            expected_im[S21] = -chain_im[3] / magnitude;
            expected_re[S11] = (chain_re[1] * chain_re[3] + chain_im[1] * chain_im[3]) / magnitude;
            expected_im[S11] = (chain_im[1] * chain_re[3] - chain_re[1] * chain_im[3]) / magnitude;
            expected_re[S22] = -(chain_re[2] * chain_re[3] + chain_im[2] * chain_im[3]) / magnitude;
            expected_im[S22] = -(chain_im[2] * chain_re[3] - chain_re[2] * chain_im[3]) / magnitude;
            det_re = chain_re[0] * chain_re[3] - chain_im[0] * chain_im[3]
                     - (chain_re[1] * chain_re[2] - chain_im[1] * chain_im[2]);
            det_im = chain_re[0] * chain_im[3] + chain_im[0] * chain_re[3]
                     - (chain_re[1] * chain_im[2] + chain_im[1] * chain_re[2]);
            expected_re[S12] = (det_re * chain_re[3] + det_im * chain_im[3]) / magnitude;
            expected_im[S12] = (det_im * chain_re[3] - det_re * chain_im[3]) / magnitude;

            // wave into stage 2 over the incident wave, S21 / S21b
            magnitude = stage2_re[S21] ** 2 + stage2_im[S21] ** 2;
            interstage_re = (expected_re[S21] * stage2_re[S21] + expected_im[S21] * stage2_im[S21]) / magnitude;
            interstage_im = (expected_im[S21] * stage2_re[S21] - expected_re[S21] * stage2_im[S21]) / magnitude;
        end
    endtask

    function real rapp_scale(input real amplitude, input real saturation, input real smoothness);
        rapp_scale = 1.0 / (1.0 + (amplitude / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness));
    endfunction

    function real incident_wave(input real level_dbm);
        incident_wave = $sqrt(1.0e-3 * 10.0 ** (level_dbm / 10.0));
    endfunction

    // expected output of a real incident wave, by stage in signal order
    task automatic expected_output(input real wave, output real re, output real im);
        real between_re, between_im, scale;
        begin
            between_re = interstage_re * wave;
            between_im = interstage_im * wave;
            scale = rapp_scale($sqrt(between_re * between_re + between_im * between_im), STAGE1_SATURATION,
                               STAGE1_SMOOTHNESS);
            between_re = between_re * scale;
            between_im = between_im * scale;
            re = stage2_re[S21] * between_re - stage2_im[S21] * between_im;
            im = stage2_re[S21] * between_im + stage2_im[S21] * between_re;
            scale = rapp_scale($sqrt(re * re + im * im), STAGE2_SATURATION, STAGE2_SMOOTHNESS);
            re = re * scale;
            im = im * scale;
        end
    endtask

    task automatic expected_gain_db(input real level_dbm, output real gain_db);
        real re, im;
        begin
            expected_output(incident_wave(level_dbm), re, im);
            gain_db = 20.0 * $log10($sqrt(re * re + im * im) / incident_wave(level_dbm));
        end
    endtask

    // turn a phasor by an angle
    task automatic multiply_phase(inout real re, inout real im, input real angle);
        real turned_re;
        begin
            turned_re = re * $cos(angle) - im * $sin(angle);
            im = re * $sin(angle) + im * $cos(angle);
            re = turned_re;
        end
    endtask

    // report one check
    task check(input string name, input integer passed, input real found, input real wanted);
        begin
            if (passed)
                $display("PASS %0s: %g, expected %g", name, found, wanted);
            else begin
                $display("FAIL %0s: %g, expected %g", name, found, wanted);
                failures = failures + 1;
            end
        end
    endtask

    function integer close(input real found, input real wanted, input real tolerance);
        close = (found - wanted <= tolerance) && (wanted - found <= tolerance);
    endfunction

    // A real cannot hold x in Icarus, so an unknown reaches the output as NaN or
    // as a value that is not a number at all; both fail here.
    function integer valid(input real value);
        valid = !$isunknown($realtobits(value)) && value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    // advance one sample and check both outputs
    task step;
        begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            samples = samples + 1;
            if (!valid(quiet_out_re) || !valid(quiet_out_im) || !valid(noisy_out_re) || !valid(noisy_out_im))
                bad_samples = bad_samples + 1;
        end
    endtask

    real level, gain, reference_gain, previous_gain, previous_level, found_db, wanted_db;
    real wanted_re, wanted_im, error, low, high, middle;
    real power_re, power_im, density, wanted_density;
    integer k, index, found;

    initial begin
        load_known;
        for (index = 0; index < 4; index = index + 1) begin
            known_parameter(1, index, stage1_re[index], stage1_im[index]);
            known_parameter(2, index, stage2_re[index], stage2_im[index]);
        end
        expected_cascade;
        step;

        // check the cascade the model formed
        for (index = 0; index < 4; index = index + 1) begin
            error = $sqrt((quiet.cascade_re[index] - expected_re[index]) ** 2
                          + (quiet.cascade_im[index] - expected_im[index]) ** 2);
            check(index == S11 ? "cascade S11 error" : index == S21 ? "cascade S21 error"
                  : index == S12 ? "cascade S12 error" : "cascade S22 error",
                  error <= TONE_TOLERANCE * $sqrt(expected_re[index] ** 2 + expected_im[index] ** 2),
                  error, 0.0);
        end

        // drive a small tone at 30 degrees
        quiet_in_re = incident_wave(SMALL_DBM) * $cos(PI / 6.0);
        quiet_in_im = incident_wave(SMALL_DBM) * $sin(PI / 6.0);
        step;
        expected_output(incident_wave(SMALL_DBM), wanted_re, wanted_im);
        multiply_phase(wanted_re, wanted_im, PI / 6.0);
        error = $sqrt((quiet_out_re - wanted_re) ** 2 + (quiet_out_im - wanted_im) ** 2);
        check("small tone output (sqrt(W))", error <= TONE_TOLERANCE * $sqrt(wanted_re ** 2 + wanted_im ** 2),
              $sqrt(quiet_out_re ** 2 + quiet_out_im ** 2), $sqrt(wanted_re ** 2 + wanted_im ** 2));

        // drive a compressed tone at -70 degrees
        quiet_in_re = incident_wave(LARGE_DBM) * $cos(-7.0 * PI / 18.0);
        quiet_in_im = incident_wave(LARGE_DBM) * $sin(-7.0 * PI / 18.0);
        step;
        expected_output(incident_wave(LARGE_DBM), wanted_re, wanted_im);
        multiply_phase(wanted_re, wanted_im, -7.0 * PI / 18.0);
        error = $sqrt((quiet_out_re - wanted_re) ** 2 + (quiet_out_im - wanted_im) ** 2);
        check("compressed tone output (sqrt(W))", error <= TONE_TOLERANCE * $sqrt(wanted_re ** 2 + wanted_im ** 2),
              $sqrt(quiet_out_re ** 2 + quiet_out_im ** 2), $sqrt(wanted_re ** 2 + wanted_im ** 2));

        // sweep the level until the gain falls 1 dB
        found = 0;
        level = SMALL_DBM;
        while (!found && level <= SWEEP_END_DBM) begin
            quiet_in_re = incident_wave(level);
            quiet_in_im = 0.0;
            step;
            gain = 20.0 * $log10($sqrt(quiet_out_re ** 2 + quiet_out_im ** 2) / incident_wave(level));
            if (level == SMALL_DBM)
                reference_gain = gain;
            else if (reference_gain - gain >= 1.0) begin
                found_db = previous_level + (1.0 - reference_gain + previous_gain)
                           / (previous_gain - gain) * (level - previous_level);
                found = 1;
            end
            previous_gain = gain;
            previous_level = level;
            level = level + SWEEP_STEP_DB;
        end

        // bisect the known curve for the same point
        low = SMALL_DBM;
        high = SWEEP_END_DBM;
        expected_gain_db(SMALL_DBM, reference_gain);
        for (k = 0; k < 60; k = k + 1) begin
            middle = 0.5 * (low + high);
            expected_gain_db(middle, gain);
            if (reference_gain - gain < 1.0)
                low = middle;
            else
                high = middle;
        end
        wanted_db = 0.5 * (low + high);
        check("input 1 dB point (dBm)", found && close(found_db, wanted_db, P1DB_TOLERANCE_DB), found_db,
              wanted_db);

        // count the noise with the input off
        quiet_in_re = 0.0;
        quiet_in_im = 0.0;
        step;
        power_re = 0.0;
        power_im = 0.0;
        for (k = 0; k < NOISE_SAMPLES; k = k + 1) begin
            step;
            power_re = power_re + noisy_out_re * noisy_out_re;
            power_im = power_im + noisy_out_im * noisy_out_im;
        end
        density = (power_re + power_im) / NOISE_SAMPLES / FS_HZ;
        wanted_density = BOLTZMANN * T0_KELVIN
                         * ((STAGE1_NOISE_FACTOR - 1.0) * (expected_re[S21] ** 2 + expected_im[S21] ** 2)
                            + (STAGE2_NOISE_FACTOR - 1.0) * (stage2_re[S21] ** 2 + stage2_im[S21] ** 2));
        check("output noise density (W/Hz)", close(density, wanted_density, NOISE_TOLERANCE * wanted_density),
              density, wanted_density);
        check("output noise share in re", close(power_re / (power_re + power_im), 0.5, NOISE_TOLERANCE),
              power_re / (power_re + power_im), 0.5);
        check("quiet output with the input off", quiet_out_re == 0.0 && quiet_out_im == 0.0,
              $sqrt(quiet_out_re ** 2 + quiet_out_im ** 2), 0.0);

        // check every sample of both outputs
        check("samples with x, NaN or no number", bad_samples == 0, bad_samples, 0);

        if (failures > 0)
            $fatal(1, "tb_seriesmatchlna: FAIL, %0d of the checks failed", failures);
        $display("tb_seriesmatchlna: PASS");
    end

endmodule
