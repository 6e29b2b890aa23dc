// Calibration and burst sequencer
`timescale 1ns/1ps
module anp_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,
    input  logic       cmp,
    output logic       vco_en,
    output logic       mix_en,
    output logic       gen_en,
    output logic       hold_en,
    output logic       cmp_clk,
    output logic       half,
    output logic       ready,
    output logic [4:0] code
);

    // Sequence states, one SAR period each
    typedef enum logic [2:0] {
        SETTLE  = 3'd0,
        PRECAL  = 3'd1,
        STEP    = 3'd2,
        CHECK   = 3'd3,
        DONE    = 3'd4
    } state_t;

    state_t     state;
    logic [1:0] phase;
    logic [2:0] bit_index;
    logic [4:0] trial;
    logic       radio_on;
    logic [1:0] warm_count;
    logic [1:0] off_count;

    // Divide clk by 4 for the SAR period
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 2'd0;
        else
            phase <= phase + 2'd1;
    end

    // SAR from mid-code, one bit per period
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            bit_index <= 3'd4;
            trial     <= 5'b10000;
        end else if (phase == 2'd3) begin
            case (state)
                SETTLE: state <= PRECAL;
                PRECAL: state <= STEP;
                STEP: begin
                    // The comparator fired in this period: keep the bit unless the code is high
                    if (cmp)
                        trial[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        state <= CHECK;
                    end else begin
                        trial[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end
                CHECK: state <= DONE;
                default: state <= DONE;
            endcase
        end
    end

    // Radio enable after calibration
    // The radio stays on two more cycles after tx_en is seen low, so the last pulse ends first.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            radio_on   <= 1'b0;
            warm_count <= 2'd0;
            off_count  <= 2'd0;
        end else if (state != DONE) begin
            radio_on   <= 1'b1;
            warm_count <= 2'd2;
            off_count  <= 2'd0;
        end else if (tx_en) begin
            radio_on  <= 1'b1;
            off_count <= 2'd0;
            if (radio_on && warm_count != 2'd2)
                warm_count <= warm_count + 2'd1;
        end else if (radio_on) begin
            if (off_count == 2'd2) begin
                radio_on   <= 1'b0;
                warm_count <= 2'd0;
                off_count  <= 2'd0;
            end else begin
                off_count <= off_count + 2'd1;
            end
        end
    end

    // Outputs
    // gen_en follows tx_en without a register, because the generator samples it on the
    // same rising edge as data, so the last bit is the one latched with tx_en high.
    always_comb begin
        vco_en  = radio_on;
        mix_en  = radio_on;
        gen_en  = (state == DONE) && radio_on && (warm_count == 2'd2) && tx_en;
        hold_en = (state == STEP);
        cmp_clk = (state == STEP) && (phase == 2'd3);
        half    = (state == STEP);
        ready   = (state == DONE);
        code    = trial;
    end

endmodule
