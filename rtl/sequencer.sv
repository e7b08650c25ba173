// ===========================================================================
// sequencer.sv    wake-up sequencer: clock gate, reset and ready
// ===========================================================================

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic gclk,
    output logic reset,
    output logic ready
);

    localparam logic [4:0] RELEASE_COUNT = 5'd18;

    // Clock stopped ahead of every flop, so nothing toggles in power-down.
    // A clock buffer drives the flops: from the gate alone the edge was slow
    // enough at ff and 125 C for the counter to skip counts.
    logic clk_gated, clk_run;
    assign clk_gated = clk & ~pd;
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (
        .A (clk_gated),
        .X (clk_run)
    );

    // Release synchroniser
    logic [1:0] sync;
    always_ff @(posedge clk_run or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    // Wait counter, stops at the release count
    logic [4:0] count;
    always_ff @(posedge clk_run or posedge pd)
        if (pd)
            count <= 5'd0;
        else if (sync[1] && count != RELEASE_COUNT)
            count <= count + 5'd1;

    // Integrators released two cycles after the clock is ungated
    logic released;
    always_ff @(posedge clk_run or posedge pd)
        if (pd) released <= 1'b0;
        else    released <= (count == RELEASE_COUNT) || released;

    // Clock gate opens at a count of 16 and stays open once the integrators
    // are released, so that no state of the counter can stop the filter's
    // clock after release.
    logic gate_open;
    assign gate_open = count[4] | released;
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk_run),
        .GATE (gate_open),
        .GCLK (gclk)
    );

    assign reset = ~released;
    assign ready = released;

endmodule
