// ============================================================================
// wake_seq_reset_tb.sv      unknown outputs of the sequencer after reset
// ============================================================================
`timescale 1ns / 1ps

module wake_seq_reset_tb;

    localparam realtime CLOCK      = 8.0;
    localparam realtime FIRST_EDGE = 2.0;

    logic clk_seq = 1'b0;

    // en_edge falls from X after time 0, en_level is low from the start with no edge
    logic en_edge;
    logic en_level = 1'b0;
    logic [3:0] outputs_edge, outputs_level;

    int unknown = 0;
    int checks  = 0;
    logic watch = 1'b0;

    wake_seq dut_edge (
        .clk_seq(clk_seq), .en(en_edge),
        .bias_on(outputs_edge[3]), .res_on(outputs_edge[2]), .dac_run(outputs_edge[1]), .valid(outputs_edge[0])
    );
    wake_seq dut_level (
        .clk_seq(clk_seq), .en(en_level),
        .bias_on(outputs_level[3]), .res_on(outputs_level[2]), .dac_run(outputs_level[1]), .valid(outputs_level[0])
    );

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk_seq = 1'b1;
            #(CLOCK / 2) clk_seq = 1'b0;
            #(CLOCK / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string output_names [4] = '{"valid", "dac_run", "res_on", "bias_on"};

    task automatic check(string name, logic [3:0] levels, string where);
        checks++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(levels[bit_index])) begin
                unknown++;
                $display("UNKNOWN at %0.3f ns: %s.%s reads %b %s", $realtime, name,
                         output_names[bit_index], levels[bit_index], where);
            end
    endtask

    // between the checkpoints, any change of dut_edge to X or Z while armed
    always @(outputs_edge)
        if (watch) check("dut_edge", outputs_edge, "while armed");

    // Every register of dut_edge to X, as at power-up. The bench writes them
    // directly, which Icarus allows, and the next assignment of the design
    // overwrites them.
    task automatic registers_unknown();
        watch = 1'b0;
        dut_edge.state[0] = 1'bx;
        dut_edge.state[1] = 1'bx;
        dut_edge.count    = 'x;
        dut_edge.en_sync  = 'x;
        dut_edge.bias_on  = 1'bx;
        dut_edge.res_on   = 1'bx;
        dut_edge.dac_run  = 1'bx;
        dut_edge.valid    = 1'bx;
    endtask

    task automatic after_edges(int count, string where);
        repeat (count) begin
            @(posedge clk_seq);
            #0.001 check("dut_edge", outputs_edge, where);
        end
    endtask

    task automatic wake_up();
        @(posedge clk_seq);
        #3.0 en_edge = 1'b1;
        after_edges(25, "during the wake-up");
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        // power-up: registers at X, en from X to low before the first edge
        #1.0 en_edge = 1'b0;
        #0.001 check("dut_edge", outputs_edge, "after en fell at power-up");
        watch = 1'b1;
        after_edges(4, "after the first clocks with en low");

        wake_up();

        // X in every register while running, then en falls
        #1.0 registers_unknown();
        #1.0 en_edge = 1'b0;
        #0.001 check("dut_edge", outputs_edge, "after en fell on X registers");
        watch = 1'b1;
        after_edges(3, "after clocks with en low");
        wake_up();

        // X in every register with en already low: only the clock clears them
        #1.0 en_edge = 1'b0;
        #0.001 registers_unknown();
        after_edges(3, "after clocks with en low and X registers");
        watch = 1'b1;
        wake_up();

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // dut_level never sees an edge of en, so the clocks alone must clear it
    initial begin
        @(posedge clk_seq);
        repeat (20) begin
            #0.001 check("dut_level", outputs_level, "after the first clocks with en held low");
            @(posedge clk_seq);
        end
    end

    // runaway guard, in simulated time
    initial begin
        #100us;
        $fatal(1, "the stimulus did not finish");
    end

endmodule
