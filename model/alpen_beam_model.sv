// ============================================================================
// alpen_beam_model.sv  timed real-number model of the channel
// ============================================================================

`timescale 1ns / 1ps

module alpen_beam_model #(
    parameter        PARAMETER_FILE = "model/corners/tt.params",
    parameter real   STEP_NS        = 0.25
) (
    input  real        vdd,
    input  real        vddh,
    input  real        vss,
    input  logic       ref_clk,
    input  real        ibias_ua,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] phase,
    input  logic [2:0] skip,
    output logic       cal_done,
    output real        outp,
    output real        outn,
    output real        vddh_charge_nc
);

    // ------------------------------------------------------------------------
    // Corner parameters
    // ------------------------------------------------------------------------

    localparam int TAPS = 9;

    real base_units, reference_units, bias_tau_ns, bias_tail_tau_ns, bias_tail_share;
    real rise_charge_fc [TAPS], rise_offset_ns [TAPS];
    real fall_charge_fc [TAPS], fall_offset_ns [TAPS];
    real detector_flip_ns, late_flip_ns, decide_ns;
    real mux_rise_ns, mux_fall_ns;
    real a_rise_off_ns, a_rise_on_ns, a_fall_off_ns, a_fall_on_ns;
    real b_rise_off_ns, b_rise_on_ns, b_fall_off_ns, b_fall_on_ns;
    real ron_p_ohm, ron_n_ohm, node_cap_pf, driver_charge_nc;
    real clamped_pf, motional_ohm, motional_uh, motional_pf, diode_v;
    logic [14:0] decode [8];

    int parameters_read = 0;

    task automatic set_parameter(input string name, input string value);
        real number;
        int  index;
        bit  matched;
        parameters_read++;
        matched = 1'b0;
        if ($sscanf(value, "%f", number) != 1)
            $fatal(1, "alpen_beam_model: %s = %s is not a number", name, value);
        for (index = 0; index < TAPS; index++) begin
            if (name == $sformatf("rise_charge_fc_%0d", index)) begin rise_charge_fc[index] = number; matched = 1'b1; end
            if (name == $sformatf("rise_offset_ns_%0d", index)) begin rise_offset_ns[index] = number; matched = 1'b1; end
            if (name == $sformatf("fall_charge_fc_%0d", index)) begin fall_charge_fc[index] = number; matched = 1'b1; end
            if (name == $sformatf("fall_offset_ns_%0d", index)) begin fall_offset_ns[index] = number; matched = 1'b1; end
        end
        for (index = 0; index < 8; index++)
            if (name == $sformatf("decode_level_%0d", index)) begin
                if (value.len() != 15 || $sscanf(value, "%b", decode[index]) != 1)
                    $fatal(1, "alpen_beam_model: %s = %s is not 15 bits", name, value);
                matched = 1'b1;
            end
        if      (name == "base_units")        base_units       = number;
        else if (name == "reference_units")   reference_units  = number;
        else if (name == "bias_tau_ns")       bias_tau_ns      = number;
        else if (name == "bias_tail_tau_ns")  bias_tail_tau_ns = number;
        else if (name == "bias_tail_share")   bias_tail_share  = number;
        else if (name == "detector_flip_ns")  detector_flip_ns = number;
        else if (name == "late_flip_ns")      late_flip_ns     = number;
        else if (name == "decide_ns")         decide_ns        = number;
        else if (name == "mux_rise_ns")       mux_rise_ns      = number;
        else if (name == "mux_fall_ns")       mux_fall_ns      = number;
        else if (name == "a_rise_off_ns")     a_rise_off_ns    = number;
        else if (name == "a_rise_on_ns")      a_rise_on_ns     = number;
        else if (name == "a_fall_off_ns")     a_fall_off_ns    = number;
        else if (name == "a_fall_on_ns")      a_fall_on_ns     = number;
        else if (name == "b_rise_off_ns")     b_rise_off_ns    = number;
        else if (name == "b_rise_on_ns")      b_rise_on_ns     = number;
        else if (name == "b_fall_off_ns")     b_fall_off_ns    = number;
        else if (name == "b_fall_on_ns")      b_fall_on_ns     = number;
        else if (name == "ron_p_ohm")         ron_p_ohm        = number;
        else if (name == "ron_n_ohm")         ron_n_ohm        = number;
        else if (name == "node_cap_pf")       node_cap_pf      = number;
        else if (name == "driver_charge_nc")  driver_charge_nc = number;
        else if (name == "clamped_pf")        clamped_pf       = number;
        else if (name == "motional_ohm")      motional_ohm     = number;
        else if (name == "motional_uh")       motional_uh      = number;
        else if (name == "motional_pf")       motional_pf      = number;
        else if (name == "diode_v")           diode_v          = number;
        else if (!matched)
            $fatal(1, "alpen_beam_model: unknown parameter %s", name);
    endtask

    // A file that misses a name leaves its value at zero, which the count
    // below refuses rather than simulating a line with no delay.
    localparam int PARAMETER_COUNT = 4 * TAPS + 8 + 27;

    initial begin : read_parameters
        int    file;
        string line, name, value;
        file = $fopen(PARAMETER_FILE, "r");
        if (file == 0) $fatal(1, "alpen_beam_model: cannot open %s", PARAMETER_FILE);
        while ($fgets(line, file) != 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %s", name, value) != 2)
                $fatal(1, "alpen_beam_model: unreadable line in %s: %s", PARAMETER_FILE, line);
            set_parameter(name, value);
        end
        $fclose(file);
        if (parameters_read != PARAMETER_COUNT)
            $fatal(1, "alpen_beam_model: %s holds %0d parameters, not %0d",
                   PARAMETER_FILE, parameters_read, PARAMETER_COUNT);
    end

    // ------------------------------------------------------------------------
    // Trim DAC
    // ------------------------------------------------------------------------

    // The trim current is the base plus code times one LSB, both mirrored
    // from ibias. After a code step it settles in two parts: most of the
    // step with the bias lines' time constant, and a share with the slower
    // tail of the DAC's gate node.
    logic [7:0] trim;
    real code_goal = 128.0, code_time = 0.0;
    real lines_left = 0.0, tail_left = 0.0;

    function automatic real lines_residue();
        return lines_left * $exp(-($realtime - code_time) / bias_tau_ns);
    endfunction

    function automatic real tail_residue();
        return tail_left * $exp(-($realtime - code_time) / bias_tail_tau_ns);
    endfunction

    function automatic real settled_code();
        return code_goal + lines_residue() + tail_residue();
    endfunction

    function automatic real trim_current_ua();
        return ibias_ua * (base_units + settled_code()) / reference_units;
    endfunction

    always @(trim) begin : step_code
        real goal, lines_now, tail_now;
        goal       = (^trim === 1'bx) ? 128.0 : real'(trim);
        lines_now  = lines_residue();
        tail_now   = tail_residue();
        lines_left = lines_now + (1.0 - bias_tail_share) * (code_goal - goal);
        tail_left  = tail_now + bias_tail_share * (code_goal - goal);
        code_time  = $realtime;
        code_goal  = goal;
    end

    // ------------------------------------------------------------------------
    // Delay line
    // ------------------------------------------------------------------------

    // Each stage delays by its ramp charge over the trim current, plus its
    // own fixed part. Tap 0 is the lead stage, timed from ref.
    logic [TAPS-1:0] tap = '0;
    real tap_rise_time [TAPS];

    function automatic real stage_delay(input int index, input logic rising);
        real charge, offset;
        if (rising) begin
            charge = rise_charge_fc[index] - ((index == 0) ? 0.0 : rise_charge_fc[index-1]);
            offset = rise_offset_ns[index] - ((index == 0) ? 0.0 : rise_offset_ns[index-1]);
        end else begin
            charge = fall_charge_fc[index] - ((index == 0) ? 0.0 : fall_charge_fc[index-1]);
            offset = fall_offset_ns[index] - ((index == 0) ? 0.0 : fall_offset_ns[index-1]);
        end
        return offset + charge / trim_current_ua();
    endfunction

    always @(posedge ref_clk) tap[0] <= #(stage_delay(0, 1'b1)) 1'b1;
    always @(negedge ref_clk) tap[0] <= #(stage_delay(0, 1'b0)) 1'b0;

    for (genvar k = 1; k < TAPS; k++) begin : g_stage
        always @(posedge tap[k-1]) tap[k] <= #(stage_delay(k, 1'b1)) 1'b1;
        always @(negedge tap[k-1]) tap[k] <= #(stage_delay(k, 1'b0)) 1'b0;
    end

    for (genvar k = 0; k < TAPS; k++) begin : g_tap_time
        always @(posedge tap[k]) tap_rise_time[k] = $realtime;
    end

    // ------------------------------------------------------------------------
    // Phase detector
    // ------------------------------------------------------------------------

    // Each sampler takes its tap's level at the tap 0 edge moved by its own
    // flip point, read back from the tap's last edges.
    real last_rise [TAPS], last_fall [TAPS];

    for (genvar k = 0; k < TAPS; k++) begin : g_edges
        initial begin
            last_rise[k] = -1.0e9;
            last_fall[k] = -2.0e9;
        end
        always @(posedge tap[k]) last_rise[k] = $realtime;
        always @(negedge tap[k]) last_fall[k] = $realtime;
    end

    // Edges are half a period apart, so at most one lies after the instant.
    function automatic logic level_at(input int index, input real time_ns);
        if (last_rise[index] > time_ns) return 1'b0;
        if (last_fall[index] > time_ns) return 1'b1;
        return last_rise[index] > last_fall[index];
    endfunction

    logic dec = 1'b0, late = 1'b0;

    always @(posedge tap[0]) begin : sample
        real edge_time, wait_ns;
        logic fast, lagging;
        edge_time = $realtime;
        wait_ns   = (detector_flip_ns > late_flip_ns) ? detector_flip_ns : late_flip_ns;
        #((wait_ns > 0.0) ? wait_ns : 0.0);
        fast    = level_at(8, edge_time + detector_flip_ns);
        lagging = level_at(3, edge_time + late_flip_ns);
        dec  <= #(decide_ns) fast;
        late <= #(decide_ns) lagging;
    end

    // ------------------------------------------------------------------------
    // Calibration logic
    // ------------------------------------------------------------------------

    logic fire_en;

    cal_ctrl u_cal_ctrl (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .en       (en),
        .dec      (dec),
        .late     (late),
        .trim     (trim),
        .cal_done (cal_done),
        .fire_en  (fire_en)
    );

    // ------------------------------------------------------------------------
    // Carrier latch
    // ------------------------------------------------------------------------

    logic carrier = 1'b0;

    for (genvar k = 0; k < 8; k++) begin : g_mux
        always @(posedge tap[k]) begin
            if (k == phase)           carrier <= #(mux_rise_ns) 1'b1;
            if (k == ((phase + 4) % 8)) carrier <= #(mux_fall_ns) 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Skip generator
    // ------------------------------------------------------------------------

    logic reset_meta, reset_c_n, fire_meta, fire_c;
    logic [3:0] lfsr;
    logic gate_a, gate_b, fire;
    logic drive_a, drive_b;
    int   state_index;

    always @(posedge carrier or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_c_n  <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_c_n  <= reset_meta;
        end
    end

    // x^4 + x^3 + 1 from seed 0001, held at the seed while fire_c is low;
    // 0000 feeds a 1 back so that an upset state cannot stay there.
    always @(posedge carrier or negedge reset_c_n) begin
        if (!reset_c_n) begin
            fire_meta <= 1'b0;
            fire_c    <= 1'b0;
            lfsr      <= 4'b0001;
        end else begin
            fire_meta <= fire_en;
            fire_c    <= fire_meta;
            lfsr      <= fire_c ? {lfsr[2:0], (lfsr[3] ^ lfsr[2]) | (lfsr == 4'b0000)} : 4'b0001;
        end
    end

    // The decode of each level comes from the transistor skip_gen, one bit
    // for each LFSR state in sequence order from the seed.
    function automatic int sequence_index(input logic [3:0] state);
        logic [3:0] walk;
        walk = 4'b0001;
        for (int index = 0; index < 15; index++) begin
            if (walk == state) return index;
            walk = {walk[2:0], walk[3] ^ walk[2]};
        end
        return -1;
    endfunction

    always @(lfsr or fire_c or skip) begin
        state_index = sequence_index(lfsr);
        fire = fire_c && state_index >= 0 && decode[skip][14 - state_index];
    end

    always @(negedge carrier or negedge reset_c_n)
        if (!reset_c_n) gate_a <= 1'b0;
        else            gate_a <= fire;

    always @(posedge carrier or negedge reset_c_n)
        if (!reset_c_n) gate_b <= 1'b0;
        else            gate_b <= gate_a;

    assign drive_a = carrier & gate_a;
    assign drive_b = ~carrier & gate_b;

    // ------------------------------------------------------------------------
    // Gate driver
    // ------------------------------------------------------------------------

    // Each edge turns the conducting device off first and the other on after
    // the dead time, with delays measured from the carrier edge.
    logic p_on_a = 1'b0, n_on_a = 1'b1, p_on_b = 1'b0, n_on_b = 1'b1;
    real  driver_charge = 0.0;

    logic last_a = 1'bx, last_b = 1'bx;

    // An unknown drive, before the reset has reached the gate registers,
    // moves no device.
    always @(drive_a) begin
        if (drive_a === 1'b1) begin
            n_on_a <= #(a_rise_off_ns) 1'b0;
            p_on_a <= #(a_rise_on_ns)  1'b1;
        end else if (drive_a === 1'b0) begin
            p_on_a <= #(a_fall_off_ns) 1'b0;
            n_on_a <= #(a_fall_on_ns)  1'b1;
        end
        if (last_a !== 1'bx && drive_a !== 1'bx) driver_charge = driver_charge + driver_charge_nc / 4.0;
        last_a = drive_a;
    end

    always @(drive_b) begin
        if (drive_b === 1'b1) begin
            n_on_b <= #(b_rise_off_ns) 1'b0;
            p_on_b <= #(b_rise_on_ns)  1'b1;
        end else if (drive_b === 1'b0) begin
            p_on_b <= #(b_fall_off_ns) 1'b0;
            n_on_b <= #(b_fall_on_ns)  1'b1;
        end
        if (last_b !== 1'bx && drive_b !== 1'bx) driver_charge = driver_charge + driver_charge_nc / 4.0;
        last_b = drive_b;
    end

    int overlaps = 0;

    always @(p_on_a or n_on_a or p_on_b or n_on_b)
        if ((p_on_a && n_on_a) || (p_on_b && n_on_b)) overlaps++;

    // ------------------------------------------------------------------------
    // Bridge and transducer
    // ------------------------------------------------------------------------

    // Backward Euler over the two output nodes, the clamped capacitance
    // between them and the motional branch from outp to outn. A leg in its
    // dead time leaves its node to its own capacitance, clamped by the
    // switches' body diodes one diode drop beyond the rails.
    real motional_current = 0.0, motional_voltage = 0.0;
    real bridge_charge = 0.0;

    initial begin
        outp           = 0.0;
        outn           = 0.0;
        vddh_charge_nc = 0.0;
    end

    task automatic bridge_step();
        real step, clamped, node, beta, alpha, gp, gn, ep, en_volt;
        real a11, a12, a22, b1, b2, det, vp, vn, diff_old, diode_p, diode_n;
        logic fixed_p;
        fixed_p = 1'b0;
        step    = STEP_NS * 1.0e-9;
        clamped = clamped_pf * 1.0e-12 / step;
        node    = node_cap_pf * 1.0e-12 / step;
        beta    = 1.0 / (motional_uh * 1.0e-6 / step + motional_ohm + step / (motional_pf * 1.0e-12));
        alpha   = beta * (motional_uh * 1.0e-6 * motional_current / step - motional_voltage);

        gp = p_on_a ? 1.0 / ron_p_ohm : (n_on_a ? 1.0 / ron_n_ohm : 0.0);
        gn = p_on_b ? 1.0 / ron_p_ohm : (n_on_b ? 1.0 / ron_n_ohm : 0.0);
        ep = p_on_a ? vddh : vss;
        en_volt = p_on_b ? vddh : vss;
        diff_old = outp - outn;

        a11 = node + clamped + beta + gp;
        a22 = node + clamped + beta + gn;
        a12 = -(clamped + beta);
        b1  = node * outp + clamped * diff_old - alpha + gp * ep;
        b2  = node * outn - clamped * diff_old + alpha + gn * en_volt;
        det = a11 * a22 - a12 * a12;
        vp  = (b1 * a22 - a12 * b2) / det;
        vn  = (a11 * b2 - a12 * b1) / det;

        // body diodes, with the current that each returns to vddh
        diode_p = 0.0;
        diode_n = 0.0;
        if (vp > vddh + diode_v || vp < vss - diode_v) begin
            vp = (vp > vddh) ? vddh + diode_v : vss - diode_v;
            vn = (b2 - a12 * vp) / a22;
            fixed_p = 1'b1;
        end
        if (vn > vddh + diode_v || vn < vss - diode_v) begin
            vn = (vn > vddh) ? vddh + diode_v : vss - diode_v;
            if (!fixed_p) vp = (b1 - a12 * vn) / a11;
        end
        if (vp > vddh) diode_p = b1 - a11 * vp - a12 * vn;
        if (vn > vddh) diode_n = b2 - a12 * vp - a22 * vn;

        motional_current = alpha + beta * (vp - vn);
        motional_voltage = motional_voltage + step * motional_current / (motional_pf * 1.0e-12);
        bridge_charge = bridge_charge + 1.0e9 * step * ((p_on_a ? gp * (vddh - vp) : 0.0)
                      + (p_on_b ? gn * (vddh - vn) : 0.0) - diode_p - diode_n);
        outp           = vp;
        outn           = vn;
        vddh_charge_nc = bridge_charge + driver_charge;
    endtask

    initial begin
        #(STEP_NS);
        forever begin
            bridge_step();
            #(STEP_NS);
        end
    end

endmodule
