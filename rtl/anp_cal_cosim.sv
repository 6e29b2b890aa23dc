// Calibration logic for d_cosim
// Separate ports are reordered by the simulator, so the logic is seen through one packed vector each way.
`timescale 1ns/1ps
module anp_cal_cosim (
    input  logic [3:0]  din,
    output logic [11:0] dout
);

    anp_cal cal (
        .clk     (din[3]),
        .rst_n   (din[2]),
        .tx_en   (din[1]),
        .cmp     (din[0]),
        .vco_en  (dout[11]),
        .mix_en  (dout[10]),
        .gen_en  (dout[9]),
        .hold_en (dout[8]),
        .cmp_clk (dout[7]),
        .half    (dout[6]),
        .ready   (dout[5]),
        .code    (dout[4:0])
    );

endmodule
