// Feed-through, trim and sign detector model
`timescale 1ns/1ps
module anp_signdet_model #(
    parameter integer SEED = 1
) (
    // Logic side
    input  logic       mix_en,
    input  logic       hold_en,
    input  logic       cmp_clk,
    input  logic       half,
    input  logic [4:0] code,

    // Feed-through and trim at the output primary (mV, mV per code, deg)
    input  real        ft_i,
    input  real        ft_q,
    input  real        lsb,
    input  real        angle_deg,

    // Detector (hold mV per primary mV, mV, mV, fraction)
    input  real        gain,
    input  real        offset,
    input  real        noise_sigma,
    input  real        memory,

    output logic       cmp,
    output real        residual_i,
    output real        residual_q,
    output real        hold
);

    localparam real PI = 3.14159265358979;

    integer seed = SEED;
    real    angle;
    real    projected;
    real    tracked = 0.0;
    real    noise;
    real    previous = 0.0;

    initial begin
        cmp  = 1'b0;
        hold = 0.0;
    end

    // Trim moves the in-phase part, mid-code adds nothing
    // A set bit steers current to tail_a, which raises the residual on the axis that makes cmp
    // high, and the half-unit goes to tail_b, so it counts half an LSB down.
    assign residual_i = ft_i + lsb * ($itor(code) - 16.0 - 0.5 * $itor(half));
    assign residual_q = ft_q;

    // Project onto the detector axis
    assign angle     = angle_deg * PI / 180.0;
    assign projected = residual_i * $cos(angle) + residual_q * $sin(angle);

    // Track onto the hold capacitors while connected
    // Without the LO the sampler does not demodulate, so nothing reaches the hold.
    always @(*) begin
        if (hold_en)
            tracked = mix_en ? gain * projected : 0.0;
    end

    // Compare on the rising cmp_clk edge, latch the result
    always @(posedge cmp_clk) begin
        if (mix_en) begin
            noise    = noise_sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
            hold     = tracked + offset + noise + memory * previous;
            previous = hold;
            cmp      = (hold > 0.0);
        end
    end

    // Restart the noise sequence and forget the previous comparison
    task automatic restart(input integer new_seed);
        seed     = new_seed;
        previous = 0.0;
        hold     = 0.0;
        cmp      = 1'b0;
    endtask

endmodule
