# =============================================================================
# cal_ctrl.sdc  timing constraints of cal_ctrl, 4 MHz ref_clk
# =============================================================================

current_design cal_ctrl

set period     250.0
set port_delay [expr {0.2 * $period}]

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name ref_clk -period $period [get_ports ref_clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs  [get_ports {rst_n en dec late}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 $outputs

# dec, late and en come from the analog blocks and the pins without a clock
# of their own. They are timed from the rising edge of ref_clk, after which
# the detector latches dec, so they reach the falling-edge registers within
# half a period. The trim, cal_done and fire_en outputs are held to the same
# rising edge.
set_input_delay  -max $port_delay -clock ref_clk $inputs
set_input_delay  -min 0.0         -clock ref_clk $inputs
set_output_delay -max $port_delay -clock ref_clk $outputs
set_output_delay -min 0.0         -clock ref_clk $outputs
