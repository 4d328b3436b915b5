// ============================================================================
// model_bias_tb.sv  calibration over ibias, channel model
// ============================================================================

`timescale 1ns / 1ps

module model_bias_tb;

    parameter PARAMETER_FILE = "model/corners/tt.params";

    localparam real PERIOD = 250.0;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    real        ibias_ua = 10.0;
    logic       cal_done;
    real        outp, outn, vddh_charge_nc;

    alpen_beam_model #(.PARAMETER_FILE(PARAMETER_FILE), .STEP_NS(2.0)) u_model (
        .vdd            (1.2),
        .vddh           (3.3),
        .vss            (0.0),
        .ref_clk        (ref_clk),
        .ibias_ua       (ibias_ua),
        .rst_n          (rst_n),
        .en             (1'b0),
        .phase          (3'd0),
        .skip           (3'd0),
        .cal_done       (cal_done),
        .outp           (outp),
        .outn           (outn),
        .vddh_charge_nc (vddh_charge_nc)
    );

    always #(PERIOD / 2.0) ref_clk = ~ref_clk;

    function automatic real line_delay(input int code, input real bias);
        real current;
        current = bias * (u_model.base_units + code) / u_model.reference_units;
        return u_model.rise_offset_ns[8] - u_model.rise_offset_ns[0]
             + (u_model.rise_charge_fc[8] - u_model.rise_charge_fc[0]) / current;
    endfunction

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    real done_at = -1.0;

    always @(posedge cal_done) done_at = $realtime;

    real release_time;
    int  false_locks = 0;

    initial begin
        rst_n = 1'b0;
        $display("%8s %8s %8s %12s %12s %12s", "ibias_ua", "code", "periods", "line_ns", "code0_ns", "code255_ns");
        for (int step = 0; step <= 16; step++) begin
            ibias_ua = 8.0 + 0.25 * step;
            rst_n = 1'b0;
            repeat (4) @(posedge ref_clk);
            #10 rst_n = 1'b1;
            release_time = $realtime;
                // $realtime alone wakes no wait, so the limit is counted in periods
            for (int period = 0; period < 100 && cal_done !== 1'b1; period++)
                @(posedge ref_clk);
            #1;
            if (cal_done === 1'b1) begin
                $display("%8.2f %8d %8.2f %12.3f %12.3f %12.3f", ibias_ua, u_model.trim,
                         (done_at - release_time) / PERIOD, line_delay(u_model.trim, ibias_ua),
                         line_delay(0, ibias_ua), line_delay(255, ibias_ua));
                if (line_delay(u_model.trim, ibias_ua) > 1.5 * PERIOD) false_locks++;
            end else begin
                $display("%8.2f %8s %8s %12s %12.3f %12.3f", ibias_ua, "none", "-", "-",
                         line_delay(0, ibias_ua), line_delay(255, ibias_ua));
            end
        end
        $display("false_locks = %0d", false_locks);
        $finish;
    end

endmodule
