// ============================================================================
// wake_seq_tb.sv      self-checking bench of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Analog core model
// ----------------------------------------------------------------------------
// The bias lines settle only while bias_on is high, and the pair and the DAC
// must not run on an unsettled bias. The core is settled once both have run
// for the SETTLE time on a settled bias, and valid must not come earlier.
module core_model #(
    parameter realtime CLOCK         = 8.0,
    parameter int      BIAS_CYCLES   = 8,
    parameter int      SETTLE_CYCLES = 6
) (
    input logic bias_on,
    input logic res_on,
    input logic dac_run,
    input logic valid
);

    int      errors     = 0;
    realtime bias_since = 0.0;
    realtime core_since = 0.0;

    function automatic logic bias_ready();
        return bias_on === 1'b1 && $realtime - bias_since >= BIAS_CYCLES * CLOCK;
    endfunction

    function automatic logic core_ready();
        return bias_ready() && res_on === 1'b1 && dac_run === 1'b1
            && $realtime - core_since >= SETTLE_CYCLES * CLOCK;
    endfunction

    task automatic error(string message);
        errors++;
        $display("FAIL at %0.3f ns: core model, %s", $realtime, message);
    endtask

    always @(bias_on)          bias_since = $realtime;
    always @(res_on or dac_run) core_since = $realtime;

    // releases
    always @(posedge res_on)  if (!bias_ready()) error("resonator pair released before the bias settled");
    always @(posedge dac_run) if (!bias_ready()) error("DAC released before the bias settled");
    always @(posedge valid)   if (!core_ready()) error("valid raised before the core settled");

    // The outputs of one disable fall in one time step but in any order, so the
    // levels are compared a picosecond later.
    always @(negedge bias_on) #0.001
        if (res_on !== 1'b0 || dac_run !== 1'b0 || valid !== 1'b0)
            error("pair, DAC or valid left on without bias");
    always @(negedge res_on or negedge dac_run) #0.001
        if (valid !== 1'b0) error("valid left on with the core stopped");

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
module wake_seq_tb;

    localparam realtime CLOCK       = 8.0;
    localparam realtime FIRST_EDGE  = 2.0;
    localparam realtime VALID_LIMIT = 144.0;

    // Edges after enable at which each output is first high. Two synchronizer
    // stages and the output register put bias_on on the third, then BIAS takes 8
    // clocks and SETTLE 6.
    localparam int BIAS_EDGE  = 3;
    localparam int PAIR_EDGE  = 11;
    localparam int DAC_EDGE   = 12;
    localparam int VALID_EDGE = 18;

    logic clk_seq = 1'b0;
    logic clock_on = 1'b1;
    logic en = 1'b0;
    logic bias_on, res_on, dac_run, valid;

    int      failures      = 0;
    int      checks        = 0;
    int      edges         = 0;
    realtime enable_time   = 0.0;
    realtime latency_worst = 0.0;
    logic    pulse_watch   = 1'b0;
    realtime fall_time [4];

    wake_seq dut (.*);
    core_model #(.CLOCK(CLOCK)) core (.*);

    // ------------------------------------------------------------------------
    // Clock, gated without moving its edges
    // ------------------------------------------------------------------------
    initial begin
        #(FIRST_EDGE);
        forever begin
            if (clock_on) clk_seq = 1'b1;
            #(CLOCK / 2) clk_seq = 1'b0;
            #(CLOCK / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic logic [3:0] outputs();
        return {bias_on, res_on, dac_run, valid};
    endfunction

    function automatic logic [3:0] expected(int edge_count);
        return {edge_count >= BIAS_EDGE, edge_count >= PAIR_EDGE,
                edge_count >= DAC_EDGE, edge_count >= VALID_EDGE};
    endfunction

    always @(posedge clk_seq) if (en) edges++;

    // sequence, read mid-cycle
    always @(negedge clk_seq) begin
        logic [3:0] want;
        want = en ? expected(edges) : 4'b0000;
        checks++;
        if (outputs() !== want)
            fail($sformatf("outputs (bias_on res_on dac_run valid) read %b, %0d edges after enable, expected %b",
                           outputs(), edges, want));
    end

    always @(posedge valid) begin
        realtime latency;
        latency = $realtime - enable_time;
        checks++;
        if (latency > latency_worst) latency_worst = latency;
        if (latency > VALID_LIMIT) fail($sformatf("valid %0.3f ns after enable", latency));
    end

    always @(negedge bias_on) fall_time[0] = $realtime;
    always @(negedge res_on)  fall_time[1] = $realtime;
    always @(negedge dac_run) fall_time[2] = $realtime;
    always @(negedge valid)   fall_time[3] = $realtime;

    always @(posedge bias_on or posedge res_on or posedge dac_run or posedge valid)
        if (pulse_watch) fail("output raised by an enable pulse shorter than a clock");
    always @(dut.state)
        if (pulse_watch && dut.state != dut.OFF) fail("state left OFF on an enable pulse shorter than a clock");

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------
    // wait for the next rising edge of the running clock, then the offset
    task automatic after_edge(realtime offset);
        @(posedge clk_seq);
        #(offset);
    endtask

    // the edge count restarts in the same step as en, so no check sees a stale one
    task automatic enable();
        edges       = 0;
        enable_time = $realtime;
        en          = 1'b1;
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk_seq);
    endtask

    // Drops en and reads every output a picosecond later. An output that was high
    // must have fallen in the very time step of en.
    task automatic disable_now(string where);
        logic [3:0] previous;
        realtime    drop;
        previous = outputs();
        drop   = $realtime;
        en     = 1'b0;
        #0.001;
        checks++;
        if (outputs() !== 4'b0000)
            fail($sformatf("outputs read %b after en fell in %s", outputs(), where));
        for (int index = 0; index < 4; index++)
            if (previous[3 - index] === 1'b1 && fall_time[index] != drop)
                fail($sformatf("output %0d fell %0.3f ns after en in %s", index, fall_time[index] - drop, where));
    endtask

    task automatic wake_up(realtime offset, int hold_edges);
        after_edge(offset);
        enable();
        wait_edges(hold_edges);
        #(CLOCK / 4);
        checks++;
        if (hold_edges >= VALID_EDGE && valid !== 1'b1)
            fail($sformatf("no valid %0d edges after enable", hold_edges));
        disable_now($sformatf("a wake-up %0.3f ns after an edge", offset));
        wait_edges(3);
    endtask

    // en falls a quarter clock after the given edge, with the clock running
    task automatic fall_after(int fall_edge);
        after_edge(3.0);
        enable();
        wait_edges(fall_edge);
        #(CLOCK / 4);
        disable_now($sformatf("the cycle after edge %0d", fall_edge));
        wait_edges(3);
    endtask

    // en falls with the clock stopped, and the outputs must stay off without it
    task automatic fall_stopped(int fall_edge);
        after_edge(3.0);
        enable();
        wait_edges(fall_edge);
        #1.0 clock_on = 1'b0;
        #(2 * CLOCK);
        disable_now($sformatf("the cycle after edge %0d, clock stopped", fall_edge));
        #(3 * CLOCK);
        checks++;
        if (outputs() !== 4'b0000) fail("outputs back on with en low and the clock stopped");

        // en comes back before the clock, so only the asynchronous clear has reset the machine
        enable();
        #1.0 clock_on = 1'b1;
        wait_edges(VALID_EDGE + 2);
        #(CLOCK / 4);
        disable_now("a wake-up begun with the clock stopped");
        wait_edges(3);
    endtask

    // A pulse of en shorter than a clock, starting the given time ahead of an edge
    // (negative: before it).
    task automatic short_pulse(realtime start, realtime width);
        after_edge(CLOCK + start);
        pulse_watch = 1'b1;
        enable();
        #(width);
        checks++;
        if (dut.state != dut.OFF) fail($sformatf("state left OFF by a %0.3f ns pulse", width));
        en = 1'b0;
        wait_edges(4);
        pulse_watch = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus list
    // ------------------------------------------------------------------------
    realtime wake_offsets [6] = '{0.001, 0.5, 3.0, 4.5, 7.5, 7.999};
    int      fall_edges  [13] = '{0, 1, 2, 3, 4, 7, 10, 11, 12, 16, 17, 18, 30};
    int      stop_edges   [5] = '{1, 3, 11, 16, 17};
    // start relative to the next edge, width (ns)
    realtime pulses [9][2] = '{
        '{-7.0,   0.5},    // between edges
        '{-7.0,   6.9},
        '{-3.0,   0.001},
        '{-0.5,   1.0},    // across one edge
        '{-0.001, 0.002},
        '{-4.0,   7.9},
        '{-7.9,   7.95},
        '{-0.1,   7.99},
        '{-7.99,  7.98}
    };

    initial begin
        wait_edges(4);

        foreach (wake_offsets[index]) wake_up(wake_offsets[index], VALID_EDGE + 4);
        foreach (fall_edges[index])   fall_after(fall_edges[index]);
        foreach (stop_edges[index])   fall_stopped(stop_edges[index]);
        foreach (pulses[index])       short_pulse(pulses[index][0], pulses[index][1]);

        // a full wake-up after the pulses, held in RUN
        wake_up(2.0, VALID_EDGE + 40);

        failures += core.errors;
        $display("valid latency worst %0.3f ns (limit %0.1f ns)", latency_worst, VALID_LIMIT);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // runaway guard, in simulated time
    initial begin
        #100us;
        $fatal(1, "the stimulus did not finish");
    end

endmodule
