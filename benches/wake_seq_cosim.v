// ============================================================================
// wake_seq_cosim.v      wake_seq with vector ports for d_cosim
// ============================================================================
// The shim that d_cosim builds orders scalar ports its own way, so the loop bench
// sees one input vector {clk_seq, en} and one output vector {bias_on, res_on, dac_run,
// valid}.
`timescale 1ns / 1ps
module wake_seq_cosim (
    input  wire [1:0] ins,
    output wire [3:0] outs
);
    wake_seq core (.clk_seq(ins[1]), .en(ins[0]), .bias_on(outs[3]), .res_on(outs[2]),
                   .dac_run(outs[1]), .valid(outs[0]));
endmodule
