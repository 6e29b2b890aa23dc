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

    state_t     state, state_next;
    logic [1:0] phase, phase_next;
    logic [2:0] bit_index, bit_next;
    logic [4:0] trial, trial_next;
    logic       radio_on, radio_next;
    logic [1:0] warm_count, warm_next;
    logic [1:0] off_count, off_next;

    // Output registers
    // Every pin that drives an analog block comes from its own flop, loaded with the decode
    // of the next state, so it changes on the same edge as the state without a decode glitch.
    logic       stepping;
    logic       connect;
    logic       fire;
    logic       done;
    logic       generate_ok;

    // Reset synchroniser
    // rst_n clears every flop at once and is released on the second rising clk edge after it
    // rises, so no flop of the sequence sees its reset end near a clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Divide clk by 4 for the SAR period
    assign phase_next = phase + 2'd1;

    // SAR from mid-code, one bit per period
    always_comb begin
        state_next = state;
        bit_next   = bit_index;
        trial_next = trial;
        if (phase == 2'd3) begin
            case (state)
                SETTLE: state_next = PRECAL;
                PRECAL: state_next = STEP;
                STEP: begin
                    // The comparator fired in this period: keep the bit unless the code is high
                    if (cmp)
                        trial_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = CHECK;
                    end else begin
                        trial_next[bit_index - 3'd1] = 1'b1;
                        bit_next = bit_index - 3'd1;
                    end
                end
                CHECK: state_next = DONE;
                default: state_next = DONE;
            endcase
        end
    end

    // Radio enable after calibration
    // The radio stays on two more cycles after tx_en is seen low, so the last pulse ends first.
    always_comb begin
        radio_next = radio_on;
        warm_next  = warm_count;
        off_next   = off_count;
        if (state != DONE) begin
            radio_next = 1'b1;
            warm_next  = 2'd2;
            off_next   = 2'd0;
        end else if (tx_en) begin
            radio_next = 1'b1;
            off_next   = 2'd0;
            if (radio_on && warm_count != 2'd2)
                warm_next = warm_count + 2'd1;
        end else if (radio_on) begin
            if (off_count == 2'd2) begin
                radio_next = 1'b0;
                warm_next  = 2'd0;
                off_next   = 2'd0;
            end else begin
                off_next = off_count + 2'd1;
            end
        end
    end

    // Update the state and the output registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= 2'd0;
            state       <= SETTLE;
            bit_index   <= 3'd4;
            trial       <= 5'b10000;
            radio_on    <= 1'b0;
            warm_count  <= 2'd0;
            off_count   <= 2'd0;
            stepping    <= 1'b0;
            connect     <= 1'b0;
            fire        <= 1'b0;
            done        <= 1'b0;
            generate_ok <= 1'b0;
        end else begin
            phase       <= phase_next;
            state       <= state_next;
            bit_index   <= bit_next;
            trial       <= trial_next;
            radio_on    <= radio_next;
            warm_count  <= warm_next;
            off_count   <= off_next;
            stepping    <= (state_next == STEP);
            connect     <= (state_next == STEP) && !(state == STEP && phase_next == 2'd0);
            fire        <= (state_next == STEP) && (phase_next == 2'd3);
            done        <= (state_next == DONE);
            generate_ok <= (state_next == DONE) && radio_next && (warm_next == 2'd2);
        end
    end

    // Outputs
    // gen_en is the AND of a flop and tx_en, so it falls in the same cycle as tx_en and the last
    // bit is the one latched with tx_en high. The generator's input buffer registers gen_en on
    // the rising clk edge, like data, and tx_en is synchronous to clk, so a short pulse of the
    // gate between two edges is never sampled.
    assign vco_en  = radio_on;
    assign mix_en  = radio_on;
    assign gen_en  = generate_ok && tx_en;
    // hold_en falls for the first clk cycle of steps 2 to 5, so the hold is equalised and the
    // comparator's kickback and the previous step are cleared. Before step 1 it is equalised already.
    assign hold_en = connect;
    assign cmp_clk = fire;
    assign half    = stepping;
    assign ready   = done;
    assign code    = trial;

endmodule
