// Output sources for the trace test
module outputs (clk, rst_n, enable, direct, inverted, decoded, gated, gated_flops, ungated);
    input clk, rst_n, enable;
    output direct, inverted, decoded, gated, gated_flops, ungated;
    wire q1, q2, q1_buffered;

    sg13g2_dfrbpq_1 flop1 (.Q(q1), .D(enable), .RESET_B(rst_n), .CLK(clk));
    sg13g2_dfrbpq_1 flop2 (.Q(q2), .D(q1), .RESET_B(rst_n), .CLK(clk));
    sg13g2_buf_1 buffer1 (.X(q1_buffered), .A(q1));
    sg13g2_buf_4 buffer2 (.X(direct), .A(q1_buffered));
    sg13g2_inv_1 inverter (.Y(inverted), .A(q2));
    sg13g2_nor2_1 decode (.Y(decoded), .A(q1), .B(q2));
    sg13g2_and2_1 gate1 (.X(gated), .A(q1_buffered), .B(enable));
    sg13g2_and2_1 gate2 (.X(gated_flops), .A(q1), .B(q2));
    sg13g2_and2_1 gate3 (.X(ungated), .A(q2), .B(enable));
endmodule
