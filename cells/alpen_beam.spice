* ============================================================================
* alpen_beam.spice  transmit channel, delay line to full bridge
* ============================================================================

.include cal_ctrl.spice

.subckt alpen_beam vdd vddh vss ref ibias rst_n en phase0 phase1 phase2
+ skip0 skip1 skip2 cal_done outp outn

* delay line and trim
xdtc      ref ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+         tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss dtc_core
xdetector tap0 tap3 tap8 dec late vdd vss phase_detector
xcal      ref rst_n en dec late trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+         cal_done fire_en vdd vss cal_ctrl

* fire path
xmux      tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 phase0 phase1 phase2 carrier
+         vdd vss tap_mux
xskip     carrier fire_en rst_n skip0 skip1 skip2 drive_a drive_b vdd vss skip_gen
xdriver   drive_a drive_b pa na pb nb vdd vddh vss gate_driver
xbridge   pa na pb nb outp outn vddh vss hbridge

* wire loads between blocks
xw_dec     dec      vss cparasitic c=5f
xw_late    late     vss cparasitic c=5f
xw_carrier carrier  vss cparasitic c=10f
xw_fire    fire_en  vss cparasitic c=10f
xw_drive_a drive_a  vss cparasitic c=10f
xw_drive_b drive_b  vss cparasitic c=10f
xw_trim0   trim0    vss cparasitic c=5f
xw_trim1   trim1    vss cparasitic c=5f
xw_trim2   trim2    vss cparasitic c=5f
xw_trim3   trim3    vss cparasitic c=5f
xw_trim4   trim4    vss cparasitic c=5f
xw_trim5   trim5    vss cparasitic c=5f
xw_trim6   trim6    vss cparasitic c=5f
xw_trim7   trim7    vss cparasitic c=5f
xw_outp    outp     vss cparasitic c=50f
xw_outn    outn     vss cparasitic c=50f

.ends alpen_beam
