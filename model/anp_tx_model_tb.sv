// anp_tx model runs
`timescale 1ps/1ps
module anp_tx_model_tb;

    // Detector and trim parameters, read from the same file as the model's
    real ft_i_mv, ft_q_mv, lsb_mv, angle_deg, detector_gain, detector_offset_mv, noise_mv, memory;
    real vtune_v;

    // Run settings
    string  mode, params, wave_path, record_path;
    integer forced_code = 16;
    integer draws = 1000;
    integer record_seed = 7;
    real    offset_sigma_mv = 0.0;
    real    zero_sigma_lsb = 0.0;
    real    quad_sigma_lsb = 0.0;

    // Logic and model nets
    logic       active = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       data = 1'b0;
    logic       gen_en = 1'b0;
    logic       vco_en = 1'b0;
    logic       mix_en = 1'b0;
    logic [4:0] code = 5'd16;
    real        vtune = 0.0;
    real        lf, vlo, vprim, vout;

    // Calibration path: anp_cal and the detector model
    logic       cal_vco_en, cal_mix_en, cal_gen_en, hold_en, cmp_clk, half, ready, cmp;
    logic [4:0] cal_code;
    real        ft_i, ft_q, offset_mv, residual_i, residual_q, hold;

    anp_cal logic_under_test (
        .clk(clk), .rst_n(rst_n), .tx_en(1'b0), .cmp(cmp),
        .vco_en(cal_vco_en), .mix_en(cal_mix_en), .gen_en(cal_gen_en), .hold_en(hold_en),
        .cmp_clk(cmp_clk), .half(half), .ready(ready), .code(cal_code)
    );

    anp_signdet_model #(.SEED(11)) detector (
        .mix_en(cal_mix_en), .hold_en(hold_en), .cmp_clk(cmp_clk), .half(half), .code(cal_code),
        .ft_i(ft_i), .ft_q(ft_q), .lsb(lsb_mv), .angle_deg(angle_deg),
        .gain(detector_gain), .offset(offset_mv), .noise_sigma(noise_mv), .memory(memory),
        .cmp(cmp), .residual_i(residual_i), .residual_q(residual_q), .hold(hold)
    );

    anp_tx_model transmitter (
        .active(active), .clk(clk), .data(data), .gen_en(gen_en), .vco_en(vco_en), .mix_en(mix_en), .code(code),
        .vtune(vtune), .lf(lf), .vlo(vlo), .vprim(vprim), .vout(vout)
    );

    integer handle, draw, step_count, bit_count, lfsr, seed_value, ones, window_start;
    real    step_ps, stop_ps;
    real    idle_ps = 100000.0;
    integer sequence_bits [0:12287];

    // Clock of the benches: rising at 1.025 ns + 2k ns
    initial begin
        #1025;
        forever begin
            clk = 1'b1;
            #1000;
            clk = 1'b0;
            #1000;
        end
    end

    // Read the detector's part of the parameter file
    task automatic load_detector(input string path);
        integer handle, index;
        string  name;
        real    value;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("anp_tx_model_tb: cannot open %s", path);
            $fatal(1);
        end
        lsb_mv = 0.0;
        while ($fscanf(handle, "%s %d %f\n", name, index, value) == 3 && name != "end") begin
            if (name == "ft_i_mv") ft_i_mv = value;
            else if (name == "ft_q_mv") ft_q_mv = value;
            else if (name == "lsb_mv") lsb_mv = value;
            else if (name == "angle_deg") angle_deg = value;
            else if (name == "detector_gain") detector_gain = value;
            else if (name == "detector_offset_mv") detector_offset_mv = value;
            else if (name == "noise_mv") noise_mv = value;
            else if (name == "memory") memory = value;
            else if (name == "vtune_v") vtune_v = value;
        end
        $fclose(handle);
        if (lsb_mv <= 0.0) begin
            $display("anp_tx_model_tb: %s has no trim step", path);
            $fatal(1);
        end
    endtask

    // Calibrate once from reset with the nominal detector
    task automatic calibrate(input real feed_i, input real feed_q, input real offset);
        ft_i = feed_i;
        ft_q = feed_q;
        offset_mv = offset;
        rst_n = 1'b0;
        #4300;
        rst_n = 1'b1;
        wait (ready);
        #1000;
    endtask

    // Start the waveform file and the model
    task automatic open_wave(input string columns);
        if (!$value$plusargs("wave=%s", wave_path)) begin
            $display("anp_tx_model_tb: give +wave");
            $fatal(1);
        end
        handle = $fopen(wave_path, "w");
        $fwrite(handle, "%s\n", columns);
        active = 1'b1;
    endtask

    // Write one waveform line
    task automatic write_line(input integer handle);
        $fwrite(handle, "%.6e %.6e %.6e %.6e %.6e %0d %0d %0d\n", $realtime * 1.0e-12, vout, vlo, vprim, lf,
                clk, gen_en, data);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("params=%s", params)) begin
            $display("anp_tx_model_tb: give +mode and +params");
            $fatal(1);
        end
        void'($value$plusargs("code=%d", forced_code));
        void'($value$plusargs("draws=%d", draws));
        load_detector(params);
        vtune = vtune_v;
        code = forced_code;
        step_ps = 1.0e-12;
        void'($value$plusargs("step=%f", step_ps));
        step_ps = step_ps * 1.0e12;

        // Model's own calibration with anp_cal
        if (mode == "calibrate") begin
            calibrate(ft_i_mv, ft_q_mv, detector_offset_mv);
            $display("model_cal_code = %0d", cal_code);
            $display("model_cal_residual_mv = %.4f", $sqrt(residual_i * residual_i + residual_q * residual_q));
            $display("model_precal_residual_mv = %.4f", $sqrt(ft_i_mv * ft_i_mv + ft_q_mv * ft_q_mv));
        end

        // Calibration record over drawn feed-through and detector offsets
        else if (mode == "record") begin
            if (!$value$plusargs("record=%s", record_path)) begin
                $display("anp_tx_model_tb: give +record");
                $fatal(1);
            end

            // Spreads from the corner's mismatch runs, never a default
            if (!$value$plusargs("offset_sigma_mv=%f", offset_sigma_mv)
                    || !$value$plusargs("zero_sigma_lsb=%f", zero_sigma_lsb)
                    || !$value$plusargs("quad_sigma_lsb=%f", quad_sigma_lsb)) begin
                $display("anp_tx_model_tb: give +offset_sigma_mv, +zero_sigma_lsb and +quad_sigma_lsb");
                $fatal(1);
            end
            if (offset_sigma_mv <= 0.0 || zero_sigma_lsb <= 0.0 || quad_sigma_lsb <= 0.0) begin
                $display("anp_tx_model_tb: a spread of zero or less");
                $fatal(1);
            end
            handle = $fopen(record_path, "w");
            seed_value = record_seed;
            for (draw = 0; draw < draws; draw = draw + 1) begin
                detector.restart(1000 + draw);
                calibrate(ft_i_mv + lsb_mv * zero_sigma_lsb * $itor($dist_normal(seed_value, 0, 1000000)) / 1.0e6,
                          ft_q_mv + lsb_mv * quad_sigma_lsb * $itor($dist_normal(seed_value, 0, 1000000)) / 1.0e6,
                          detector_offset_mv + offset_sigma_mv * $itor($dist_normal(seed_value, 0, 1000000)) / 1.0e6);
                $fwrite(handle, "%0d %.6f %.6f %.6f %0d %.6f %.6f\n", draw, ft_i, ft_q, offset_mv, cal_code,
                        residual_i, residual_q);
            end
            $fclose(handle);
            $display("model: %0d calibrations written to %s", draws, record_path);
        end

        // Check pattern of the transistor run: bits 1 0 1 1 launched at 6, 8, 10 and 12 ns
        else if (mode == "check") begin
            open_wave("time vout vlo vprim lf clk gen_en data");
            mix_en = 1'b1;
            fork
                begin #525; vco_en = 1'b1; end
                begin #3325; data = 1'b1; #2000; data = 1'b0; #2000; data = 1'b1; end
                begin #4325; gen_en = 1'b1; #7300; gen_en = 1'b0; end
                begin
                    stop_ps = 14500.0;
                    while ($realtime < stop_ps) begin
                        write_line(handle);
                        #(step_ps);
                    end
                end
            join
            $fclose(handle);
        end

        // Pseudo-random train after an idle stretch: a bit-balanced window of PRBS-15, one bit a clock
        // The window starts where it holds as many ones as zeros, so the bits' own tone at f_LO
        // cancels and what is left is the idle residual and the bit-independent part.
        else if (mode == "train") begin
            open_wave("time vout vlo clk gen_en data");
            bit_count = 1024;
            void'($value$plusargs("bits=%d", bit_count));
            void'($value$plusargs("idle_ps=%f", idle_ps));
            if (bit_count % 2 != 0 || bit_count > 8192) begin
                $display("anp_tx_model_tb: +bits must be even and at most 8192");
                $fatal(1);
            end
            lfsr = 15'h2b5d;
            for (draw = 0; draw < bit_count + 4096; draw = draw + 1) begin
                sequence_bits[draw] = lfsr[14] ^ lfsr[13];
                lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            end
            ones = 0;
            for (draw = 0; draw < bit_count; draw = draw + 1)
                ones = ones + sequence_bits[draw];
            window_start = 0;
            while (2 * ones != bit_count) begin
                ones = ones + sequence_bits[window_start + bit_count] - sequence_bits[window_start];
                window_start = window_start + 1;
                if (window_start == 4096) begin
                    $display("anp_tx_model_tb: no bit-balanced window of %0d bits", bit_count);
                    $fatal(1);
                end
            end
            $display("model_train_window_start = %0d", window_start);
            mix_en = 1'b1;
            fork
                begin #525; vco_en = 1'b1; end
                begin
                    #(4325.0 + idle_ps);
                    gen_en = 1'b1;
                    for (draw = 0; draw < bit_count; draw = draw + 1) begin
                        data = sequence_bits[window_start + draw];
                        #2000;
                    end
                    gen_en = 1'b0;
                end
                begin
                    stop_ps = 8000.0 + idle_ps + 2000.0 * bit_count;
                    step_count = 0;
                    #6000;
                    while ($realtime < stop_ps) begin
                        if (step_count % 2 == 0)
                            $fwrite(handle, "%.7e %.6e %.6e %0d %0d %0d\n", $realtime * 1.0e-12, vout, vlo,
                                    clk, gen_en, data);
                        step_count = step_count + 1;
                        #(step_ps);
                    end
                end
            join
            $fclose(handle);
        end else begin
            $display("anp_tx_model_tb: unknown mode %s", mode);
            $fatal(1);
        end
        $finish;
    end

endmodule
