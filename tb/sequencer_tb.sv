// ===========================================================================
// sequencer_tb.sv    self-checking testbench of the wake-up sequencer
// ===========================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD      = 50.0;
    localparam realtime CLOCK_START = 200.0;
    localparam realtime SETTLE      = 0.001;

    // Wake-up windows in cycles after pd falls, those of the supply-ramp
    // rows. pd falling in the high phase of clk makes the first counted edge
    // at once, so the first gated edge comes up to half a cycle before 18.
    localparam real CLOCK_MIN = 17.5;
    localparam real CLOCK_MAX = 18.5;
    localparam real READY_MIN = 19.5;
    localparam real READY_MAX = 20.5;

    logic clk;
    logic pd;
    wire  gclk, reset, ready;

    int failures = 0;
    int wakeups  = 0;
    int pulse_edges [4] = '{1, 6, 18, 20};
    int edge_count;

    sequencer dut (
        .clk   (clk),
        .pd    (pd),
        .gclk  (gclk),
        .reset (reset),
        .ready (ready)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

`ifdef DALQUAD_MODEL
    // -----------------------------------------------------------------------
    // Real-number model of the macro, on the same clk and pd
    // -----------------------------------------------------------------------
    // Compiled in only with DALQUAD_MODEL (tb/sequencer_bench.py --model).

    // 100 mV differential DC input, applied from the start
    real inp = 0.95;
    real inn = 0.85;
    real vcm = 0.9;
    real outp, outn;
    real held_p, held_n;
    logic model_ready;

    dalquad model (
        .inp   (inp),
        .inn   (inn),
        .vcm   (vcm),
        .outp  (outp),
        .outn  (outn),
        .clk   (clk),
        .pd    (pd),
        .ready (model_ready)
    );

    always @(posedge pd) begin
        #(SETTLE);
        held_p = outp;
        held_n = outn;
    end

    always @(clk) begin
        #(SETTLE);
        if (model_ready !== ready)
            fail($sformatf("model's ready %b against the sequencer's %b", model_ready, ready));
        if (pd === 1'b1 && (outp != held_p || outn != held_n))
            fail($sformatf("model outputs moved in power-down: %0.6f V and %0.6f V, held at %0.6f V and %0.6f V",
                           outp, outn, held_p, held_n));
    end

    task automatic check_model_output(input string label, input real low, input real high);
        real difference;
        difference = outp - outn;
        $display("%s: model output %0.4f V differential, %0.4f V common mode", label, difference, (outp + outn) / 2.0);
        if (difference < low || difference > high || difference != difference)
            fail($sformatf("%s: model output %0.4f V, not %0.3f to %0.3f V", label, difference, low, high));
    endtask
`endif

    // -----------------------------------------------------------------------
    // Bench clock, unknown until it starts
    // -----------------------------------------------------------------------

    initial begin
        clk = 1'bx;
        #(CLOCK_START) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    // Wake-up times, cleared at every release
    realtime released_at = -1.0;
    realtime clock_at    = -1.0;
    realtime ready_at    = -1.0;
    realtime reset_at    = -1.0;

    always @(negedge pd) begin
        released_at = $realtime;
        clock_at    = -1.0;
        ready_at    = -1.0;
        reset_at    = -1.0;
    end

    always @(posedge gclk) begin
        if (pd !== 1'b0) fail("gclk rose in power-down");
        if (clock_at < 0) clock_at = $realtime;
    end

    always @(posedge ready) begin
        if (pd !== 1'b0) fail("ready rose in power-down");
        if (ready_at < 0) ready_at = $realtime;
    end

    always @(negedge reset)
        if (reset_at < 0) reset_at = $realtime;

    // Back in reset at once when pd rises, from any state
    always @(posedge pd) begin
        #(SETTLE);
        if (gclk !== 1'b0 || reset !== 1'b1 || ready !== 1'b0)
            fail($sformatf("not in reset just after pd rose: gclk %b reset %b ready %b", gclk, reset, ready));
    end

    // State at every clock edge
    always @(clk) begin
        #(SETTLE);
        if (pd === 1'b1 && (gclk !== 1'b0 || reset !== 1'b1 || ready !== 1'b0))
            fail($sformatf("outputs moved in power-down: gclk %b reset %b ready %b", gclk, reset, ready));
        if (reset !== ~ready)
            fail($sformatf("reset %b and ready %b are not complementary", reset, ready));
        if (ready === 1'b1 && gclk !== clk)
            fail($sformatf("gclk %b does not follow clk %b after release", gclk, clk));
    end

    // -----------------------------------------------------------------------
    // Steps
    // -----------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // at a given time after the next rising edge of clk
    task automatic at_phase(input realtime after_rise);
        @(posedge clk);
        #(after_rise);
    endtask

    task automatic pulse(input realtime after_rise, input realtime width);
        at_phase(after_rise);
        pd = 1'b1;
        #(width) pd = 1'b0;
    endtask

    // Runs 30 cycles from the last release and checks when gclk and ready came.
    task automatic check_wakeup(input string label);
        real clock_cycles, ready_cycles;
        realtime start;

        #(SETTLE);
        start = released_at;
        if (start < 0 || $realtime - start > PERIOD) begin
            fail($sformatf("%s: pd was not released", label));
            return;
        end
        #(30 * PERIOD - ($realtime - start));
        wakeups++;

        if (clock_at < 0 || ready_at < 0) begin
            fail($sformatf("%s: no wake-up (gclk at %0.1f ns, ready at %0.1f ns)", label, clock_at, ready_at));
            return;
        end
        clock_cycles = (clock_at - start) / PERIOD;
        ready_cycles = (ready_at - start) / PERIOD;
        $display("%s: gclk after %0.2f cycles, ready after %0.2f cycles", label, clock_cycles, ready_cycles);

        if (clock_cycles < CLOCK_MIN || clock_cycles > CLOCK_MAX)
            fail($sformatf("%s: gclk ungated after %0.2f cycles, not %0.1f to %0.1f", label, clock_cycles, CLOCK_MIN, CLOCK_MAX));
        if (ready_cycles < READY_MIN || ready_cycles > READY_MAX)
            fail($sformatf("%s: ready after %0.2f cycles, not %0.1f to %0.1f", label, ready_cycles, READY_MIN, READY_MAX));
        if (reset_at != ready_at)
            fail($sformatf("%s: reset fell at %0.3f ns and ready rose at %0.3f ns", label, reset_at, ready_at));
        if (ready !== 1'b1 || reset !== 1'b0)
            fail($sformatf("%s: not running 30 cycles after release", label));
    endtask

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------

    initial begin

        // Supply start: pd asserted out of an unknown state, clk not running
        pd = 1'bx;
        #10 pd = 1'b1;
        #(CLOCK_START / 2);
        if (gclk !== 1'b0 || reset !== 1'b1 || ready !== 1'b0)
            fail($sformatf("pd alone did not reset the outputs: gclk %b reset %b ready %b", gclk, reset, ready));
`ifdef DALQUAD_MODEL
        check_model_output("supply start", -0.001, 0.001);
`endif

        // Power-down held with the clock running
        cycles(40);
        at_phase(35);
        pd = 1'b0;
        check_wakeup("release after supply start, low phase");
        #(60 * PERIOD - ($realtime - released_at));
`ifdef DALQUAD_MODEL
        // gain 4 on the input, half of it at least within 3 us
        check_model_output("3 us after release", 0.2, 0.6);
`endif

        // pd asserted while running, released in the high phase
        at_phase(10);
        pd = 1'b1;
        cycles(10);
        at_phase(10);
        pd = 1'b0;
        check_wakeup("release in the high phase");

        // pd pulses shorter than a cycle while running
        pulse(5, 5);
        check_wakeup("5 ns pulse inside the high phase");
        pulse(40, 20);
        check_wakeup("20 ns pulse across a rising edge");
        pulse(20, 45);
        check_wakeup("45 ns pulse across a falling edge");
        pulse(30, 1);
        check_wakeup("1 ns pulse inside the low phase");

        // pd pulses in the middle of the count, which must restart it: in
        // the synchroniser, in the count, with the gate open before its first
        // gated edge, and with gclk running before ready
        foreach (pulse_edges[index]) begin
            edge_count = pulse_edges[index];
            at_phase(35);
            pd = 1'b1;
            cycles(5);
            at_phase(35);
            pd = 1'b0;
            cycles(edge_count - 1);
            if (ready !== 1'b0)
                fail($sformatf("ready high %0d edges after release", edge_count - 1));
            pulse(30, 10);
            check_wakeup($sformatf("10 ns pulse after edge %0d of the count", edge_count));
        end

        if (wakeups != 10)
            fail($sformatf("%0d wake-ups checked, not 10", wakeups));
        $display("sequencer.failures = %0d", failures);
        $finish;
    end

endmodule
