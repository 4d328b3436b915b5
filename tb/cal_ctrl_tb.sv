// ============================================================================
// cal_ctrl_tb.sv  trim search against a timed delay line
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_tb;

    // ------------------------------------------------------------------------
    // Line and detector model
    // ------------------------------------------------------------------------

    localparam real PERIOD      = 250.0;
    localparam real BASE_LSB    = 235.0;   // base current in LSB, 0.4 % LSB at code 16
    localparam real DECIDE_NS   = 15.0;    // detector decision after the tap 0 edge
    localparam int  STAGES      = 8;

    localparam int  MODEL       = 0;
    localparam int  FORCED_LOW  = 1;
    localparam int  FORCED_HIGH = 2;
    localparam int  ALTERNATING = 3;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       en      = 1'b0;
    logic       dec     = 1'b0;
    logic       late    = 1'b0;
    logic [7:0] trim;
    logic       cal_done;
    logic       fire_en;

    cal_ctrl dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .en       (en),
        .dec      (dec),
        .late     (late),
        .trim     (trim),
        .cal_done (cal_done),
        .fire_en  (fire_en)
    );

    // The line delay from tap 0 to tap 8 is 250 ns exactly at code crossing,
    // and scales with the inverse of the trim current.
    real crossing   = 128.5;
    real settle_tau = 20.0;
    int  dec_mode   = MODEL;

    real bias_start = 128.0;
    real bias_time  = 0.0;
    real bias_goal  = 128.0;

    function automatic real bias_now();
        return bias_goal + (bias_start - bias_goal) * $exp(-($realtime - bias_time) / settle_tau);
    endfunction

    function automatic real stage_delay();
        return PERIOD * (BASE_LSB + crossing) / (BASE_LSB + bias_now()) / STAGES;
    endfunction

    function automatic real line_delay(input real code);
        return PERIOD * (BASE_LSB + crossing) / (BASE_LSB + code);
    endfunction

    always @(trim) begin
        bias_start = bias_now();
        bias_time  = $realtime;
        bias_goal  = (^trim === 1'bx) ? 128.0 : real'(trim);
    end

    // lead stage and eight stages, each a transport delay at its own bias
    logic [STAGES:0] tap = '0;

    always @(ref_clk) tap[0] <= #(stage_delay()) ref_clk;

    for (genvar k = 1; k <= STAGES; k++) begin : g_stage
        always @(tap[k-1]) tap[k] <= #(stage_delay()) tap[k-1];
    end

    logic alternate = 1'b0;

    always @(posedge tap[0]) begin
        alternate <= ~alternate;
        case (dec_mode)
            FORCED_LOW:  dec <= #(DECIDE_NS) 1'b0;
            FORCED_HIGH: dec <= #(DECIDE_NS) 1'b1;
            ALTERNATING: dec <= #(DECIDE_NS) alternate;
            default:     dec <= #(DECIDE_NS) tap[STAGES];
        endcase
        late <= #(DECIDE_NS) tap[3];
    end

    // ------------------------------------------------------------------------
    // Reference clock with one stretched period
    // ------------------------------------------------------------------------

    int  period_count = 0;
    int  stretch_at   = -1;
    real stretch_ns   = 60.0;

    initial begin
        forever begin
            ref_clk = 1'b1;
            #(PERIOD / 2);
            ref_clk = 1'b0;
            #(PERIOD / 2 + ((period_count == stretch_at) ? stretch_ns : 0.0));
            period_count++;
        end
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    int  failures      = 0;
    int  restarts      = 0;
    int  release_count = 0;
    real release_time  = 0.0;
    real done_time     = -1.0;
    bit  show_reads    = 0;
    logic [7:0] done_code;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s", $realtime, what);
    endtask

    // trim is read 1 ns later, since a zero-delay netlist moves cal_done
    // and trim in separate steps of the same instant
    always @(posedge cal_done) begin
        done_time = $realtime;
        #1;
        done_code = trim;
        if (trim < 8'd1 || trim > 8'd253)
            fail($sformatf("cal_done rose on the rail code %0d", trim));
    end

    always @(negedge ref_clk) begin
        #3;
        if (cal_done === 1'b1 && trim !== done_code)
            fail($sformatf("trim moved from %0d to %0d after cal_done", done_code, trim));
        if (fire_en === 1'b1 && cal_done !== 1'b1)
            fail("fire_en high without cal_done");
    end

    logic [7:0] trim_before = 8'd128;

    always @(negedge ref_clk) begin
        trim_before = trim;
        #2;
        if (rst_n && trim === 8'd128 && trim_before !== 8'd128 && !cal_done)
            restarts++;
        if (show_reads && rst_n)
            $display("  falling edge %5.2f periods after release: dec %b, trim %3d -> %3d",
                     ($realtime - 2 - release_time) / PERIOD, dec, trim_before, trim);
    end

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------

    task automatic start(input real line_crossing, input real tau, input int mode, input real phase_ns);
        rst_n      = 1'b0;
        en         = 1'b0;
        crossing   = line_crossing;
        settle_tau = tau;
        dec_mode   = mode;
        stretch_at = -1;
        done_time  = -1.0;
        restarts   = 0;
        repeat (3) @(posedge ref_clk);
        #(phase_ns);
        rst_n        = 1'b1;
        release_time = $realtime;
        release_count++;
    endtask

    function automatic int ideal_code(input real line_crossing);
        return $floor(line_crossing);
    endfunction

    task automatic expect_done(input string name, input real line_crossing, input int periods);
        int code, error;
        while (done_time < 0.0 && $realtime - release_time < periods * PERIOD)
            @(negedge ref_clk);
        if (done_time < 0.0) begin
            fail($sformatf("%s: no cal_done within %0d periods", name, periods));
            return;
        end
        code  = trim;
        error = code - ideal_code(line_crossing);
        $display("%-28s code %3d ideal %3d cal_periods %5.2f restarts %0d",
                 name, code, ideal_code(line_crossing), (done_time - release_time) / PERIOD, restarts);
        if (error > 1 || error < -1)
            fail($sformatf("%s: code %0d is %0d LSB from the ideal", name, code, error));
    endtask

    task automatic expect_searching(input string name, input int periods);
        repeat (periods) @(negedge ref_clk);
        $display("%-28s cal_done %b restarts %0d", name, cal_done, restarts);
        if (cal_done !== 1'b0 || done_time >= 0.0)
            fail($sformatf("%s: cal_done rose", name));
        if (restarts < 2)
            fail($sformatf("%s: the search stopped (%0d restarts)", name, restarts));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real boundary;

    initial begin
        $timeformat(-9, 1, "", 10);

        // nominal, with every decision instant shown
        show_reads = 1;
        start(128.5, 20.0, MODEL, 10.0);
        expect_done("nominal 128", 128.5, 32);
        show_reads = 0;
        if ((done_time - release_time) / PERIOD > 32.0)
            fail("nominal 128 took more than 32 periods");

        // both ends of the trim range, and several release phases
        start(16.3, 20.0, MODEL, 0.0);
        expect_done("nominal 16", 16.3, 32);
        start(238.7, 20.0, MODEL, 124.0);
        expect_done("nominal 238", 238.7, 32);
        start(200.02, 20.0, MODEL, 126.0);
        expect_done("nominal 200", 200.02, 32);
        start(63.98, 20.0, MODEL, 249.0);
        expect_done("nominal 63", 63.98, 32);

        // fire enable after the search, and trim held under a noisy dec
        en = 1'b1;
        repeat (3) @(negedge ref_clk);
        #1;
        if (fire_en !== 1'b1) fail("fire_en did not follow en");
        en = 1'b0;
        repeat (3) @(negedge ref_clk);
        #1;
        if (fire_en !== 1'b0) fail("fire_en did not fall with en");
        dec_mode = ALTERNATING;
        repeat (40) @(negedge ref_clk);
        if (trim !== done_code) fail("trim moved under a toggling dec");

        // en high from the start never fires before cal_done
        start(128.5, 20.0, MODEL, 60.0);
        en = 1'b1;
        expect_done("en high from reset", 128.5, 32);

        // reset in the middle of a search
        start(90.4, 20.0, MODEL, 30.0);
        repeat (12) @(negedge ref_clk);
        #40 rst_n = 1'b0;
        #2;
        if (trim !== 8'd128 || cal_done !== 1'b0 || fire_en !== 1'b0)
            fail("reset did not clear trim, cal_done and fire_en at once");
        #100 rst_n = 1'b1;
        release_time = $realtime;
        expect_done("reset mid search", 90.4, 32);

        // a 64 LSB rise leaves a residue on its third launch that makes a
        // code 0.05 ns too fast read slow; the end check still passes within
        // one LSB
        boundary = (PERIOD - 0.05) * (BASE_LSB + 192.0) / PERIOD - BASE_LSB;
        start(boundary, 150.0, MODEL, 10.0);
        expect_done("boundary after bit 6", boundary, 32);
        if (trim !== 8'd192)
            fail($sformatf("boundary case: code %0d, bit 6 did not flip as the case intends", trim));

        // The bit 3 trial at 168 is read on the first launch after the step
        // down from 176 and reads fast, so the search ends two codes low, and
        // c + 2 = 169, read after a step up from 166, still reads slow. The end
        // check moves the code up instead of repeating the same search.
        start(168.8, 150.0, MODEL, 10.0);
        expect_done("bit 3 read fast, c + 2 slow", 168.8, 32);

        // The mirror case: the bit 3 trial at 152, read after the step up from
        // 144, reads slow, and c - 1 = 151 reads fast after the step down from
        // 153, so the end check moves the code down.
        start(150.7, 150.0, MODEL, 10.0);
        expect_done("bit 3 read slow, c - 1 fast", 150.7, 32);

        // The first fast code is 103 and the bias settles slowly, so the bit 1
        // trial at 102 reads fast and is dropped. The end check passes on 100,
        // and the reread of 101 must move the result to the last slow code.
        boundary = (PERIOD + 0.02) * (BASE_LSB + 102.0) / PERIOD - BASE_LSB;
        start(boundary, 45.0, MODEL, 10.0);
        expect_done("reread after the end check", boundary, 32);
        if (trim !== 8'(ideal_code(boundary)))
            fail($sformatf("reread case: code %0d, not the last slow code %0d", trim, ideal_code(boundary)));

        // a line that lags by more than 1.5 periods at the reset code reads fast
        // on dec alone; late must keep the search from a false lock
        start(330.0, 20.0, MODEL, 10.0);
        expect_searching("line 1.56 periods at code 128", 300);
        start(244.6, 20.0, MODEL, 10.0);
        expect_done("line 1.32 periods at code 128", 244.6, 32);

        // dec stuck or toggling
        start(128.5, 20.0, FORCED_LOW, 10.0);
        expect_searching("dec forced low", 300);
        start(128.5, 20.0, FORCED_HIGH, 10.0);
        expect_searching("dec forced high", 300);
        start(128.5, 20.0, ALTERNATING, 10.0);
        expect_searching("dec alternating", 300);

        // line beyond the trim range at both ends
        start(-3.0, 20.0, MODEL, 10.0);
        expect_searching("line too fast at code 0", 300);
        start(258.0, 20.0, MODEL, 10.0);
        expect_searching("line too slow at code 255", 300);

        // one period stretched during each launch of the search
        for (int k = 1; k <= 26; k++) begin
            start(140.6, 20.0, MODEL, 10.0);
            stretch_at = period_count + k;
            expect_done($sformatf("ref stretched in period %0d", k), 140.6, 100);
        end

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "cal_ctrl bench failed");
        $finish;
    end

    initial begin
        #(PERIOD * 20000.0);
        $display("failures = %0d", failures + 1);
        $fatal(1, "bench timed out");
    end

endmodule
