// ============================================================================
// cal_ctrl_model_tb.sv  cal_ctrl in the channel model, self-checking
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_model_tb;

    parameter PARAMETER_FILE = "model/corners/tt.params";
    parameter real VDDH      = 3.3;

    localparam real PERIOD   = 250.0;
    localparam int  BUDGET   = 28;

    // ------------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------------

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       en      = 1'b0;
    logic [2:0] phase   = 3'd0;
    logic [2:0] skip    = 3'd4;
    real        ibias_ua = 10.0;
    logic       cal_done;
    real        outp, outn, vddh_charge_nc;

    alpen_beam_model #(.PARAMETER_FILE(PARAMETER_FILE), .STEP_NS(1.0)) u_model (
        .vdd            (1.2),
        .vddh           (VDDH),
        .vss            (0.0),
        .ref_clk        (ref_clk),
        .ibias_ua       (ibias_ua),
        .rst_n          (rst_n),
        .en             (en),
        .phase          (phase),
        .skip           (skip),
        .cal_done       (cal_done),
        .outp           (outp),
        .outn           (outn),
        .vddh_charge_nc (vddh_charge_nc)
    );

    // ------------------------------------------------------------------------
    // Reference clock with one stretched period
    // ------------------------------------------------------------------------

    int  period_count = 0;
    int  stretch_at   = -1;
    real stretch_ns   = 60.0;

    initial begin
        forever begin
            ref_clk = 1'b1;
            #(PERIOD / 2.0);
            ref_clk = 1'b0;
            #(PERIOD / 2.0 + ((period_count == stretch_at) ? stretch_ns : 0.0));
            period_count++;
        end
    end

    // ------------------------------------------------------------------------
    // Settled line, from the model's own parameters
    // ------------------------------------------------------------------------

    function automatic real line_delay(input int code, input real bias);
        real current;
        current = bias * (u_model.base_units + code) / u_model.reference_units;
        return u_model.rise_offset_ns[8] - u_model.rise_offset_ns[0]
             + (u_model.rise_charge_fc[8] - u_model.rise_charge_fc[0]) / current;
    endfunction

    // Tap 8 reads slow when it is still low at the next tap 0 edge moved by
    // the detector's flip point.
    function automatic int last_slow_code(input real bias);
        int code;
        code = -1;
        for (int trial = 0; trial < 256; trial++)
            if (line_delay(trial, bias) > PERIOD + u_model.detector_flip_ns) code = trial;
        return code;
    endfunction

    // ibias that puts the settled line at a given delay for a given code
    function automatic real bias_for(input real code, input real delay_ns);
        return (u_model.rise_charge_fc[8] - u_model.rise_charge_fc[0]) * u_model.reference_units
             / ((delay_ns - u_model.rise_offset_ns[8] + u_model.rise_offset_ns[0])
                * (u_model.base_units + code));
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    int  failures      = 0;
    int  restarts      = 0;
    real release_time  = 0.0;
    real done_time     = -1.0;
    logic [7:0] done_code;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    always @(posedge cal_done) begin
        done_time = $realtime;
        #1 done_code = u_model.trim;
    end

    // no drive edge may come before a checked code exists
    always @(posedge u_model.drive_a or posedge u_model.drive_b)
        if (cal_done !== 1'b1) fail("gate drive fired before cal_done");

    always @(negedge ref_clk) begin
        #3;
        if (cal_done === 1'b1 && u_model.trim !== done_code)
            fail($sformatf("trim moved from %0d to %0d after cal_done", done_code, u_model.trim));
        if (u_model.fire_en === 1'b1 && cal_done !== 1'b1)
            fail("fire_en high without cal_done");
    end

    // code that the search itself ended on, before the end check
    logic [7:0] search_code;

    always @(u_model.u_cal_ctrl.state)
        if (u_model.u_cal_ctrl.state == 3'd1) search_code = u_model.trim + 8'd1;

    logic [7:0] trim_before = 8'd128;

    always @(negedge ref_clk) begin
        trim_before = u_model.trim;
        #2;
        if (rst_n && u_model.trim === 8'd128 && trim_before !== 8'd128 && !cal_done)
            restarts++;
    end

    always @(u_model.overlaps)
        if (u_model.overlaps != 0) fail("both devices of a leg on");

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------

    task automatic start(input real bias, input real phase_ns);
        rst_n      = 1'b0;
        en         = 1'b0;
        ibias_ua   = bias;
        stretch_at = -1;
        done_time  = -1.0;
        restarts   = 0;
        repeat (8) @(posedge ref_clk);
        #(phase_ns);
        rst_n        = 1'b1;
        release_time = $realtime;
    endtask

    task automatic expect_done(input string name, input int periods, input int expected);
        real took;
        while (done_time < 0.0 && $realtime - release_time < periods * PERIOD)
            @(negedge ref_clk);
        if (done_time < 0.0) begin
            fail($sformatf("%s: no cal_done within %0d periods", name, periods));
            return;
        end
        #2;
        took = (done_time - release_time) / PERIOD;
        $display("%-34s code %3d last slow code %3d cal_periods %5.2f restarts %0d",
                 name, u_model.trim, expected, took, restarts);
        if (u_model.trim !== 8'(expected))
            fail($sformatf("%s: code %0d, not the last slow code %0d", name, u_model.trim, expected));
    endtask

    task automatic expect_searching(input string name, input int periods);
        repeat (periods) @(negedge ref_clk);
        $display("%-34s cal_done %b restarts %0d", name, cal_done, restarts);
        if (cal_done !== 1'b0 || done_time >= 0.0)
            fail($sformatf("%s: cal_done rose", name));
        if (restarts < 2)
            fail($sformatf("%s: the search stopped (%0d restarts)", name, restarts));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real bias, took, sweep_worst, tau_fitted, tail_fitted;
    int  expected;

    initial begin
        rst_n = 1'b0;
        #1;

        // The cases below keep the single 30 ns settling that they were set
        // for, under which every search ends on the last slow code. The
        // corner's own settling, fitted to the extracted core, is swept at
        // the end.
        tau_fitted              = u_model.bias_tau_ns;
        tail_fitted             = u_model.bias_tail_share;
        u_model.bias_tau_ns     = 30.0;
        u_model.bias_tail_share = 0.0;

        // calibration at this corner, three ibias and several release phases
        start(10.0, 10.0);
        expected = last_slow_code(10.0);
        expect_done("ibias 10 uA", 40, expected);
        took = (done_time - release_time) / PERIOD;
        if (took > BUDGET)
            fail($sformatf("calibration took %0.2f periods, over %0d", took, BUDGET));
        start(9.5, 124.0);
        expect_done("ibias 9.5 uA", 40, last_slow_code(9.5));
        start(10.5, 249.0);
        expect_done("ibias 10.5 uA", 40, last_slow_code(10.5));

        // en and code changes after calibration
        en = 1'b1;
        repeat (12) @(posedge ref_clk);
        fork
            @(posedge u_model.drive_a);
            begin
                repeat (8) @(posedge ref_clk);
                fail("no fired period after en rose");
            end
        join_any
        disable fork;
        en = 1'b0;
        repeat (6) @(posedge ref_clk);
        fork
            begin
                @(posedge u_model.drive_a or posedge u_model.drive_b);
                fail("gate drive fired with en low");
            end
            repeat (6) @(posedge ref_clk);
        join_any
        disable fork;
        phase = 3'd5;
        skip  = 3'd0;
        repeat (6) @(posedge ref_clk);
        en = 1'b1;
        fork
            @(posedge u_model.drive_a);
            begin
                repeat (8) @(posedge ref_clk);
                fail("no fired period after en rose with new codes");
            end
        join_any
        disable fork;
        $display("%-34s trim %3d", "en and code changes", u_model.trim);

        // rst_n in the middle of a fired period
        @(posedge u_model.drive_a);
        #60 rst_n = 1'b0;
        #5;
        if (u_model.drive_a !== 1'b0 || u_model.drive_b !== 1'b0)
            fail("drive did not stop at once when rst_n fell");
        if (u_model.trim !== 8'd128 || cal_done !== 1'b0 || u_model.fire_en !== 1'b0)
            fail("rst_n did not clear trim, cal_done and fire_en at once");
        #20;
        if (u_model.p_on_a || u_model.p_on_b || !u_model.n_on_a || !u_model.n_on_b)
            fail("legs not at rest 25 ns after rst_n fell");
        done_time = -1.0;
        #100 rst_n = 1'b1;
        release_time = $realtime;
        expect_done("rst_n mid fired period, en high", 40, last_slow_code(ibias_ua));
        en = 1'b0;

        // one period stretched during each launch of the search
        for (int k = 1; k <= 26; k++) begin
            start(10.0, 10.0);
            stretch_at = period_count + k;
            expect_done($sformatf("ref stretched in period %0d", k), 100, expected);
        end

        // line beyond the trim range at both ends
        start(1.05 * bias_for(0, PERIOD), 10.0);
        expect_searching("line too fast at code 0", 300);
        start(0.95 * bias_for(255, PERIOD), 10.0);
        expect_searching("line too slow at code 255", 300);

        // beyond 1.5 periods at the reset code the detector reads fast on
        // dec alone, and late must keep the search from a false lock
        bias = bias_for(128, 1.6 * PERIOD);
        if (line_delay(255, bias) <= PERIOD)
            fail("case setup: the line at 1.6 periods reaches one period at code 255");
        start(bias, 10.0);
        expect_searching("line 1.6 periods at code 128", 300);

        // detector stuck or toggling
        start(10.0, 10.0);
        force u_model.dec = 1'b0;
        expect_searching("dec forced low", 300);
        release u_model.dec;
        start(10.0, 10.0);
        force u_model.dec = 1'b1;
        expect_searching("dec forced high", 300);
        release u_model.dec;

        // With a slow bias the trial at the last slow code, reached from 8
        // codes above, still reads fast, so the search ends one low and only
        // the reread of c + 1 after the end check finds the last slow code.
        u_model.bias_tau_ns     = 60.0;
        u_model.bias_tail_share = 0.0;
        bias = bias_for(104, PERIOD + u_model.detector_flip_ns + 0.05);
        start(bias, 10.0);
        expect_done("slow bias, reread after the end check", 40, last_slow_code(bias));
        $display("%-34s search ended on %0d", "", search_code);
        if (search_code !== 8'(last_slow_code(bias) - 1))
            fail("case setup: the search did not end one code low");

        // The crossing swept through code 168 in fiftieths of a code, with
        // this corner's settling. Each search must end within 32 periods,
        // within one code of the last slow code.
        u_model.bias_tau_ns     = tau_fitted;
        u_model.bias_tail_share = tail_fitted;
        sweep_worst = 0.0;
        for (int step = 0; step <= 50; step++) begin
            bias = bias_for(168.0 + 0.02 * step, PERIOD + u_model.detector_flip_ns);
            start(bias, 60.0);
            expected = last_slow_code(bias);
            while (done_time < 0.0 && $realtime - release_time < 40 * PERIOD)
                @(negedge ref_clk);
            took = (done_time - release_time) / PERIOD;
            if (done_time < 0.0 || took > 32.0)
                fail($sformatf("crossing at %0.2f: no cal_done within 32 periods", 168.0 + 0.02 * step));
            else if (u_model.trim > expected + 1 || u_model.trim + 1 < expected)
                fail($sformatf("crossing at %0.2f: code %0d, last slow code %0d",
                               168.0 + 0.02 * step, u_model.trim, expected));
            else if (took > sweep_worst)
                sweep_worst = took;
        end
        $display("%-34s worst cal_periods %5.2f", "crossing swept through 168", sweep_worst);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 40000.0);
        $display("failures = %0d", failures + 1);
        $fatal(1, "cal_ctrl_model_tb timed out");
    end

endmodule
