// ============================================================================
// wake_seq.sv      wake-up sequencer of the modulator core
// ============================================================================
`timescale 1ns / 1ps

module wake_seq #(
    parameter int BIAS_CYCLES   = 8,
    parameter int SETTLE_CYCLES = 6
) (
    input  logic clk_seq,
    input  logic en,
    output logic bias_on,
    output logic res_on,
    output logic dac_run,
    output logic valid
);

    typedef enum logic [1:0] {OFF, BIAS, SETTLE, RUN} state_t;

    state_t     state;
    logic [1:0] en_sync;
    logic [3:0] count;

    // enable synchronizer
    // The reset is asynchronous on en, so that a falling en turns everything off at once.
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    // state machine
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF: if (en_sync[1]) begin
                    state <= BIAS;
                    count <= 4'(BIAS_CYCLES - 1);
                end
                BIAS: if (count == 0) begin
                    state <= SETTLE;
                    count <= 4'(SETTLE_CYCLES - 1);
                end else begin
                    count <= count - 1'b1;
                end
                SETTLE: if (count == 0) state <= RUN;
                        else            count <= count - 1'b1;
                default: state <= RUN;
            endcase
        end
    end

    // registered outputs
    // Decoded straight from the state they could glitch on the BIAS to SETTLE step.
    // dac_run follows res_on by one clock, so that no two outputs change on the same
    // edge: the loop bench's co-simulation lost one of two simultaneous changes.
    always_ff @(posedge clk_seq or negedge en) begin
        if (!en) begin
            bias_on <= 1'b0;
            res_on  <= 1'b0;
            dac_run <= 1'b0;
            valid   <= 1'b0;
        end else begin
            bias_on <= (state != OFF) || en_sync[1];
            res_on  <= (state == SETTLE) || (state == RUN) || (state == BIAS && count == 0);
            dac_run <= (state == SETTLE) || (state == RUN);
            valid   <= (state == RUN);
        end
    end

endmodule
