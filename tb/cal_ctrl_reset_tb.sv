// ============================================================================
// cal_ctrl_reset_tb.sv  unknown outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD = 250.0;

    logic       ref_clk = 1'b0;
    logic       rst_n;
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

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // dec from a 7-bit sequence, so that the search takes varied paths
    logic [6:0] sequence_state = 7'h5a;

    always @(posedge ref_clk) begin
        sequence_state <= {sequence_state[5:0], sequence_state[6] ^ sequence_state[5]};
        dec            <= #20 sequence_state[0];
        late           <= #20 sequence_state[3] & sequence_state[1];
    end

    int unknown_outputs = 0;
    int samples         = 0;

    task automatic sample(input string where);
        logic [9:0] outputs;
        outputs = {trim, cal_done, fire_en};
        samples++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output %s at %0t ns: trim %b cal_done %b fire_en %b",
                     where, $realtime, trim, cal_done, fire_en);
        end
    endtask

    initial begin
        // reset from power-up, with the clock running
        #1 rst_n = 1'b0;
        #2 sample("in reset");
        repeat (4) begin
            @(negedge ref_clk) #1 sample("in reset");
        end

        // release between edges, then every falling edge
        #40 rst_n = 1'b1;
        en = 1'b1;
        repeat (120) begin
            @(negedge ref_clk) #1 sample("after release");
            @(posedge ref_clk) #1 sample("after release");
        end

        // a second reset during the search
        rst_n = 1'b0;
        #2 sample("in second reset");
        #300 rst_n = 1'b1;
        repeat (60) begin
            @(negedge ref_clk) #1 sample("after second release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
