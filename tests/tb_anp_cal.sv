// Calibration logic testbench
`timescale 1ns/1ps
module tb_anp_cal;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       tx_en = 1'b0;
    logic       cmp;
    logic       vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready;
    logic [4:0] code;
    integer     target_x10;
    integer     passed = 0;
    integer     failed = 0;

    anp_cal dut (.*);

    always #1 clk = ~clk;

    // Behavioural comparator: high when the trial code, half an LSB down, is above the target
    always @(posedge cmp_clk)
        cmp <= (10 * integer'(code) - 5 > target_x10);

    // Icarus gives $isunknown of a concatenation as 1, so reduce with XOR instead
    function automatic logic known(input logic [11:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check(input string what, input logic ok);
        if (ok) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL: %s at %0t ns", what, $time);
        end
    endtask

    task automatic reset_and_calibrate(input integer target, input logic [4:0] expected);
        integer edges;
        target_x10 = target;
        cmp = 1'b0;
        rst_n = 1'b0;
        #5;
        check("outputs known in reset", known({vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready, code}));
        check("outputs idle in reset", {vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready} == 7'b0);
        check("mid-code in reset", code == 5'b10000);
        @(negedge clk) rst_n = 1'b1;
        edges = 0;
        while (!ready && edges < 100) begin
            @(posedge clk);
            #0.1;
            edges = edges + 1;
            check("no unknown output", known({vco_en, mix_en, gen_en, hold_en, cmp_clk, half, ready, code}));
            if (!ready) check("radio on while calibrating", vco_en && mix_en && !gen_en);
            if (edges < 8) check("mid-code before the SAR", code == 5'b10000 && !hold_en && !half);
        end
        check("calibration takes 32 clocks", edges == 32);
        $display("target %0d.%0d: code %0d, expected %0d", target / 10, target % 10, code, expected);
        check("calibrated code", code == expected);
    endtask

    // Wake and shutdown rules around a burst
    task automatic burst(input integer bits);
        integer edges;
        @(negedge clk) tx_en = 1'b1;
        edges = 0;
        @(posedge clk);
        #0.1;
        check("radio wakes on the first edge", vco_en && mix_en && !gen_en);
        @(posedge clk);
        #0.1;
        check("generator idle while the LO settles", !gen_en);

        // The generator samples gen_en on the next edge, the fourth after tx_en
        for (edges = 0; edges < bits; edges = edges + 1) begin
            @(posedge clk);
            #0.1;
            check("generator enabled from the third edge", gen_en);
        end
        @(negedge clk) tx_en = 1'b0;
        #0.1;
        check("generator stops with tx_en", !gen_en);
        repeat (2) begin
            @(posedge clk);
            #0.1;
            check("radio held on for the last pulse", vco_en && mix_en);
        end
        @(posedge clk);
        #0.1;
        check("radio off after the last pulse", !vco_en && !mix_en && !gen_en);
    endtask

    initial begin
        $display("anp_cal testbench");
        reset_and_calibrate(153, 5'd15);
        reset_and_calibrate(157, 5'd16);
        reset_and_calibrate(33, 5'd3);
        reset_and_calibrate(37, 5'd4);
        reset_and_calibrate(2, 5'd0);
        reset_and_calibrate(-40, 5'd0);
        reset_and_calibrate(308, 5'd31);
        reset_and_calibrate(500, 5'd31);
        reset_and_calibrate(214, 5'd21);

        // Let the radio turn off after ready, then run two bursts
        repeat (4) @(posedge clk);
        #0.1;
        check("radio off after ready with tx_en low", !vco_en && !mix_en);
        burst(8);
        repeat (3) @(posedge clk);
        burst(1);
        check("code held after bursts", code == 5'd21 && ready);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
