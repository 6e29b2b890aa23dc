// Calibration logic testbench around the detector model
`timescale 1ns/1ps
module logic_bench;

    localparam real PI = 3.14159265358979;
    localparam real GAIN_NOMINAL = 2.0 / PI;

    // Clock and inputs
    // Inputs change 0.3 ns after a rising edge unless a case moves them, as in the transmitter bench.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic tx_en = 1'b0;
    always #1 clk = ~clk;

    // Logic under test
    logic       cmp;
    logic       vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready;
    logic [4:0] code;

    anp_cal dut (.*);

    // Feed-through and detector settings of the running case
    real ft_i = 0.0, ft_q = 0.0, lsb = 3.0, angle_deg = 0.0;
    real gain = GAIN_NOMINAL, offset = 0.0, noise_sigma = 0.0, memory = 0.0;
    real residual_i, residual_q, hold;

    anp_signdet_model #(.SEED(11)) detector (
        .mix_en, .hold_en, .cmp_clk, .half, .code,
        .ft_i, .ft_q, .lsb, .angle_deg, .gain, .offset, .noise_sigma, .memory,
        .cmp, .residual_i, .residual_q, .hold
    );

    // Second model instance for its own checks
    logic       probe_mix_en = 1'b0, probe_hold_en = 1'b0, probe_clk = 1'b0, probe_half = 1'b0;
    logic [4:0] probe_code = 5'd16;
    real        probe_ft_i = 0.0, probe_ft_q = 0.0, probe_lsb = 3.0, probe_angle = 0.0;
    real        probe_gain = GAIN_NOMINAL, probe_offset = 0.0, probe_sigma = 0.0, probe_memory = 0.0;
    logic       probe_cmp;
    real        probe_i, probe_q, probe_hold;

    anp_signdet_model #(.SEED(5)) probe (
        .mix_en(probe_mix_en), .hold_en(probe_hold_en), .cmp_clk(probe_clk), .half(probe_half),
        .code(probe_code), .ft_i(probe_ft_i), .ft_q(probe_ft_q), .lsb(probe_lsb),
        .angle_deg(probe_angle), .gain(probe_gain), .offset(probe_offset), .noise_sigma(probe_sigma),
        .memory(probe_memory), .cmp(probe_cmp), .residual_i(probe_i), .residual_q(probe_q),
        .hold(probe_hold)
    );

    // Figures
    integer cases = 0;
    integer failures = 0;
    integer checks = 0;
    integer misses = 0;
    integer seed = 20251;
    logic [7:0] unknown_ports = 8'b0;
    logic       reset_seen = 1'b0;

    task automatic check(input string what, input logic ok);
        checks = checks + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL: %s at %0t ps", what, $time);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Reduce with XOR, which gives X for any X or Z bit
    // Icarus misreads $isunknown of a concatenation.
    function automatic logic unknown(input logic [4:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $itor($urandom(seed) % 1000001) / 1.0e6;
    endfunction

    // Reference sequence from the pins
    // edge_count counts the rising edges since the logic's own reset was released, which is the
    // SYNC_EDGES-th rising edge after rst_n rises. The radio and wake rules apply after ready.
    localparam integer SYNC_EDGES = 2;
    integer     edge_count = 0;
    integer     sync_count = 0;
    logic [2:0] tx_history = 3'b111;
    logic       radio_expected = 1'b0;
    integer     awake = 0;
    logic [4:0] code_before;
    logic       cmp_before;

    function automatic logic step_edge(input integer n);
        return n >= 8 && n <= 27;
    endfunction

    function automatic logic generate_allowed();
        return edge_count >= 32 && radio_expected && awake >= 2;
    endfunction

    always @(negedge rst_n) begin
        edge_count     = 0;
        sync_count     = 0;
        radio_expected = 1'b0;
        awake          = 0;
        tx_history     = 3'b111;
    end

    always @(posedge clk) begin
        if (rst_n && sync_count < SYNC_EDGES) begin
            sync_count = sync_count + 1;
        end else if (rst_n) begin
            code_before = code;
            cmp_before  = cmp;
            edge_count  = edge_count + 1;
            if (edge_count <= 32) begin
                tx_history     = 3'b111;
                radio_expected = 1'b1;
                awake          = 2;
            end else begin
                tx_history = {tx_history[1:0], tx_en};
                if (tx_en) begin
                    awake          = radio_expected ? (awake < 2 ? awake + 1 : 2) : 0;
                    radio_expected = 1'b1;
                end else if (radio_expected && tx_history == 3'b000) begin
                    radio_expected = 1'b0;
                    awake          = 0;
                end
            end
        end
    end

    // Compare the pins with the sequence just after each edge and just before the next
    task automatic check_pins(input string when);
        logic [4:0] ports [8];
        integer     port;
        logic       expect_step, expect_hold, expect_fire;
        ports[0] = {4'b0, vco_en};  ports[1] = {4'b0, mix_en};  ports[2] = {4'b0, gen_en};
        ports[3] = {4'b0, hold_en}; ports[4] = {4'b0, cmp_clk}; ports[5] = {4'b0, half};
        ports[6] = {4'b0, ready};   ports[7] = code;
        if (!reset_seen)
            return;
        for (port = 0; port < 8; port = port + 1)
            if (reset_seen && unknown(ports[port]))
                unknown_ports[port] = 1'b1;
        if (!rst_n || edge_count == 0) begin
            check({"idle outputs in reset ", when},
                  {vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready} === 7'b0);
            check({"mid-code in reset ", when}, code === 5'b10000);
        end else begin
            expect_step = step_edge(edge_count);
            expect_hold = expect_step && !(edge_count % 4 == 0 && step_edge(edge_count - 1));
            expect_fire = expect_step && (edge_count % 4 == 3);
            check({"hold_en in the steps, low in the first cycle of steps 2 to 5 ", when}, hold_en === expect_hold);
            check({"half only in the steps ", when}, half === expect_step);
            check({"cmp_clk at the end of each step ", when}, cmp_clk === expect_fire);
            check({"ready after the check window ", when}, ready === (edge_count >= 32));
            check({"vco_en and mix_en together ", when}, vco_en === mix_en);
            check({"radio enables ", when}, vco_en === radio_expected);
            check({"gen_en after the wake delay and with tx_en ", when},
                  gen_en === (tx_en && generate_allowed()));
            if (edge_count < 12)
                check({"mid-code before the first decision ", when}, code === 5'b10000);
        end
    endtask

    always @(posedge clk) begin
        #0.2 check_pins("after the edge");
        #1.6 check_pins("before the edge");
    end

    // Check each SAR decision against cmp as it was at the edge
    always @(posedge clk) begin
        #0.1;
        if (reset_seen && rst_n && edge_count > 0) begin
            if (edge_count >= 12 && edge_count <= 28 && edge_count % 4 == 0) begin
                integer bit_index;
                logic [4:0] above, expected;
                bit_index = 4 - (edge_count - 12) / 4;
                above     = 5'b11111 << bit_index;
                expected  = code_before & above;
                expected[bit_index] = !cmp_before;
                if (bit_index > 0)
                    expected[bit_index - 1] = 1'b1;
                check($sformatf("SAR decision on bit %0d", bit_index), code === expected);
            end else begin
                check("code held between decisions", code === code_before);
            end
        end
    end

    // Log each comparison against the ideal detector
    // The ideal hold difference has no noise and no memory. The case check widens its window by
    // the largest deviation of a comparison that came closer to its threshold than that deviation.
    real ideal_holds [5];
    real deviations [5];
    integer comparisons = 0;

    always @(posedge cmp_clk) begin
        real projected_i, angle;
        #0.05;
        angle       = angle_deg * PI / 180.0;
        projected_i = ft_i + lsb * ($itor(code) - 16.0 - 0.5 * $itor(half));
        if (comparisons < 5) begin
            ideal_holds[comparisons] = gain * (projected_i * $cos(angle) + ft_q * $sin(angle)) + offset;
            deviations[comparisons]  = hold - ideal_holds[comparisons];
        end
        check("model residual follows the code", residual_i == projected_i && residual_q == ft_q);
        check("comparator follows its hold", cmp === (hold > 0.0));
        comparisons = comparisons + 1;
    end

    // Wait for whole clock edges and let the outputs settle
    task automatic edges(input integer count);
        repeat (count) @(posedge clk);
        #0.2;
    endtask

    // Set tx_en at an offset after the next rising edge
    task automatic drive_tx(input logic value, input real delay);
        @(posedge clk);
        #(delay) tx_en = value;
    endtask

    // Reset the logic at an offset after a rising edge and release it on a falling edge
    task automatic apply_reset(input real delay, input integer cycles);
        @(posedge clk);
        #(delay) rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.05;
        check("outputs idle as soon as rst_n falls",
              {vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready} === 7'b0 && code === 5'b10000);
        repeat (cycles) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        comparisons = 0;
    endtask

    // Place the detector's zero at code position zero_code
    // With the half-unit a comparison at code c is made at c - 0.5, so the SAR rounds the zero.
    task automatic place_zero(input real zero_code);
        real angle;
        angle = angle_deg * PI / 180.0;
        ft_i  = (16.0 - zero_code) * lsb - ft_q * $tan(angle) - offset / (gain * $cos(angle));
    endtask

    // Codes within half an LSB plus the detector's error of the zero
    function automatic logic code_accepted(input real zero_code, input logic [4:0] value);
        real    step, slack;
        integer k;
        step  = gain * lsb * $cos(angle_deg * PI / 180.0);
        slack = 0.0;
        for (k = 0; k < 5; k = k + 1)
            if (magnitude(ideal_holds[k]) <= magnitude(deviations[k]) && magnitude(deviations[k]) / step > slack)
                slack = magnitude(deviations[k]) / step;
        if (zero_code < 0.0)
            zero_code = 0.0;
        if (zero_code > 31.0)
            zero_code = 31.0;
        return magnitude($itor(value) - zero_code) <= 0.5 + slack + 1.0e-9;
    endfunction

    // Count a code away from the nearest one as a miss
    // The SAR decisions and the detector's error are checked elsewhere, so a code that the
    // detector's gain, memory, offset or noise moved is listed here and not failed.
    task automatic judge_code(input string name, input logic [4:0] result, input logic [4:0] expected,
                              input logic strict);
        if (unknown(result)) begin
            check($sformatf("%s: code known", name), 1'b0);
        end else if (result !== expected && (strict || result !== expected + 5'd1)) begin
            misses = misses + 1;
            if (strict)
                $display("MISS: %s: code %0d, nearest %0d", name, result, expected);
            else
                $display("MISS: %s: code %0d, nearest %0d or %0d", name, result, expected, expected + 5'd1);
        end
    endtask

    // One calibration from reset, judged against the detector's zero
    task automatic calibrate(input string name, input real zero_code, input logic [4:0] expected,
                             input logic strict);
        logic [4:0] result;
        cases = cases + 1;
        place_zero(zero_code);
        apply_reset(0.3 + 0.4 * $itor($urandom(seed) % 3), 1 + $urandom(seed) % 3);
        wait (edge_count == 33);
        #0.2 result = code;
        check($sformatf("%s: five comparisons", name), comparisons == 5);
        check($sformatf("%s: code within the detector's error", name), code_accepted(zero_code, result));
        judge_code(name, result, expected, strict);
        $display("%s: zero at %.3f, ft %.2f%+.2fj mV, lsb %.2f mV, angle %.1f deg, code %0d, residual %.2f%+.2fj mV",
                 name, zero_code, ft_i, ft_q, lsb, angle_deg, result, residual_i, residual_q);
        edges(4);
        check($sformatf("%s: code held after ready", name), code === result);
    endtask

    // Measured detector of one corner, from plusargs
    logic measured = 1'b0;
    real  measured_lsb, measured_angle, measured_ft_q, measured_gain, measured_offset;
    real  measured_noise, measured_memory;

    task automatic read_measured();
        integer given;
        given = 0;
        given += $value$plusargs("lsb_mv=%f", measured_lsb);
        given += $value$plusargs("angle_deg=%f", measured_angle);
        given += $value$plusargs("ft_q_mv=%f", measured_ft_q);
        given += $value$plusargs("gain=%f", measured_gain);
        given += $value$plusargs("offset_mv=%f", measured_offset);
        given += $value$plusargs("noise_mv=%f", measured_noise);
        given += $value$plusargs("memory=%f", measured_memory);
        if (given != 0 && given != 7) begin
            $display("logic bench: %0d of the 7 detector parameters given", given);
            $fatal(1);
        end
        if (given == 7 && (measured_lsb <= 0.0 || measured_gain <= 0.0 || measured_noise < 0.0)) begin
            $display("logic bench: detector parameters out of range");
            $fatal(1);
        end
        measured = (given == 7);
        if (measured)
            $display("measured detector: lsb %.3f mV, angle %.2f deg, ft_q %.3f mV, gain %.4f, offset %.3f mV, noise %.4f mV, memory %.4f",
                     measured_lsb, measured_angle, measured_ft_q, measured_gain, measured_offset,
                     measured_noise, measured_memory);
        else
            $display("detector drawn within the design's range");
    endtask

    // Feed-through and detector of the next case
    // A measured detector is taken as it is. Otherwise it is drawn within the design's range.
    task automatic random_setting(input real sigma, input real memory_max);
        if (measured) begin
            lsb         = measured_lsb;
            angle_deg   = measured_angle;
            ft_q        = measured_ft_q;
            gain        = measured_gain;
            offset      = measured_offset;
            noise_sigma = measured_noise;
            memory      = measured_memory;
            return;
        end
        lsb         = uniform(2.0, 4.5);
        angle_deg   = uniform(-15.0, 15.0);
        ft_q        = uniform(-6.0, 6.0);
        gain        = GAIN_NOMINAL * uniform(0.8, 1.2);
        offset      = uniform(-1.0, 1.0);
        noise_sigma = sigma;
        memory      = uniform(0.0, memory_max);
    endtask

    // Model checks with known answers
    task automatic probe_fire();
        #0.5 probe_clk = 1'b1;
        #0.5 probe_clk = 1'b0;
    endtask

    task automatic check_model();
        real    sum, squares, value, mean, sigma;
        integer k;
        $display("model checks");
        probe_mix_en = 1'b1;
        probe_hold_en = 1'b1;
        probe_lsb = 3.0;
        probe_ft_i = 1.25;
        probe_ft_q = -0.5;
        probe_code = 5'd16;
        #1 check("model: mid-code adds nothing", probe_i == 1.25 && probe_q == -0.5);
        probe_code = 5'd31;
        probe_half = 1'b1;
        #1 check("model: code 31 less the half-unit adds 14.5 LSB", magnitude(probe_i - (1.25 + 43.5)) < 1e-9);
        probe_code = 5'd0;
        probe_half = 1'b0;
        #1 check("model: code 0 takes 16 LSB", magnitude(probe_i - (1.25 - 48.0)) < 1e-9);

        // Hold sign and gain on the in-phase axis
        probe_code = 5'd17;
        probe_ft_i = -2.0;
        probe_fire();
        check("model: hold is gain times the residual", magnitude(probe_hold - GAIN_NOMINAL * 1.0) < 1e-9);
        check("model: positive residual sets cmp", probe_cmp === 1'b1);
        probe_code = 5'd15;
        probe_fire();
        check("model: negative residual clears cmp", probe_cmp === 1'b0 && magnitude(probe_hold + 5.0 * GAIN_NOMINAL) < 1e-9);

        // Quadrature seen only through the angle
        probe_code = 5'd16;
        probe_ft_i = 0.0;
        probe_ft_q = 4.0;
        probe_fire();
        check("model: quadrature unseen at 0 deg", magnitude(probe_hold) < 1e-9);
        probe_angle = 30.0;
        probe_fire();
        check("model: quadrature seen at 30 deg", magnitude(probe_hold - GAIN_NOMINAL * 2.0) < 1e-6);
        probe_angle = -30.0;
        probe_fire();
        check("model: angle sign", magnitude(probe_hold + GAIN_NOMINAL * 2.0) < 1e-6);
        probe_angle = 0.0;
        probe_ft_q = 0.0;

        // Offset and memory of the previous comparison
        probe_offset = -0.4;
        probe_ft_i = 3.0;
        probe_fire();
        check("model: offset adds to the hold", magnitude(probe_hold - (3.0 * GAIN_NOMINAL - 0.4)) < 1e-9);
        probe_memory = 0.25;
        value = probe_hold;
        probe_ft_i = -3.0;
        probe_fire();
        check("model: memory of the previous hold",
              magnitude(probe_hold - (-3.0 * GAIN_NOMINAL - 0.4 + 0.25 * value)) < 1e-9);
        probe_memory = 0.0;
        probe_offset = 0.0;

        // Hold frozen while disconnected, nothing without the LO
        probe_ft_i = 2.0;
        probe_fire();
        probe_hold_en = 1'b0;
        probe_ft_i = -2.0;
        probe_fire();
        check("model: hold frozen while hold_en is low", probe_cmp === 1'b1 && magnitude(probe_hold - 2.0 * GAIN_NOMINAL) < 1e-9);
        probe_hold_en = 1'b1;
        probe_mix_en = 1'b0;
        #1 probe_offset = 0.3;
        probe_fire();
        check("model: no comparison without mix_en", magnitude(probe_hold - 2.0 * GAIN_NOMINAL) < 1e-9);
        probe_mix_en = 1'b1;
        probe_fire();
        check("model: offset only with the residual at zero", magnitude(probe_hold - 0.3 - 2.0 * GAIN_NOMINAL) > 1.0);
        probe_offset = 0.0;

        // Seeded noise of the stated sigma
        probe_ft_i = 0.0;
        probe_sigma = 0.5;
        sum = 0.0;
        squares = 0.0;
        for (k = 0; k < 4000; k = k + 1) begin
            probe_fire();
            sum = sum + probe_hold;
            squares = squares + probe_hold * probe_hold;
        end
        mean  = sum / 4000.0;
        sigma = $sqrt(squares / 4000.0 - mean * mean);
        $display("model noise: mean %.4f mV, sigma %.4f mV for 0.5 mV", mean, sigma);
        check("model: noise mean", magnitude(mean) < 0.05);
        check("model: noise sigma", magnitude(sigma - 0.5) < 0.05);
        probe_sigma = 0.0;
    endtask

    // Raise tx_en on one divider phase and lower it on another
    task automatic burst(input integer on_phase, input integer off_phase, input real delay);
        integer woke, first_gen, length;
        cases = cases + 1;
        wait (edge_count >= 33 && !radio_expected);
        #0.2;
        while ((edge_count + 2) % 4 != on_phase) begin
            @(posedge clk);
            #0.2;
        end
        woke = edge_count + 2;
        drive_tx(1'b1, delay);
        first_gen = -1;
        length = 6 + (off_phase - on_phase + 4) % 4;
        repeat (length) begin
            @(posedge clk);
            #0.2;
            if (gen_en && first_gen < 0)
                first_gen = edge_count;
        end
        check($sformatf("burst %0d-%0d: gen_en from the third edge after the wake", on_phase, off_phase),
              first_gen == woke + 2);
        drive_tx(1'b0, delay);
        #0.05 check("gen_en falls with tx_en", gen_en === 1'b0);
        edges(4);
        check($sformatf("burst %0d-%0d: radio off", on_phase, off_phase), !vco_en && !mix_en);
        $display("burst seen on phase %0d, ended on phase %0d, tx_en %.1f ns after the edge: gen_en on edge %0d of the wake",
                 woke % 4, (edge_count - 3) % 4, delay, first_gen - woke + 1);
    endtask

    // Re-raise tx_en while the radio is still on
    task automatic short_gap(input integer gap);
        cases = cases + 1;
        drive_tx(1'b1, 0.3);
        edges(5);
        drive_tx(1'b0, 0.3);
        edges(gap - 1);
        drive_tx(1'b1, 0.3);
        #0.1 check($sformatf("gap of %0d: gen_en back at once", gap), gen_en === (gap < 3));
        edges(3);
        drive_tx(1'b0, 0.3);
        edges(5);
        $display("tx_en low for %0d cycles in a burst", gap);
    endtask

    integer target, variant, phase, other, moment;
    real zero_code, release_time, first_edge;

    initial begin
        $display("logic bench");
        read_measured();
        check("X detection", unknown(5'b1x000) === 1'b1 && unknown(5'b10z00) === 1'b1 && unknown(5'b10000) === 1'b0);
        check_model();

        // Reset from power-up
        $display("reset test");
        cases = cases + 1;
        edges(3);
        place_zero(16.0);
        apply_reset(0.7, 2);
        wait (edge_count == 40);

        // Release rst_n at eight points of the clock period
        // The logic must start on the third rising edge after the release wherever it falls.
        for (moment = 0; moment < 8; moment = moment + 1) begin
            cases = cases + 1;
            random_setting(0.02, 0.05);
            place_zero(12.0);
            wait (edge_count >= 33);
            @(posedge clk);
            #0.3 rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #(0.05 + 0.25 * $itor(moment)) rst_n = 1'b1;
            release_time = $realtime;
            comparisons = 0;
            wait (edge_count == 1);
            first_edge = $realtime - release_time;
            check($sformatf("release %.2f ns after the edge: sequence starts on the third edge",
                            0.05 + 0.25 * $itor(moment)),
                  magnitude(first_edge - (6.0 - 0.05 - 0.25 * $itor(moment))) < 1.0e-6);
            wait (edge_count == 33);
            #0.2 check($sformatf("release at phase %0d: five comparisons", moment), comparisons == 5);
            judge_code($sformatf("release at phase %0d", moment), code, 5'd12, 1'b1);
            $display("rst_n released %.2f ns after a rising edge, first edge %.2f ns later, code %0d",
                     0.05 + 0.25 * $itor(moment), first_edge, code);
        end

        // Every code as the target, feed-through of both signs
        for (target = 0; target < 32; target = target + 1) begin
            for (variant = 0; variant < 2; variant = variant + 1) begin
                random_setting(0.02, 0.05);
                if (variant == 1)
                    ft_q = -ft_q;
                zero_code = $itor(target) + uniform(-0.3, 0.3);
                calibrate($sformatf("code %0d/%0d", target, variant), zero_code, target[4:0], 1'b1);
            end
        end

        // End codes and feed-through beyond the range
        random_setting(0.02, 0.05);
        calibrate("below range", -6.0, 5'd0, 1'b1);
        calibrate("just below code 0", -0.45, 5'd0, 1'b1);
        calibrate("just above code 31", 31.45, 5'd31, 1'b1);
        calibrate("above range", 40.0, 5'd31, 1'b1);

        // A comparator that lies near a rounding boundary takes either neighbour
        for (variant = 0; variant < 16; variant = variant + 1) begin
            random_setting(0.0, 0.08);
            target = $urandom(seed) % 31;
            if (!measured)
                noise_sigma = 0.1 * gain * lsb;
            zero_code = $itor(target) + 0.5 + uniform(-0.05, 0.05);
            calibrate($sformatf("boundary %0d/%0d", target, variant), zero_code, target[4:0], 1'b0);
        end

        // tx_en during calibration on each divider phase
        for (phase = 0; phase < 4; phase = phase + 1) begin
            random_setting(0.02, 0.05);
            fork
                calibrate($sformatf("tx_en on phase %0d while calibrating", phase), 9.0, 5'd9, 1'b1);
                begin
                    wait (edge_count == 4 + phase);
                    #0.3 tx_en = 1'b1;
                    wait (edge_count == 17 + phase);
                    #0.3 tx_en = 1'b0;
                    wait (edge_count == 22 + phase);
                    #1.0 tx_en = 1'b1;
                end
            join
            drive_tx(1'b0, 0.3);
            edges(6);
        end

        // Bursts on every pair of divider phases
        for (phase = 0; phase < 4; phase = phase + 1)
            for (other = 0; other < 4; other = other + 1)
                burst(phase, other, other % 2 ? 1.0 : 0.3);
        short_gap(1);
        short_gap(2);
        short_gap(3);

        // Reset in the middle of calibration and of a burst
        for (moment = 1; moment < 32; moment = moment + 3) begin
            cases = cases + 1;
            random_setting(0.02, 0.05);
            place_zero(23.0);
            wait (edge_count >= 33);
            apply_reset(0.3, 1);
            wait (edge_count == moment);
            apply_reset(0.5 + 0.2 * $itor(moment % 4), 1);
            wait (edge_count == 33);
            judge_code($sformatf("reset on edge %0d of calibration", moment), code, 5'd23, 1'b1);
            $display("reset on edge %0d of calibration, code %0d", moment, code);
        end
        for (moment = 0; moment < 4; moment = moment + 1) begin
            cases = cases + 1;
            wait (edge_count >= 33 && !radio_expected);
            drive_tx(1'b1, 0.3);
            edges(2 + moment);
            apply_reset(0.3 + 0.4 * $itor(moment % 2), 1);
            wait (edge_count == 30);
            check("burst reset: generator idle while calibrating", !gen_en);
            wait (edge_count == 33);
            judge_code($sformatf("reset %0d cycles into a burst", 2 + moment), code, 5'd23, 1'b1);
            check("burst reset: generator on at ready with tx_en high", gen_en === 1'b1);
            drive_tx(1'b0, 0.3);
            edges(5);
            $display("reset %0d cycles into a burst", 2 + moment);
        end

        $display("%0d checks, %0d cases ended away from the nearest code", checks, misses);
        $display("cases = %0d", cases);
        $display("misses = %0d", misses);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", $countones(unknown_ports));
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #2000000;
        $display("logic bench timed out");
        $fatal(1);
    end

endmodule
