* ============================================================================
* cal_ctrl.spice  trim search logic in cosimulation, kit buffers
* ============================================================================

* The synthesised kit-cell netlist runs in Icarus through d_cosim. Kit
* buffers sit at every boundary, so only transistors drive the analog pins.

.subckt cal_ctrl ref rst_n en dec late trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ cal_done fire_en vdd vss

* input buffers
xin_ref   ref_buffered  ref    vdd vss sg13g2_buf_1
xin_rst   rst_buffered  rst_n  vdd vss sg13g2_buf_1
xin_en    en_buffered   en     vdd vss sg13g2_buf_1
xin_dec   dec_buffered  dec    vdd vss sg13g2_buf_1
xin_late  late_buffered late   vdd vss sg13g2_buf_1

* logic
.model logic_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model search    d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl/cal_ctrl.vvp"]

ain  [ref_buffered rst_buffered en_buffered dec_buffered late_buffered]
+    [ref_d rst_d en_d dec_d late_d] logic_in
alog [ref_d rst_d en_d dec_d late_d]
+    [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d fire_en_d]
+    search
aout [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d fire_en_d]
+    [trim7_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_done_a fire_en_a]
+    logic_out

* output buffers
xout_trim0  trim0     trim0_a     vdd vss sg13g2_buf_2
xout_trim1  trim1     trim1_a     vdd vss sg13g2_buf_2
xout_trim2  trim2     trim2_a     vdd vss sg13g2_buf_2
xout_trim3  trim3     trim3_a     vdd vss sg13g2_buf_2
xout_trim4  trim4     trim4_a     vdd vss sg13g2_buf_2
xout_trim5  trim5     trim5_a     vdd vss sg13g2_buf_2
xout_trim6  trim6     trim6_a     vdd vss sg13g2_buf_2
xout_trim7  trim7     trim7_a     vdd vss sg13g2_buf_2
xout_done   cal_done  cal_done_a  vdd vss sg13g2_buf_2
xout_fire   fire_en   fire_en_a   vdd vss sg13g2_buf_2

.ends cal_ctrl
