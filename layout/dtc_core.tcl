# =============================================================================
# dtc_core.tcl  Magic layout of the DTC core
# =============================================================================

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc rect {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

proc hline {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal $from up to metal $to, metals painted before each cut;
# the metals in between get pads of the minimum area
proc stack {x y from to {width 0.3} {height 0.3}} {
    set cuts {0 via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        set pad_width $width
        set pad_height $height
        if {$to - $from > 1} {
            set pad_width [expr {max($width, 0.38)}]
            set pad_height [expr {max($height, 0.38)}]
        }
        rect [list metal$level metal[expr {$level + 1}]] \
            [expr {$x - $pad_width / 2.0}] [expr {$y - $pad_height / 2.0}] \
            [expr {$x + $pad_width / 2.0}] [expr {$y + $pad_height / 2.0}]
        rect [list metal$level metal[expr {$level + 1}] [lindex $cuts $level]] \
            [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# gate bar pads are short, to keep the spacing to the drain strips
proc gate_stack {x y to} {
    stack $x $y 2 3 0.4 0.24
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$to > 3} { stack $x $y 3 $to }
}

proc substrate_tap {x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

proc well_tap {x1 y1 x2 y2} {
    rect {nwell} [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect {nsd} [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect {nsc} $x1 $y1 $x2 $y2
    rect {metal1} [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# A generated device is centred on (cx, cy). Its fingers are vertical, with
# source and drain strips on metal1 and metal2 and a gate bar above and below.
# The generator's w is the width of one finger.
proc device {name type w l nf cx cy} {
    global device_size device_info
    if {$type eq "cap_cmim"} {
        set params [list w $w l $l]
    } else {
        set params [list w $w l $l nf $nf m 1]
        if {$w < 1.0} { dict set params viasrc 0; dict set params viadrn 0 }
        if {$nf > 1} { dict set params conn_gates 1; dict set params viagate 0 }
    }
    set key "$type $params"
    if {![info exists device_size($key)]} {
        box values 0 0 0 0
        set probe [magic::gencell_create $type sg13g2 $params 0]
        select cell $probe
        set bounds [box values]
        delete
        set device_size($key) [list [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
                                    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    }
    lassign $device_size($key) width height
    set llx [expr {round(($cx - $width / 2.0) * 200.0) / 200.0}]
    set lly [expr {round(($cy - $height / 2.0) * 200.0) / 200.0}]
    box values $llx $lly $llx $lly
    set instance [magic::gencell_create $type sg13g2 $params 0]
    select cell $instance
    identify $name
    select clear
    set device_info($name) [list $cx $cy $w $l $nf]
}

# x of source or drain strip k, counted from the left
proc strip {name k} {
    global device_info
    lassign $device_info($name) cx cy w l nf
    set pitch [expr {$l + 0.38}]
    return [expr {$cx - $nf * $pitch / 2.0 + $k * $pitch}]
}

proc gate_top {name} {
    global device_info
    lassign $device_info($name) cx cy w
    return [expr {$cy + $w / 2.0 + 0.22}]
}

proc gate_bottom {name} {
    global device_info
    lassign $device_info($name) cx cy w
    return [expr {$cy - $w / 2.0 - 0.22}]
}

proc centre_x {name} {
    global device_info
    return [lindex $device_info($name) 0]
}

# metal2 stub from a gate bar out to x, ending in a via to metal3; it lies
# on the outer half of the bar, clear of the ends of the drain strips
proc gate_stub {name side x} {
    if {$side eq "top"} {
        set y [expr {[gate_top $name] + 0.1}]
    } else {
        set y [expr {[gate_bottom $name] - 0.1}]
    }
    hline metal2 $y [centre_x $name] $x 0.2
    stack $x $y 2 3
    return $y
}

# The unused gate bar of a short device is below the metal2 minimum area.
proc gate_patch {name side} {
    set x [centre_x $name]
    if {$side eq "top"} {
        set y [gate_top $name]
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    } else {
        set y [gate_bottom $name]
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.14}]
    }
}

# -----------------------------------------------------------------------------
# Delay stage
# -----------------------------------------------------------------------------

# Rows, bottom to top: substrate tap, starving nMOS, switch and buffer nMOS,
# signal tracks, switch and buffer pMOS, starving pMOS, well tap, ramp
# capacitors. Metal3 runs vertically and metal4 horizontally.
set stage(width)      39.0
set stage(tap)        0.65
set stage(nsource)    5.0
set stage(nbias)      2.78
set stage(nswitch)    11.0
set stage(track_in)   14.2
set stage(track_mid)  15.2
set stage(track_out)  16.2
set stage(pswitch)    21.0
set stage(psource)    29.0
set stage(pbias)      32.22
set stage(welltap)    34.15
set stage(plate)      35.75
set stage(ramp)       40.85

proc vss_drop {x y} {
    global stage
    stack $x $y 2 3
    vline metal3 $x $stage(tap) $y
    stack $x $stage(tap) 1 4
}

proc vdd_rise {x y} {
    global stage
    stack $x $y 2 3
    vline metal3 $x $y $stage(welltap)
    stack $x $stage(welltap) 1 4
}

# starved half centred on x; returns the x of its input and output lines
proc delay_half {prefix x} {
    global stage
    device ${prefix}ns sg13_lv_nmos 4 10  1 $x $stage(nsource)
    device ${prefix}nw sg13_lv_nmos 4 1   1 $x $stage(nswitch)
    device ${prefix}pw sg13_lv_pmos 4 1   1 $x $stage(pswitch)
    device ${prefix}ps sg13_lv_pmos 6 4   1 $x $stage(psource)
    device ${prefix}c  cap_cmim     6.7 6.7 1 $x $stage(ramp)

    # supplies and bias
    vss_drop [strip ${prefix}ns 0] $stage(nsource)
    vdd_rise [strip ${prefix}ps 0] $stage(psource)
    gate_stack $x $stage(nbias) 4
    gate_stack $x $stage(pbias) 4

    # nMOS source node
    set source [strip ${prefix}ns 1]
    set switch [strip ${prefix}nw 1]
    stack $source $stage(nsource) 2 3
    vline metal3 $source $stage(nsource) $stage(nswitch)
    stack $source $stage(nswitch) 3 4
    hline metal4 $stage(nswitch) $source $switch
    stack $switch $stage(nswitch) 2 4

    # pMOS source node
    set source [strip ${prefix}ps 1]
    set switch [strip ${prefix}pw 1]
    stack $source $stage(psource) 2 3
    vline metal3 $source $stage(psource) $stage(pswitch)
    stack $source $stage(pswitch) 3 4
    hline metal4 $stage(pswitch) $source $switch
    stack $switch $stage(pswitch) 2 4

    # output up to the ramp capacitor's top plate
    set output [strip ${prefix}nw 0]
    stack $output $stage(nswitch) 2 3
    stack $output $stage(pswitch) 2 3
    vline metal3 $output $stage(nswitch) $stage(plate)
    stack $output $stage(plate) 3 5
    rect {metal5 metal6} [expr {$output - 0.85}] [expr {$stage(plate) - 0.85}] \
        [expr {$output + 0.85}] [expr {$stage(plate) + 0.85}]
    rect {via5} [expr {$output - 0.31}] [expr {$stage(plate) - 0.31}] \
        [expr {$output + 0.31}] [expr {$stage(plate) + 0.31}]
    rect {metal6} [expr {$output - 0.85}] $stage(plate) [expr {$output + 0.85}] $stage(ramp)

    # input
    set input [expr {$x + 1.6}]
    set low  [gate_stub ${prefix}nw top $input]
    set high [gate_stub ${prefix}pw bottom $input]
    vline metal3 $input $low $high
    return [list $input $output]
}

# two-inverter tap buffer, first inverter centred on x; returns the x of its
# input line and of its output line
proc tap_buffer {prefix x} {
    global stage
    set second [expr {$x + 3.0}]
    device ${prefix}n1 sg13_lv_nmos 1 1.5  1 $x $stage(nswitch)
    device ${prefix}p1 sg13_lv_pmos 2 1.5  1 $x $stage(pswitch)
    device ${prefix}n2 sg13_lv_nmos 2 0.13 1 $second $stage(nswitch)
    device ${prefix}p2 sg13_lv_pmos 4 0.13 1 $second $stage(pswitch)

    # supplies
    vss_drop [strip ${prefix}n1 0] $stage(nswitch)
    vdd_rise [strip ${prefix}p1 0] $stage(pswitch)
    vss_drop [strip ${prefix}n2 0] [expr {$stage(nswitch) - 0.5}]
    vdd_rise [strip ${prefix}p2 0] [expr {$stage(pswitch) + 0.5}]

    # input
    set input [expr {$x - 1.6}]
    set low  [gate_stub ${prefix}n1 top $input]
    set high [gate_stub ${prefix}p1 bottom $input]
    vline metal3 $input $low $high

    # middle node
    set middle [expr {$x + 1.6}]
    foreach {name y} [list ${prefix}n1 $stage(nswitch) ${prefix}p1 $stage(pswitch)] {
        set drain [strip $name 1]
        stack $drain $y 2 3
        hline metal3 $y $drain $middle
    }
    vline metal3 $middle $stage(nswitch) $stage(pswitch)
    gate_stub ${prefix}n2 top $middle
    gate_stub ${prefix}p2 bottom $middle
    gate_patch ${prefix}n2 bottom
    gate_patch ${prefix}p2 top

    # output
    set output [strip ${prefix}n2 1]
    stack $output [expr {$stage(nswitch) + 0.5}] 2 3
    stack $output [expr {$stage(pswitch) - 0.5}] 2 3
    vline metal3 $output [expr {$stage(nswitch) + 0.5}] [expr {$stage(pswitch) - 0.5}]
    return [list $input $output]
}

proc draw_stage {} {
    global stage
    set width $stage(width)
    load dtc_stage

    lassign [delay_half first  6.0]  first_in first_out
    lassign [delay_half second 18.0] second_in second_out
    lassign [tap_buffer balance 26.0] balance_in balance_out
    lassign [tap_buffer buffer 33.0]  buffer_in buffer_out

    # tap output down below the row
    vline metal3 $buffer_out -1.0 [expr {$stage(nswitch) + 0.5}]

    # signal tracks
    hline metal4 $stage(track_in) 0 $first_in 0.3
    stack $first_in $stage(track_in) 3 4

    hline metal4 $stage(track_mid) $first_out $balance_in 0.3
    foreach x [list $first_out $second_in $balance_in] { stack $x $stage(track_mid) 3 4 }

    set jog [expr {$width - 0.6}]
    hline metal4 $stage(track_out) $second_out $jog 0.3
    foreach x [list $second_out $buffer_in $jog] { stack $x $stage(track_out) 3 4 }
    vline metal3 $jog $stage(track_in) $stage(track_out)
    stack $jog $stage(track_in) 3 4
    hline metal4 $stage(track_in) $jog $width 0.3

    # supply and bias lines, broken at the cell edges
    set left 0.5
    set right [expr {$width - 0.5}]
    hline metal4 $stage(tap)     $left $right 0.5
    hline metal4 $stage(nbias)   $left $right 0.4
    hline metal4 $stage(pbias)   $left $right 0.4
    hline metal4 $stage(welltap) $left $right 0.5

    # taps and well
    substrate_tap 0.3 [expr {$stage(tap) - 0.15}] [expr {$width - 0.3}] [expr {$stage(tap) + 0.15}]
    rect {nwell} 0 17.4 $width 34.7
    well_tap 0.3 [expr {$stage(welltap) - 0.15}] [expr {$width - 0.3}] [expr {$stage(welltap) + 0.15}]

    # capacitor bottom plates to vss
    rect {metal5} $left 44.75 $right 46.3
    set drop [expr {$width - 0.7}]
    vline metal5 $drop $stage(tap) 46.0 0.6
    stack $drop $stage(tap) 4 5
}

# -----------------------------------------------------------------------------
# Delay line
# -----------------------------------------------------------------------------

# Ten stages in a row: the lead stage, stages 1 to 8 and the dummy stage.
# The lead and dummy stages take the lead bias lines, fed from the left and
# over the top. The line bias crosses the lead stage over the top as well.
set line(stages)    10
set line(feed_n)    48.2
set line(feed_p)    48.9
set line(lead_n)    49.6
set line(lead_p)    50.3

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# metal4 feed at height y from x_from to a drop at x_drop, down on metal3
# to the bus at height bus
proc feed {y x_from x_drop bus} {
    hline metal4 $y $x_from $x_drop 0.4
    stack $x_drop $y 3 4
    vline metal3 $x_drop $y $bus 0.3
    stack $x_drop $bus 3 4
}

# returns the x of the right end of the row
proc draw_line {x_feed} {
    global stage line
    set pitch $stage(width)
    for {set k 0} {$k < $line(stages)} {incr k} {
        box values [expr {$k * $pitch}] 0 [expr {$k * $pitch}] 0
        getcell dtc_stage child 0 0 parent [expr {$k * $pitch}] 0
    }
    set last [expr {$line(stages) * $pitch}]

    # supply bridges between stages, bias bridges between stages 1 to 8
    for {set k 1} {$k < $line(stages)} {incr k} {
        set x [expr {$k * $pitch}]
        hline metal4 $stage(tap)     [expr {$x - 0.6}] [expr {$x + 0.6}] 0.5
        hline metal4 $stage(welltap) [expr {$x - 0.6}] [expr {$x + 0.6}] 0.5
        rect metal5 [expr {$x - 0.6}] 44.75 [expr {$x + 0.6}] 46.3
        if {$k >= 2 && $k <= $line(stages) - 2} {
            hline metal4 $stage(nbias) [expr {$x - 0.6}] [expr {$x + 0.6}] 0.4
            hline metal4 $stage(pbias) [expr {$x - 0.6}] [expr {$x + 0.6}] 0.4
        }
    }

    # line bias over the lead stage into stage 1
    feed $line(feed_n) $x_feed [expr {$pitch + 0.25}] $stage(nbias)
    feed $line(feed_p) $x_feed [expr {$pitch + 0.85}] $stage(pbias)

    # lead bias over the row into the dummy stage
    feed $line(lead_n) $x_feed [expr {$last + 0.8}] $stage(nbias)
    hline metal4 $stage(nbias) [expr {$last - 0.6}] [expr {$last + 0.8}] 0.4
    feed $line(lead_p) $x_feed [expr {$last + 1.4}] $stage(pbias)
    hline metal4 $stage(pbias) [expr {$last - 0.6}] [expr {$last + 1.4}] 0.4
    return $last
}

# port labels of the row; taps are labelled below the row
proc label_line {} {
    global stage line
    set pitch $stage(width)
    pin ref metal4 -0.5 [expr {$stage(track_in) - 0.15}] 0.3 [expr {$stage(track_in) + 0.15}]
    for {set k 0} {$k < $line(stages) - 1} {incr k} {
        set x [expr {$k * $pitch + 36.255}]
        pin tap$k metal3 [expr {$x - 0.1}] -1.1 [expr {$x + 0.1}] -0.8
    }
}

# -----------------------------------------------------------------------------
# Buses and wired devices
# -----------------------------------------------------------------------------

# A bus is a metal4 line at a fixed height. Every tap on it widens its
# extent, and draw_buses paints it once all taps are known.
proc bus_tap {net y x} {
    global buses
    set key [list $net $y]
    if {[info exists buses($key)]} {
        lassign $buses($key) low high
        set buses($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set buses($key) [list $x $x]
    }
    stack $x $y 3 4
}

proc bus_reach {net y x} {
    global buses
    set key [list $net $y]
    lassign $buses($key) low high
    set buses($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc draw_buses {} {
    global buses
    foreach key [array names buses] {
        lassign $key net y
        lassign $buses($key) low high
        hline metal4 $y [expr {$low - 0.3}] [expr {$high + 0.3}] 0.4
    }
}

proc riser {x y bus net} {
    vline metal3 $x $y $bus
    bus_tap $net $bus $x
}

# Wired MOS device. Each terminal is a list of net and bus height; source
# and drain combs run on metal3 to risers at the left and right, and the
# gate leaves from the bar that faces its bus.
proc mos {name type width length fingers x y source drain gate} {
    device $name $type $width $length $fingers $x $y
    lassign $source source_net source_bus
    lassign $drain drain_net drain_bus
    lassign $gate gate_net gate_bus
    set first [strip $name 0]
    set last [strip $name $fingers]

    if {$width < 1.0} {
        # narrow strips: patches reach out of the device, sideways
        set source_x [expr {$first - 0.5}]
        set drain_x [expr {$last + 0.5}]
        rect {metal1 metal2} [expr {$first - 0.8}] [expr {$y - 0.12}] [expr {$first - 0.13}] [expr {$y + 0.12}]
        rect {metal1 metal2} [expr {$last + 0.13}] [expr {$y - 0.12}] [expr {$last + 0.8}] [expr {$y + 0.12}]
        foreach x_via [list $source_x $drain_x] {
            stack $x_via $y 1 2 0.3 0.24
            stack $x_via $y 2 3 0.3 0.24
        }
        set source_y $y
        set drain_y $y
    } elseif {$fingers == 1} {
        set source_x $first
        set drain_x $last
        stack $source_x $y 2 3 0.26 0.3
        stack $drain_x $y 2 3 0.26 0.3
        set source_y $y
        set drain_y $y
    } else {
        set source_x [expr {$first - 0.6}]
        set drain_x [expr {$last + 0.6}]
        set source_y [expr {$y + $width / 4.0}]
        set drain_y [expr {$y - $width / 4.0}]
        set last_source $first
        set first_drain ""
        for {set k 0} {$k <= $fingers} {incr k} {
            set x_strip [strip $name $k]
            if {$k % 2 == 0} {
                stack $x_strip $source_y 2 3 0.26 0.6
                set last_source $x_strip
            } else {
                stack $x_strip $drain_y 2 3 0.26 0.6
                if {$first_drain eq ""} { set first_drain $x_strip }
            }
        }
        hline metal3 $source_y $source_x $last_source
        hline metal3 $drain_y $first_drain $drain_x
    }
    set gate_x [expr {$source_x - 0.6}]

    set side [expr {$gate_bus > $y ? "top" : "bottom"}]
    if {$fingers == 1} {
        set gate_y [gate_stub $name $side $gate_x]
        set other_y [expr {$side eq "top" ? [gate_bottom $name] - 0.1 : [gate_top $name] + 0.1}]
        hline metal2 $other_y [expr {$x - 0.36}] [expr {$x + 0.36}] 0.2
    } else {
        # joined gate bar on metal1 only; the stub leaves it on metal1
        if {$side eq "top"} {
            set gate_y [expr {[gate_top $name] + 0.02}]
        } else {
            set gate_y [expr {[gate_bottom $name] - 0.02}]
        }
        hline metal1 $gate_y $gate_x [expr {($first + [strip $name 1]) / 2.0}] 0.2
        stack $gate_x $gate_y 1 3
    }
    riser $gate_x $gate_y $gate_bus $gate_net
    riser $source_x $source_y $source_bus $source_net
    riser $drain_x $drain_y $drain_bus $drain_net
    return [list $gate_x $source_x $drain_x]
}

# -----------------------------------------------------------------------------
# Unit array
# -----------------------------------------------------------------------------

# Units are 0.3 um by 18 um devices, one finger each, in columns. Every
# column has a vss line, a gate line and a vertical track for each net that
# its drains feed; a unit's drain reaches its track on metal2. Dummy units
# have gate, source and drain on vss.
proc unit_y {y0 rows row} {
    set y [expr {$y0 + 0.65 + $row * 1.3}]
    if {$row >= $rows / 2} { set y [expr {$y + 1.3}] }
    return $y
}

# Substrate taps run below, across the middle and above the array, so that
# every unit is within the latch-up distance of one.
proc unit_taps {y0 rows} {
    return [list [expr {$y0 - 0.4}] [expr {[unit_y $y0 $rows [expr {$rows / 2 - 1}]] + 1.3}] \
                 [expr {[unit_y $y0 $rows [expr {$rows - 1}]] + 1.45}]]
}

proc unit_pitch {tracks} {
    return [expr {20.8 + 0.5 * ($tracks - 1)}]
}

# tracks: {net bus} pairs, the last for the dummies; assign gives a track
# index or dummy for each column and row
proc unit_array {prefix x0 y0 columns rows assign tracks} {
    global dac
    set pitch [unit_pitch [llength $tracks]]
    set taps [unit_taps $y0 $rows]
    set dummy_track [expr {[llength $tracks] - 1}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + 10.2 + $column * $pitch}]
        set source_x [expr {$x - 9.69}]
        set track0 [expr {$x + 10.3}]
        set top [unit_y $y0 $rows [expr {$rows - 1}]]
        for {set row 0} {$row < $rows} {incr row} {
            set y [unit_y $y0 $rows $row]
            set name ${prefix}_${column}_$row
            device $name sg13_lv_nmos 0.3 18 1 $x $y
            set first [strip $name 0]
            set last [strip $name 1]
            rect {metal1 metal2} [expr {$first - 0.8}] [expr {$y - 0.12}] $first [expr {$y + 0.12}]
            rect {metal1 metal2} $last [expr {$y - 0.12}] [expr {$last + 0.8}] [expr {$y + 0.12}]
            stack $source_x $y 1 2 0.3 0.24
            stack $source_x $y 2 3 0.3 0.24
            stack [expr {$last + 0.5}] $y 1 2 0.3 0.24
            set index [$assign $column $row]
            if {$index eq "dummy"} {
                # gate tied to the source on metal2, under the gate line
                set stub_y [expr {[gate_top $name] + 0.1}]
                hline metal2 $stub_y $source_x [expr {$x - 8.0}] 0.2
                vline metal2 $source_x $y $stub_y 0.3
                set index $dummy_track
            } else {
                gate_stack $x [gate_top $name] 3
            }
            set track [expr {$track0 + $index * 0.5}]
            hline metal2 $y [expr {$last + 0.5}] $track 0.24
            stack $track $y 2 3 0.3 0.24
        }

        # vertical lines down to the buses
        riser $source_x [lindex $taps 2] $dac(vss_top) vss
        foreach y $taps { stack $source_x $y 1 3 }
        riser $x [expr {$top + 0.4}] $dac(ibias_array) ibias
        set index 0
        foreach track $tracks {
            lassign $track net bus
            riser [expr {$track0 + $index * 0.5}] $top $bus $net
            incr index
        }
    }
    set right [expr {$x0 + $columns * $pitch}]
    foreach y $taps {
        substrate_tap [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$right - 0.3}] [expr {$y + 0.15}]
    }
}

# Bottom devices of bits 0 to 7, in an 8 by 32 core with a ring of dummy
# units. Units come in pairs placed symmetrically about the centre, and the
# pairs of the lower half go to bits 7, 6, ... by the trailing zeros of
# their index, which interleaves every bit over the core. Bit 0 has one
# unit, and its partner is a dummy.
set bit_array(columns) 10
set bit_array(rows)    34

proc unit_bit {column row} {
    global bit_array
    set columns [expr {$bit_array(columns) - 2}]
    set rows [expr {$bit_array(rows) - 2}]
    set c [expr {$column - 1}]
    set r [expr {$row - 1}]
    if {$c < 0 || $r < 0 || $c >= $columns || $r >= $rows} { return dummy }
    if {$r >= $rows / 2} {
        set c [expr {$columns - 1 - $c}]
        set r [expr {$rows - 1 - $r}]
        set partner 1
    } else {
        set partner 0
    }
    set index [expr {$r * $columns + $c + 1}]
    set zeros 0
    while {$index % 2 == 0} { set index [expr {$index / 2}]; incr zeros }
    if {$zeros == 7 && $partner} { return dummy }
    return [expr {7 - $zeros}]
}

proc bit_array {x0 y0} {
    global bit_array dac
    set tracks {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend tracks [list tail$bit [lindex $dac(tails_array) $bit]]
    }
    lappend tracks [list vss $dac(vss_top)]
    unit_array unit $x0 $y0 $bit_array(columns) $bit_array(rows) unit_bit $tracks

    # links from the array's buses to the buses of the steering cells
    for {set bit 0} {$bit < 8} {incr bit} {
        set x [expr {$x0 - 1.0 - 0.6 * $bit}]
        bus_tap tail$bit [lindex $dac(tails_array) $bit] $x
        riser $x [lindex $dac(tails_array) $bit] [lindex $dac(tails) $bit] tail$bit
    }
    set x [expr {$x0 - 5.8}]
    bus_tap ibias $dac(ibias_array) $x
    riser $x $dac(ibias_array) $dac(ibias) ibias
}

# Base (227 units) and reference (95 units) bottom devices, of the same
# unit as the bits. Wide fingers would not do: at 18 um length a 0.3 um
# unit carries about 40 % less current for its width than a wide finger,
# which compressed the trim range from 1.9 to 1.6 in delay. The reference
# units are spread evenly among the base units.
set bias_array(columns) 8
set bias_array(rows)    41

proc unit_bias {column row} {
    global bias_array
    set index [expr {$row * $bias_array(columns) + $column}]
    if {$index >= 322} { return dummy }
    set before [expr {($index * 95) / 322}]
    set after [expr {(($index + 1) * 95) / 322}]
    return [expr {$after > $before ? 1 : 0}]
}

proc bias_array {x0 y0} {
    global bias_array dac
    set tracks [list [list basetail $dac(basetail)] [list reftail $dac(reftail)] [list vss $dac(vss_top)]]
    unit_array bias $x0 $y0 $bias_array(columns) $bias_array(rows) unit_bias $tracks
}

# -----------------------------------------------------------------------------
# Steering cells
# -----------------------------------------------------------------------------

proc mos_width {length fingers} {
    return [expr {$fingers * ($length + 0.38) + 0.3}]
}

# Each bit has a column below the array: cascode, on switch, off switch and
# input inverter, from the top. Returns the column's right edge.
proc bit_column {bit left} {
    global dac
    set units [expr {1 << $bit}]
    set width [expr {min($units, 8)}]
    set fingers [expr {max(1, $units / 8)}]
    set cascode_width [mos_width 1.5 $fingers]
    set switch_width [mos_width 0.13 $fingers]
    set x [expr {$left + 2.4 + $cascode_width / 2.0}]
    set tail [lindex $dac(tails) $bit]

    mos cascode$bit sg13_lv_nmos $width 1.5 $fingers $x $dac(cascode) \
        [list tail$bit $tail] [list steer$bit $dac(steer)] [list ibias $dac(ibias)]
    lassign [mos on$bit sg13_lv_nmos $width 0.13 $fingers $x $dac(on) \
        [list steer$bit $dac(steer)] [list pbias $dac(pbias)] [list trim$bit $dac(trim)]] \
        gate_x source_x drain_x
    mos off$bit sg13_lv_nmos $width 0.13 $fingers $x $dac(off) \
        [list steer$bit $dac(steer)] [list dump $dac(dump)] [list off$bit $dac(offbus)]

    # input inverter
    set inverter_n [expr {$left + 2.0}]
    set inverter_p [expr {$left + 6.0}]
    mos invn$bit sg13_lv_nmos 0.3 0.13 1 $inverter_n $dac(inverter) \
        [list vss $dac(vss_low)] [list off$bit $dac(offbus)] [list trim$bit $dac(trim_low)]
    mos invp$bit sg13_lv_pmos 0.6 0.13 1 $inverter_p $dac(inverter) \
        [list vdd $dac(vdd_low)] [list off$bit $dac(offbus)] [list trim$bit $dac(trim_low)]
    rect nwell [expr {$left + 4.3}] [expr {$dac(vdd_low) - 0.6}] [expr {$left + 7.7}] [expr {$dac(inverter) + 1.5}]
    well_tap [expr {$left + 4.8}] [expr {$dac(vdd_low) - 0.15}] [expr {$left + 7.2}] [expr {$dac(vdd_low) + 0.15}]
    stack [expr {$left + 6.3}] $dac(vdd_low) 1 4

    # trim line from the on switch down past the inverter to the pin
    set trim_x [expr {max($drain_x + 0.6, $left + 7.5)}]
    bus_tap trim$bit $dac(trim) $trim_x
    bus_tap trim$bit $dac(trim_low) $trim_x
    vline metal3 $trim_x $dac(trim) $dac(pin)
    pin trim$bit metal3 [expr {$trim_x - 0.1}] [expr {$dac(pin) - 0.1}] [expr {$trim_x + 0.1}] [expr {$dac(pin) + 0.2}]
    return [expr {$left + max($cascode_width + 5.0, $trim_x - $left + 1.2)}]
}

# base current: 227 units through an always-on switch; the widths are
# split into equal fingers of about 7.6 um
proc base_column {left} {
    global dac
    set fingers 30
    set width 7.565
    set x [expr {$left + 2.4 + [mos_width 1.5 $fingers] / 2.0}]
    mos basecascode sg13_lv_nmos $width 1.5 $fingers $x $dac(cascode) \
        [list basetail $dac(basetail)] [list basesteer $dac(steer)] [list ibias $dac(ibias)]
    lassign [mos baseon sg13_lv_nmos $width 0.13 $fingers $x $dac(on) \
        [list basesteer $dac(steer)] [list pbias $dac(pbias)] [list vdd $dac(trim)]] \
        gate_x source_x drain_x
    mos baseoff sg13_lv_nmos $width 0.13 $fingers $x $dac(off) \
        [list basesteer $dac(steer)] [list dump $dac(dump)] [list vss $dac(vss_low)]
    set vdd_x [expr {$drain_x + 0.6}]
    bus_tap vdd $dac(trim) $vdd_x
    riser $vdd_x $dac(trim) $dac(vdd_low) vdd
    return [expr {$left + [mos_width 1.5 $fingers] + 5.0}]
}

proc reference_column {left} {
    global dac
    set fingers 12
    set width 7.915
    set x [expr {$left + 2.4 + [mos_width 1.5 $fingers] / 2.0}]
    mos refcascode sg13_lv_nmos $width 1.5 $fingers $x $dac(cascode) \
        [list reftail $dac(reftail)] [list ibias $dac(ibias)] [list ibias $dac(ibias)]
    return [expr {$left + [mos_width 1.5 $fingers] + 5.0}]
}

# -----------------------------------------------------------------------------
# Bias block
# -----------------------------------------------------------------------------

# Line bias diodes and copies between the DAC and the lead stage. Its supply
# and lead bias lines sit at the heights of the stage buses and run straight
# into the lead stage.
proc bias_block {} {
    global dac stage
    set p_row 24.0
    set n_row 8.0
    set vdd $stage(welltap)
    set vss $stage(tap)
    set leadn $stage(nbias)
    set leadp $stage(pbias)

    mos pleadcopy sg13_lv_pmos 6 4 1 -86.0 $p_row \
        [list vdd $vdd] [list leadnbias $leadn] [list pbias $dac(pbias_block)]
    mos pdiode sg13_lv_pmos 6 4 4 -72.0 $p_row \
        [list vdd $vdd] [list pbias $dac(pbias_block)] [list pbias $dac(pbias_block)]
    mos pcopy sg13_lv_pmos 6 4 4 -50.0 $p_row \
        [list vdd $vdd] [list nbias $dac(nbias_block)] [list pbias $dac(pbias_block)]
    mos dumpdiode sg13_lv_pmos 6 4 2 -34.0 $p_row \
        [list vdd $vdd] [list dump $dac(dump_block)] [list dump $dac(dump_block)]
    mos pleaddiode sg13_lv_pmos 6 4 1 -24.0 $p_row \
        [list vdd $vdd] [list leadpbias $leadp] [list leadpbias $leadp]

    mos nleaddiode sg13_lv_nmos 4 10 1 -74.0 $n_row \
        [list vss $vss] [list leadnbias $leadn] [list leadnbias $leadn]
    mos ndiode sg13_lv_nmos 4 10 4 -43.0 $n_row \
        [list vss $vss] [list nbias $dac(nbias_block)] [list nbias $dac(nbias_block)]
    mos nleadcopy sg13_lv_nmos 4 10 1 -12.0 $n_row \
        [list vss $vss] [list leadpbias $leadp] [list nbias $dac(nbias_block)]

    # wells and taps
    rect nwell -92.0 18.0 -19.0 35.0
    well_tap -91.5 [expr {$vdd - 0.15}] -19.5 [expr {$vdd + 0.15}]
    substrate_tap -95.0 [expr {$vss - 0.15}] -1.0 [expr {$vss + 0.15}]
    foreach x {-89.6 -57.0 -21.0} { stack $x $vdd 1 4 }
    foreach x {-89.6 -57.0 -3.0} { stack $x $vss 1 4 }

    # links to the DAC buses and up to the line feeds
    riser -95.5 $dac(pbias_block) $dac(pbias) pbias
    bus_tap pbias $dac(pbias_block) -95.5
    riser -94.9 $dac(dump_block) $dac(dump) dump
    bus_tap dump $dac(dump_block) -94.9
    riser -94.3 $vdd $dac(vdd_low) vdd
    bus_tap vdd $vdd -94.3
    riser -93.7 $vss $dac(vss_low) vss
    bus_tap vss $vss -93.7
    bus_tap vss $dac(vss_top) -93.7
    foreach {net bus} [list vss $vss leadnbias $leadn leadpbias $leadp vdd $vdd] {
        bus_reach $net $bus 0.1
    }
    global line
    foreach {x net bus feed} [list -93.1 nbias $dac(nbias_block) $line(feed_n) \
                                 -92.5 pbias $dac(pbias_block) $line(feed_p) \
                                 -91.9 leadnbias $leadn $line(lead_n) \
                                 -91.3 leadpbias $leadp $line(lead_p)] {
        bus_tap $net $bus $x
        riser $x $bus $feed $net
    }

    # lead decoupling, over the devices; each top plate leaves on metal6 to
    # an island above its bus
    device leadpdecap cap_cmim 30 30 1 -72.0 19.5
    stack -72.0 $vdd 4 5
    plate_link -60.0 -55.2 $leadp leadpbias
    device leadndecap cap_cmim 30 30 1 -30.0 15.0
    stack -30.0 $vss 4 5
    plate_link -18.0 -13.3 $leadn leadnbias
}

proc plate_link {x_from x y net} {
    rect {metal5 metal6} [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect {via5} [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect {metal6} $x_from [expr {$y - 0.85}] $x [expr {$y + 0.85}]
    bus_reach $net $y $x
    stack $x $y 4 5
}

# -----------------------------------------------------------------------------
# Top
# -----------------------------------------------------------------------------

set dac(ibias_array)  -1.0
set dac(vss_top)      -1.7
set dac(tails_array)  {-2.4 -3.1 -3.8 -4.5 -5.2 -5.9 -6.6 -7.3}
set dac(ibias)        -8.0
set dac(basetail)     -8.7
set dac(reftail)      -9.4
set dac(tails)        {-10.1 -10.8 -11.5 -12.2 -12.9 -13.6 -14.3 -15.0}
set dac(cascode)      -20.6
set dac(steer)        -26.3
set dac(pbias)        -27.0
set dac(trim)         -27.7
set dac(on)           -32.9
set dac(off)          -42.3
set dac(dump)         -48.1
set dac(offbus)       -48.8
set dac(trim_low)     -49.5
set dac(inverter)     -51.3
set dac(vdd_low)      -53.3
set dac(vss_low)      -54.0
set dac(pin)          -54.9
set dac(nbias_block)  13.0
set dac(pbias_block)  13.7
set dac(dump_block)   14.4

units microns
snap internal
draw_stage
load dtc_core

# DAC
# The bit array ends 2 um short of the bias block, and the base and
# reference array sits to its left, beyond the links to the steering cells.
set array_x [expr {-98.0 - $bit_array(columns) * [unit_pitch 9]}]
bit_array $array_x 0.0
bias_array [expr {$array_x - 7.0 - $bias_array(columns) * [unit_pitch 3]}] 0.0
set left [expr {$array_x + 1.0}]
for {set bit 0} {$bit < 8} {incr bit} { set left [bit_column $bit $left] }
set left [base_column $left]
set right [reference_column $left]
# substrate taps below the cascodes and below the switches, across every
# column, so that each part of every steering device lies within 20 um of
# one (latch-up rule LU.b)
substrate_tap [expr {$array_x + 1.0}] -25.8 [expr {$right - 1.0}] -25.5
substrate_tap [expr {$array_x + 1.0}] -47.55 [expr {$right - 1.0}] -47.25
bias_block

# line and wiring
draw_line -93.1
draw_buses
label_line
pin ibias metal4 [expr {$array_x + 0.5}] [expr {$dac(ibias_array) - 0.2}] [expr {$array_x + 1.5}] [expr {$dac(ibias_array) + 0.2}]
pin vdd   metal4 -0.5 [expr {$stage(welltap) - 0.25}] 0.0 [expr {$stage(welltap) + 0.25}]
pin vss   metal4 -0.5 [expr {$stage(tap) - 0.25}] 0.0 [expr {$stage(tap) + 0.25}]

writeall force
gds write dtc_core.gds
quit -noprompt
