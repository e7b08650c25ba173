// ===========================================================================
// dalquad.sv    real-number model of the Dalquad biquad
// ===========================================================================

`timescale 1ns / 1ps

module dalquad (
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    output real  outp,
    output real  outn,
    input  logic clk,
    input  logic pd,
    output logic ready
);

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    // Capacitors in any one unit, main OTA figures in V/V, Hz and 1/V^2,
    // windows in ns. The defaults are the ideal design: unit counts of the
    // circuits, infinite gain, full settling.

    real cin     = 20.0;
    real c1      = 5.0;
    real cint1   = 30.0;
    real c2      = 14.0;
    real cq      = 13.0;
    real cint2   = 30.0;
    real ca1_in  = 40.0;
    real ca1_fb  = 10.0;
    real ca2_in  = 28.0;
    real ca2_fb  = 26.0;
    real csum    = 0.0;     // summing-node parasitic
    real cout    = 0.0;     // integrator output load in p2
    real a0      = 1.0e12;
    real cubic   = 0.0;
    real gbw     = 0.0;     // 0 settles fully
    real precharge = 1.0;   // share of a load's charge given in p1pc
    real p1m_ns  = 0.0;     // 0 takes the measured high time of the clock
    real p2_ns   = 0.0;     // 0 takes the measured low time of the clock

    initial begin
        void'($value$plusargs("cin=%f", cin));
        void'($value$plusargs("c1=%f", c1));
        void'($value$plusargs("cint1=%f", cint1));
        void'($value$plusargs("c2=%f", c2));
        void'($value$plusargs("cq=%f", cq));
        void'($value$plusargs("cint2=%f", cint2));
        void'($value$plusargs("ca1_in=%f", ca1_in));
        void'($value$plusargs("ca1_fb=%f", ca1_fb));
        void'($value$plusargs("ca2_in=%f", ca2_in));
        void'($value$plusargs("ca2_fb=%f", ca2_fb));
        void'($value$plusargs("csum=%f", csum));
        void'($value$plusargs("cout=%f", cout));
        void'($value$plusargs("a0=%f", a0));
        void'($value$plusargs("cubic=%f", cubic));
        void'($value$plusargs("gbw=%f", gbw));
        void'($value$plusargs("precharge=%f", precharge));
        void'($value$plusargs("p1m_ns=%f", p1m_ns));
        void'($value$plusargs("p2_ns=%f", p2_ns));
    end

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------
    logic gclk, reset;

    sequencer sequencer (
        .clk   (clk),
        .pd    (pd),
        .gclk  (gclk),
        .reset (reset),
        .ready (ready)
    );

    // -----------------------------------------------------------------------
    // Main OTA
    // -----------------------------------------------------------------------

    // differential input that holds a differential output y
    function automatic real ota_input(input real y);
        return y / a0 * (1.0 + cubic * y * y);
    endfunction

    // residual share after linear settling for a window
    function automatic real residual(input real window_ns, input real beta);
        if (gbw <= 0.0 || window_ns <= 0.0)
            return 0.0;
        return $exp(-2.0 * 3.141592653589793 * gbw * beta * window_ns * 1.0e-9);
    endfunction

    // -----------------------------------------------------------------------
    // Integrator
    // -----------------------------------------------------------------------
    // Charge balance on the summing node from the end of p1 to the end of
    // p2. In p1 only Cint and csum sit on the node. In p2 the branch top
    // plates join it with the charge that they sampled while their bottom
    // plates return to vcm, and the OTA holds the node at -ota_input(y):
    //   cint (s - y) + (sum of cb + csum) s = cint (s0 - y0) + csum s0 - sum of cb v
    // The assist moves the output at the start of p2a by charge sharing
    // between the summing node and the output node before the OTA acts,
    // and the OTA settles the rest within p2.
    function automatic real integrate(
        input real y0, input real cint,
        input real cb_in, input real v_in, input real cb_fb, input real v_fb,
        input real ca_in, input real ca_fb, input real window_ns
    );
        real s0, charge, branch, target, node_sum, node_out, assisted, start, beta;
        s0     = -ota_input(y0);
        branch = cb_in * v_in + cb_fb * v_fb;
        charge = cint * (s0 - y0) + csum * s0 - branch;

        // finite gain and cubic term
        target = -charge / cint;
        repeat (6)
            target = -(charge + (cint + cb_in + cb_fb + csum) * ota_input(target)) / cint;

        // assist and settling
        node_sum = cint + cb_in + cb_fb + csum;
        node_out = cint + ca_in + ca_fb + cout;
        assisted = ((ca_in * v_in + ca_fb * v_fb) * node_sum - cint * branch)
                 / (node_sum * node_out - cint * cint);
        start    = y0 + assisted;
        beta     = cint / node_sum;
        return target - (target - start) * residual(window_ns, beta);
    endfunction

    // -----------------------------------------------------------------------
    // Phases
    // -----------------------------------------------------------------------
    real y1 = 0.0, y2 = 0.0;              // integrator outputs after p2
    real y1_load = 0.0, y2_load = 0.0;    // as sampled by the next stage in p1
    real port = 0.0;                      // differential output port
    real rise_time = 0.0, fall_time = 0.0;
    real high_ns = 0.0, low_ns = 0.0;
    real x;

    // Reset shorts every Cint at once, while the clock may already be
    // stopped; the port is cut off in p2 and keeps its charge.
    always @(posedge reset) begin
        y1      = 0.0;
        y2      = 0.0;
        y1_load = 0.0;
        y2_load = 0.0;
    end

    // p1: loads sample the outputs after precharge and p1m; the port is a
    // load that kept its last value through p2
    always @(posedge gclk) begin
        real window, share1, share2;
        if (fall_time > 0.0)
            low_ns = $realtime - fall_time;
        rise_time = $realtime;
        if (reset) begin
            y1 = 0.0;
            y2 = 0.0;
        end
        window  = p1m_ns > 0.0 ? p1m_ns : high_ns;
        share1  = (1.0 - precharge) * residual(window, cint1 / (cint1 + csum));
        share2  = (1.0 - precharge) * residual(window, cint2 / (cint2 + csum));
        y1_load = y1 - y1 * share1;
        y2_load = y2 - y2 * share2;
        port    = y2 - (y2 - port) * share2;
    end

    // p2: both integrators take the charge sampled in p1
    always @(negedge gclk) begin
        real y1_next;
        if (rise_time > 0.0)
            high_ns = $realtime - rise_time;
        fall_time = $realtime;
        x = inp - inn;
        if (!reset) begin
            y1_next = integrate(y1, cint1, cin, x, c1, -y2_load,
                                ca1_in, ca1_fb, p2_ns > 0.0 ? p2_ns : low_ns);
            y2      = integrate(y2, cint2, c2, y1_load, cq, -y2_load,
                                ca2_in, ca2_fb, p2_ns > 0.0 ? p2_ns : low_ns);
            y1      = y1_next;
        end
    end

    assign outp = vcm + port / 2.0;
    assign outn = vcm - port / 2.0;

endmodule
