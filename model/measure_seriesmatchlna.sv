// seriesmatchlna model measurements

// Prints model_gain_db, model_p1db_dbm and model_nf_db of the model on the
// parameter file given by SERIESMATCHLNA_PARAMS, and no other "name = number".
module measure_seriesmatchlna #(
    parameter real FS_HZ = 1.0e9,
    parameter real CARRIER_HZ = 60.0e9
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_KELVIN = 290.0;

    // tone, sweep and noise run
    localparam real SMALL_DBM = -60.0;
    localparam real SWEEP_STEP_DB = 0.01;
    localparam real SWEEP_END_DBM = 30.0;
    localparam integer NOISE_SAMPLES = 131072;
    localparam integer SOURCE_SEED = 23;
    localparam integer NORMAL_SCALE = 1000000;

    // models without and with noise
    reg clk = 1'b0;
    real quiet_in_re = 0.0, quiet_in_im = 0.0, noisy_in_re = 0.0, noisy_in_im = 0.0;
    wire real quiet_out_re, quiet_out_im, noisy_out_re, noisy_out_im;

    seriesmatchlna_model #(.FS_HZ(FS_HZ), .CARRIER_HZ(CARRIER_HZ), .SEED(7), .NOISE_ON(0)) quiet (
        .clk(clk), .in_re(quiet_in_re), .in_im(quiet_in_im), .out_re(quiet_out_re), .out_im(quiet_out_im));

    seriesmatchlna_model #(.FS_HZ(FS_HZ), .CARRIER_HZ(CARRIER_HZ), .SEED(7), .NOISE_ON(1)) noisy (
        .clk(clk), .in_re(noisy_in_re), .in_im(noisy_in_im), .out_re(noisy_out_re), .out_im(noisy_out_im));

    function real incident_wave(input real level_dbm);
        incident_wave = $sqrt(1.0e-3 * 10.0 ** (level_dbm / 10.0));
    endfunction

    task step;
        begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end
    endtask

    real level, gain, gain_db, reference_db, previous_db, previous_level, p1db_dbm, source_sigma, power,
        nf_db;
    integer k, found, seed;

    initial begin
        // measure the gain of a small tone
        quiet_in_re = incident_wave(SMALL_DBM);
        step;
        gain = (quiet_out_re ** 2 + quiet_out_im ** 2) / quiet_in_re ** 2;
        reference_db = 10.0 * $log10(gain);

        // sweep the level until the gain falls 1 dB, then interpolate
        found = 0;
        previous_db = reference_db;
        previous_level = SMALL_DBM;
        level = SMALL_DBM + SWEEP_STEP_DB;
        while (!found && level <= SWEEP_END_DBM) begin
            quiet_in_re = incident_wave(level);
            step;
            gain_db = 20.0 * $log10($sqrt(quiet_out_re ** 2 + quiet_out_im ** 2) / quiet_in_re);
            if (reference_db - gain_db >= 1.0) begin
                p1db_dbm = previous_level + (1.0 - reference_db + previous_db) / (previous_db - gain_db)
                           * (level - previous_level);
                found = 1;
            end
            previous_db = gain_db;
            previous_level = level;
            level = level + SWEEP_STEP_DB;
        end
        if (!found)
            $fatal(1, "measure_seriesmatchlna: the gain does not fall 1 dB up to %0.1f dBm", SWEEP_END_DBM);

        // The model adds only the stages' excess noise, so the bench adds the
        // 100-ohm source's k T0 per hertz at the input for NF = N / (k T0 G).
        seed = SOURCE_SEED;
        source_sigma = $sqrt(BOLTZMANN * T0_KELVIN * FS_HZ / 2.0);
        power = 0.0;
        for (k = 0; k < NOISE_SAMPLES; k = k + 1) begin
            noisy_in_re = source_sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
            noisy_in_im = source_sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
            step;
            power = power + noisy_out_re ** 2 + noisy_out_im ** 2;
        end
        nf_db = 10.0 * $log10(power / NOISE_SAMPLES / FS_HZ / (BOLTZMANN * T0_KELVIN * gain));

        $display("model_gain_db = %.6f", reference_db);
        $display("model_p1db_dbm = %.6f", p1db_dbm);
        $display("model_nf_db = %.6f", nf_db);
    end

endmodule
