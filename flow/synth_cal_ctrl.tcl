# ============================================================================
# synth_cal_ctrl.tcl  cal_ctrl to sg13g2 standard cells
# ============================================================================

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     [expr {[info exists ::env(OUT)] ? $::env(OUT) : "$root/build/cal_ctrl"}]
file mkdir $out

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $root/rtl/cal_ctrl.sv --top cal_ctrl
hierarchy -check -top cal_ctrl

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

synth -top cal_ctrl -flatten

# The kit has rising-edge flip-flops with a low-active reset only, so the
# falling-edge and preset registers get inverters around them.
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/cal_ctrl_cells.txt stat -liberty $liberty

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

write_verilog -noattr -noexpr $out/cal_ctrl_syn.v

# Stubs taken from the kit's subcircuit lines give write_spice their port
# order, which differs from the Liberty pin order.
design -reset
set stubs [open $out/sg13g2_stubs.v w]
set spice [open $cells/spice/sg13g2_stdcell.spice r]
foreach line [split [read $spice] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\w+)\s+(.*)$} $line -> name ports]} {
        set pins [lrange $ports 0 end-2]
        puts $stubs "module $name ([join $pins {, }]);"
        foreach pin $pins { puts $stubs "  inout $pin;" }
        puts $stubs "endmodule"
    }
}
close $spice
close $stubs
read_verilog -lib $out/sg13g2_stubs.v
read_verilog $out/cal_ctrl_syn.v
splitnets -ports cal_ctrl
write_spice -big_endian -nc_prefix nc_ $out/cal_ctrl_raw.spice

# Supply pins on every cell and on the subcircuit
set raw  [open $out/cal_ctrl_raw.spice r]
set file [open $out/cal_ctrl_syn.spice w]
foreach line [split [read $raw] "\n"] {
    if {[regexp -nocase {^\.subckt } $line]} {
        set line "$line VDD VSS"
    } elseif {[regexp {^(X\S+ .*) (sg13g2_\w+)$} $line -> head name]} {
        set line "$head VDD VSS $name"
    }
    puts $file $line
}
close $raw
close $file
