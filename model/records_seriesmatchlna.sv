// seriesmatchlna model records

// Runs too long for CI, on the parameter file given by SERIESMATCHLNA_PARAMS:
// the compression curve from -40 to 0 dBm, the output phase against level,
// and the output noise spectrum of a long run, as averaged DFT bins.
module records_seriesmatchlna #(
    parameter real FS_HZ = 1.0e9,
    parameter real CARRIER_HZ = 60.0e9
);

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_KELVIN = 290.0;
    localparam integer BINS = 32;
    localparam integer BLOCKS = 4096;
    localparam integer SOURCE_SEED = 29;
    localparam integer NORMAL_SCALE = 1000000;

    // models without and with noise
    reg clk = 1'b0;
    real quiet_in_re = 0.0, quiet_in_im = 0.0, noisy_in_re = 0.0, noisy_in_im = 0.0;
    wire real quiet_out_re, quiet_out_im, noisy_out_re, noisy_out_im;

    seriesmatchlna_model #(.FS_HZ(FS_HZ), .CARRIER_HZ(CARRIER_HZ), .SEED(11), .NOISE_ON(0)) quiet (
        .clk(clk), .in_re(quiet_in_re), .in_im(quiet_in_im), .out_re(quiet_out_re), .out_im(quiet_out_im));

    seriesmatchlna_model #(.FS_HZ(FS_HZ), .CARRIER_HZ(CARRIER_HZ), .SEED(11), .NOISE_ON(1)) noisy (
        .clk(clk), .in_re(noisy_in_re), .in_im(noisy_in_im), .out_re(noisy_out_re), .out_im(noisy_out_im));

    task step;
        begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end
    endtask

    real level, wave, gain_db, phase_deg, small_db, small_phase, source_sigma, angle, density, gain;
    real block_re [0:BINS-1];
    real block_im [0:BINS-1];
    real bin_power [0:BINS-1];
    real bin_re, bin_im;
    integer k, n, block, seed;

    initial begin
        // sweep the compression curve
        $display("compression curve at %0.3g GHz: input dBm, gain dB, phase change degrees", CARRIER_HZ / 1e9);
        for (level = -40.0; level <= 0.01; level = level + 1.0) begin
            wave = $sqrt(1.0e-3 * 10.0 ** (level / 10.0));
            quiet_in_re = wave;
            step;
            gain_db = 20.0 * $log10($sqrt(quiet_out_re ** 2 + quiet_out_im ** 2) / wave);
            phase_deg = $atan2(quiet_out_im, quiet_out_re) * 180.0 / PI;
            if (level < -39.5) begin
                small_db = gain_db;
                small_phase = phase_deg;
            end
            $display("  %6.1f  %8.3f  %8.3f", level, gain_db, phase_deg - small_phase);
        end
        gain = 10.0 ** (small_db / 10.0);

        // average the output noise spectrum over long blocks, source noise included
        seed = SOURCE_SEED;
        source_sigma = $sqrt(BOLTZMANN * T0_KELVIN * FS_HZ / 2.0);
        for (k = 0; k < BINS; k = k + 1) bin_power[k] = 0.0;
        for (block = 0; block < BLOCKS; block = block + 1) begin
            for (n = 0; n < BINS; n = n + 1) begin
                noisy_in_re = source_sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
                noisy_in_im = source_sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
                step;
                block_re[n] = noisy_out_re;
                block_im[n] = noisy_out_im;
            end
            for (k = 0; k < BINS; k = k + 1) begin
                bin_re = 0.0;
                bin_im = 0.0;
                for (n = 0; n < BINS; n = n + 1) begin
                    angle = -2.0 * PI * k * n / BINS;
                    bin_re = bin_re + block_re[n] * $cos(angle) - block_im[n] * $sin(angle);
                    bin_im = bin_im + block_re[n] * $sin(angle) + block_im[n] * $cos(angle);
                end
                bin_power[k] = bin_power[k] + bin_re ** 2 + bin_im ** 2;
            end
        end

        // print each bin as a noise figure, k T0 G per hertz being 0 dB of excess
        $display("noise spectrum, %0d samples in %0d blocks of %0d: offset MHz, output density dBm/Hz, NF dB",
                 BINS * BLOCKS, BLOCKS, BINS);
        for (k = 0; k < BINS; k = k + 1) begin
            density = bin_power[k] / BLOCKS / BINS / FS_HZ;
            $display("  %8.1f  %9.3f  %7.3f", (k < BINS / 2 ? k : k - BINS) * FS_HZ / BINS / 1e6,
                     10.0 * $log10(density / 1e-3), 10.0 * $log10(density / (BOLTZMANN * T0_KELVIN * gain)));
        end
    end

endmodule
