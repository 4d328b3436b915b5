// ============================================================================
// model_bench_tb.sv  model calibration, trimmed taps and fired fraction
// ============================================================================

`timescale 1ns / 1ps

module model_bench_tb;

    parameter PARAMETER_FILE = "model/corners/tt.params";
    parameter real   VDD            = 1.2;
    parameter real   VDDH           = 3.3;
    parameter real   IBIAS_UA       = 10.0;
    parameter int    PERIODS        = 240;

    localparam real PERIOD = 250.0;

    // ------------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------------

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       en      = 1'b0;
    logic [2:0] phase   = 3'd0;
    logic [2:0] skip    = 3'd0;
    logic       cal_done;
    real        outp, outn, vddh_charge_nc;

    alpen_beam_model #(.PARAMETER_FILE(PARAMETER_FILE)) u_model (
        .vdd            (VDD),
        .vddh           (VDDH),
        .vss            (0.0),
        .ref_clk        (ref_clk),
        .ibias_ua       (IBIAS_UA),
        .rst_n          (rst_n),
        .en             (en),
        .phase          (phase),
        .skip           (skip),
        .cal_done       (cal_done),
        .outp           (outp),
        .outn           (outn),
        .vddh_charge_nc (vddh_charge_nc)
    );

    always #(PERIOD / 2.0) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    // Trimmed taps
    // ------------------------------------------------------------------------

    real launch [9];

    // The edge travels down the line in order, so each tap is taken after
    // the one before it and all nine belong to one launch.
    task automatic capture_launch();
        @(posedge ref_clk);
        @(posedge u_model.tap[0]) launch[0] = $realtime;
        @(posedge u_model.tap[1]) launch[1] = $realtime;
        @(posedge u_model.tap[2]) launch[2] = $realtime;
        @(posedge u_model.tap[3]) launch[3] = $realtime;
        @(posedge u_model.tap[4]) launch[4] = $realtime;
        @(posedge u_model.tap[5]) launch[5] = $realtime;
        @(posedge u_model.tap[6]) launch[6] = $realtime;
        @(posedge u_model.tap[7]) launch[7] = $realtime;
        @(posedge u_model.tap[8]) launch[8] = $realtime;
    endtask

    // ------------------------------------------------------------------------
    // Fired periods
    // ------------------------------------------------------------------------

    int fired = 0;

    always @(posedge u_model.drive_a) fired++;

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    real done_at = -1.0;

    always @(posedge cal_done) done_at = $realtime;

    real release_time, charge_start, launch_time;
    int  fired_start;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #10 rst_n = 1'b1;
        release_time = $realtime;

        // $realtime alone wakes no wait, so the limit is counted in periods
        for (int period = 0; period < 64 && cal_done !== 1'b1; period++)
            @(posedge ref_clk);
        if (cal_done !== 1'b1) begin
            $display("cal_done = 0");
            $fatal(1, "model_bench_tb: no cal_done within 64 periods");
        end
        $display("cal_periods = %0.2f", (done_at - release_time) / PERIOD);
        #1 $display("lock_code = %0d", u_model.trim);

        repeat (4) @(posedge ref_clk);
        launch_time = $realtime;
        capture_launch();
        $display("tap0_from_ref_ns = %0.4f", launch[0] - launch_time - PERIOD);
        for (int k = 1; k <= 8; k++)
            $display("tap_rise_ns_%0d = %0.4f", k, launch[k] - launch[0]);

        // each level with en low for 6 periods around the change
        for (int level = 0; level < 8; level++) begin
            en = 1'b0;
            repeat (6) @(posedge ref_clk);
            skip = 3'(level);
            en   = 1'b1;
            repeat (8) @(posedge u_model.carrier);
            fired_start  = fired;
            charge_start = vddh_charge_nc;
            repeat (PERIODS) @(posedge u_model.carrier);
            $display("fired_periods_level_%0d = %0d", level, fired - fired_start);
            $display("charge_nc_level_%0d = %0.5f", level, (vddh_charge_nc - charge_start) / PERIODS);
        end

        $display("overlaps = %0d", u_model.overlaps);
        $display("periods = %0d", PERIODS);
        $finish;
    end

endmodule
