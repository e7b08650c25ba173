// ===========================================================================
// bench_tb.sv    drive of the Dalquad model for the model bench
// ===========================================================================

`timescale 1ns / 1ps

module bench_tb;

    // -----------------------------------------------------------------------
    // Stimulus settings
    // -----------------------------------------------------------------------
    // The clock is the step bench's source: 1 ns edges, high for 24 ns
    // between them, so that the record's clock crosses mid-supply where the
    // transistor bench's does.
    real vdd         = 1.8;
    real vcm_level   = 0.9;
    real vin_cm      = 0.8;
    real vdiff       = 0.0;
    real tone1_hz    = 0.0;
    real tone1_v     = 0.0;
    real tone2_hz    = 0.0;
    real tone2_v     = 0.0;
    real period_ns   = 50.0;
    real wake_ns     = 50.0;
    real stop_ns     = 1000.0;
    real record_from = 0.0;
    real step_ns     = 0.5;
    string record    = "model.txt";

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vcm=%f", vcm_level));
        void'($value$plusargs("vin_cm=%f", vin_cm));
        void'($value$plusargs("vdiff=%f", vdiff));
        void'($value$plusargs("tone1_hz=%f", tone1_hz));
        void'($value$plusargs("tone1_v=%f", tone1_v));
        void'($value$plusargs("tone2_hz=%f", tone2_hz));
        void'($value$plusargs("tone2_v=%f", tone2_v));
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("wake_ns=%f", wake_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("record_from=%f", record_from));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("record=%s", record));
    end

    // -----------------------------------------------------------------------
    // Model
    // -----------------------------------------------------------------------
    real  inp, inn, vcm, outp, outn;
    logic clk = 1'b0, pd = 1'b0, ready;

    dalquad model (
        .inp   (inp),
        .inn   (inn),
        .vcm   (vcm),
        .outp  (outp),
        .outn  (outn),
        .clk   (clk),
        .pd    (pd),
        .ready (ready)
    );

    // -----------------------------------------------------------------------
    // Waveforms
    // -----------------------------------------------------------------------

    function automatic real clock_volts(input real t);
        real phase;
        phase = t - period_ns * $floor(t / period_ns);
        if (phase < 1.0)                  return vdd * phase;
        if (phase < period_ns / 2.0)      return vdd;
        if (phase < period_ns / 2.0 + 1.0) return vdd * (period_ns / 2.0 + 1.0 - phase);
        return 0.0;
    endfunction

    function automatic real differential(input real t);
        return vdiff + tone1_v * $sin(2.0 * 3.141592653589793 * tone1_hz * t * 1.0e-9)
                     + tone2_v * $sin(2.0 * 3.141592653589793 * tone2_hz * t * 1.0e-9);
    endfunction

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    // pd rises just after time zero, because the sequencer's flops are reset
    // on its edge; the macro's own pd is high from the start. The logic
    // clock lags the recorded one by a step, as the macro's clock buffer
    // does, so that the gated clock never leads the bench clock in the
    // record. Points are recorded in the middle of each step.
    integer file;
    real    t, ready_v, gclk_v;

    initial begin
        #0.01;
        file = $fopen(record, "w");
        if (file == 0) begin
            $display("cannot write %s", record);
            $finish(1);
        end
        $fwrite(file, "time v(clk) v(outp) v(outn) v(ready) v(xdut.gclk) v(inp) v(inn)\n");
        pd = 1'b1;
        t  = 0.0;
        while (t <= stop_ns) begin
            clk = clock_volts(t - step_ns) > vdd / 2.0;
            pd  = t <= wake_ns + 0.5;
            vcm = vcm_level;
            inp = vin_cm + differential(t) / 2.0;
            inn = vin_cm - differential(t) / 2.0;
            #(step_ns / 2.0);
            ready_v = ready === 1'b1 ? vdd : 0.0;
            gclk_v  = model.gclk === 1'b1 ? vdd : 0.0;
            if (t >= record_from)
                $fwrite(file, "%.6e %.6e %.9e %.9e %.6e %.6e %.9e %.9e\n", (t + step_ns / 2.0) * 1.0e-9,
                        clock_volts(t + step_ns / 2.0), outp, outn, ready_v, gclk_v, inp, inn);
            #(step_ns / 2.0);
            t = t + step_ns;
        end
        $fclose(file);
        $finish;
    end

endmodule
