// ===========================================================================
// sequencer_reset.sv    sequencer outputs known from reset on
// ===========================================================================

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD      = 50.0;
    localparam realtime CLOCK_START = 200.0;
    localparam realtime SETTLE      = 0.001;

    logic clk;
    logic pd;
    wire  gclk, reset, ready;

    int  unknown_outputs = 0;
    int  looks           = 0;
    bit  checking        = 1'b0;

    sequencer dut (
        .clk   (clk),
        .pd    (pd),
        .gclk  (gclk),
        .reset (reset),
        .ready (ready)
    );

    // $isunknown of a concatenation of nets reads 1 in Icarus 13 whatever
    // the values, so each output is tested on its own.
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic look(input string when);
        looks++;
        if (unknown(gclk) || unknown(reset) || unknown(ready)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns (%s): gclk %b reset %b ready %b", $realtime, when, gclk, reset, ready);
        end
    endtask

    // -----------------------------------------------------------------------
    // Bench clock, unknown until it starts
    // -----------------------------------------------------------------------

    initial begin
        clk = 1'bx;
        #(CLOCK_START) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Outputs at every change and every clock edge once reset
    // -----------------------------------------------------------------------

    always @(gclk, reset, ready)
        if (checking) look("output change");

    always @(clk) begin
        #(SETTLE);
        if (checking) look("clock edge");
    end

    // -----------------------------------------------------------------------
    // All-unknown start, reset by pd alone, then the release
    // -----------------------------------------------------------------------

    initial begin
        pd = 1'bx;
        #20 pd = 1'b1;
        #(SETTLE);
        checking = 1'b1;
        look("pd asserted");

        repeat (20) @(posedge clk);
        #35 pd = 1'b0;
        repeat (30) @(posedge clk);
        #10 pd = 1'b1;
        #10 pd = 1'b0;
        repeat (30) @(posedge clk);

        // Each clock edge and pd step is looked at. Fewer looks mean that
        // the monitors did not run, which must not pass.
        if (looks < 2 * (20 + 30 + 30) + 4) begin
            unknown_outputs++;
            $display("UNKNOWN: outputs looked at only %0d times", looks);
        end
        $display("sequencer.unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
