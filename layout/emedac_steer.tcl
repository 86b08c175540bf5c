# Emedac bit steering: VCAS follower, steering pairs, cascodes and drivers

drc off
units microns
cellname create emedac_steer
load emedac_steer

# Slices
# Slice k is centred on its TAIL pin, on the core's 27 um pitch, with its
# pair in the middle, the DATA cascode to the left and the DUMP cascode
# to the right.
set pitch_x 27.0
set x_first 25.0
set bits 6
set left_edge -14.84
set right_edge 255.34
set bottom 48.0

proc slice_x {bit} {
    global x_first pitch_x
    return [expr {$x_first + $bit * $pitch_x}]
}

# Cascode widths and fingers by bit
# Fingers are at most 4 um wide up to bit 4, but bit 5 takes 8 um
# fingers, so that each cascode fits in half a slice.
set cascodes {{1 1} {2 1} {4 1} {4 2} {4 4} {8 4}}
set cascode_x 6.75
set finger_pitch 2.38

# Rows
# VCAS, DUMP and DATA run over the top of the bit-5 cascodes, which reach
# them through stacked vias on their drains. DUMP, which stays at VDD,
# lies between VCAS and DATA, because DATA steps by a volt at a black line
# and VCAS holds every cascode gate.
set pair_y 49.0
set cascode_y 51.1
set vcas_y 56.1
set dump_y 57.1
set data_y 58.1
set ptap_y 59.7
set driver_n 60.5    ;# 0.4 um from the tap's pSD to the gates (pSD.j1)
set well_y 62.15
set driver_p 62.8
set ntap_y 65.5
set top 67.0

# Driver columns and routes, from the slice centre
set column_j -8.0
set column_k -3.0
set column_i 4.0
set d_x 0.5
set steer_x 12.5
set link_y 62.0
set strap_x {-5.5 8.5}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {pad 0.15}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y} {
    via via1 $x $y 0.2
    via via2 $x $y 0.2
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Devices
# Gates are contacted on one side only, which moves the active area by
# 0.095 um off the cell origin, away from the contacts.
set pair [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.0 l 0.5 nf 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set diode_lower [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 20.0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set diode_upper [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 20.0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set follower [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4.0 l 1.0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set follower_bias [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 20.0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set cascode_cells {}
foreach item $cascodes {
    lassign $item width fingers
    lappend cascode_cells [magic::gencell_makecell sg13g2::sg13_hv_nmos w $width l 2.0 nf $fingers topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}
set weak_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 2.0 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
set pre_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.0 l 0.45 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set strong_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2.0 l 0.45 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set pre_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.0 l 0.45 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
load emedac_steer
units microns

# Place by the lower edge of the active area
proc place {cell orient x y width side} {
    set shift [expr {$side eq "top" ? 0.095 : -0.095}]
    getcell $cell $orient child 0 0 parent $x [expr {$y + $width / 2.0 + $shift}]
}

# VCAS follower
# MB lies at the bottom, and MCB and MCA above it share one row of gate
# contacts, which is VCASD. Each long device has a VSS tap strip on its
# outer side, so VCASD only faces its own devices, mc, VBN and VSS. MF
# stands above MCA with its source under the VCAS pin.
set vcasd_pin -11.0
set vcas_pin -8.0
set vbn_pin 3.0
set diode_x -2.9
set bias_x [expr {$diode_x + 0.5}]
set follower_x [expr {$vcas_pin - 0.69}]
set bias_y 49.4
set lower_y 51.6
set follower_y 54.5
set end_contact 10.19    ;# gate centre to the end contacts at l = 20 um
set gate_gap 0.22        ;# active edge to the gate contact row
set strip_gap 0.755      ;# active edge to the tap strip
set strip_x -14.0

set bias_gate [expr {$bias_y + 0.5 + $gate_gap}]
set gate_y [expr {$lower_y + 0.3 + $gate_gap}]
set upper_y [expr {$gate_y + $gate_gap}]
set follower_gate [expr {$follower_y - $gate_gap}]
set bias_mid [expr {$bias_y + 0.25}]
set lower_mid [expr {$lower_y + 0.15}]
set upper_mid [expr {$upper_y + 0.15}]
place $follower_bias 0 $bias_x $bias_y 0.5 top
place $diode_lower 0 $diode_x $lower_y 0.3 top
place $diode_upper 0 $diode_x $upper_y 0.3 bottom
place $follower 0 $follower_x $follower_y 4.0 bottom

# Tap strips
# They join a Metal1 column at the left end that rises to the tap row.
proc strip {x y length} {
    global strip_x
    set half [expr {$length / 2.0 - 0.6}]
    rect hvpsd [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    rect hvpsc [expr {$x - $half + 0.07}] [expr {$y - 0.08}] [expr {$x + $half - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$strip_x - 0.13}] [expr {$y - 0.13}] [expr {$x + $half - 0.02}] [expr {$y + 0.13}]
}
set bias_strip [expr {$bias_y - $strip_gap}]
strip $bias_x $bias_strip 20.0
strip $diode_x [expr {$lower_y - $strip_gap}] 20.0
strip $diode_x [expr {$upper_y + 0.3 + $strip_gap}] 20.0
vline metal1 $strip_x $bias_strip [expr {$ptap_y + 0.15}] 0.13
rect metal1 $strip_x [expr {$ptap_y + 0.02}] [expr {$left_edge + 1.0}] [expr {$ptap_y + 0.28}]

# VCASD
# The gate row is MCA's drain at the right end and MF's gate, and the
# pin comes up to it from the bottom edge.
set left [expr {$diode_x - $end_contact}]
set right [expr {$diode_x + $end_contact}]
rect metal1 [expr {$right - 0.4}] [expr {$gate_y - 0.08}] [expr {$right + 0.13}] [expr {$upper_mid + 0.08}]
via via1 $follower_x $follower_gate
via via1 $follower_x $gate_y
vline metal2 $follower_x $gate_y $follower_gate
stack $vcasd_pin $gate_y
rect metal3 [expr {$vcasd_pin - 0.3}] $bottom [expr {$vcasd_pin + 0.3}] [expr {$gate_y + 0.2}]
port_label VCASD metal3 [expr {$vcasd_pin - 0.3}] $bottom [expr {$vcasd_pin + 0.3}] [expr {$bottom + 0.6}]

# mc, between MCB and MCA at the left end
rect metal1 [expr {$left - 0.45}] [expr {$lower_mid - 0.08}] $left [expr {$upper_mid + 0.08}]

# VBN from MCB's source down to MB's gate
rect metal1 [expr {$right - 0.13}] [expr {$bias_gate - 0.08}] [expr {$right + 0.13}] [expr {$lower_mid + 0.08}]
stack $vbn_pin $bias_gate
rect metal3 [expr {$vbn_pin - 0.3}] $bottom [expr {$vbn_pin + 0.3}] [expr {$bias_gate + 0.2}]
port_label VBN metal3 [expr {$vbn_pin - 0.3}] $bottom [expr {$vbn_pin + 0.3}] [expr {$bottom + 0.6}]

# VCAS from MB's drain and MF's source
set bias_drain [expr {$bias_x - $end_contact}]
via via1 $bias_drain $bias_mid
hline metal2 $bias_drain $vcas_pin $bias_mid
via via2 $vcas_pin $bias_mid 0.2
stack $vcas_pin [expr {$follower_y + 1.0}]
rect metal3 [expr {$vcas_pin - 0.3}] $bottom [expr {$vcas_pin + 0.3}] [expr {$vcas_y + 0.2}]
port_label VCAS metal3 [expr {$vcas_pin - 0.3}] $bottom [expr {$vcas_pin + 0.3}] [expr {$bottom + 0.6}]

# MB's source to its strip
set bias_source [expr {$bias_x + $end_contact}]
set fence_x [expr {$bias_source + 1.0}]
vline metal1 $bias_source $bias_strip [expr {$bias_mid + 0.05}] 0.13
hline metal1 [expr {$bias_x + 9.0}] $fence_x $bias_strip 0.13

# VSS fence
# The fence rises on Metal1 and Metal2 from the end of MB's strip, so that
# the route of steer0 further right does not couple into VCASD and VBN.
vline metal1 $fence_x $bias_strip [expr {$follower_y - 0.5}] 0.13
via via1 $fence_x $bias_strip
vline metal2 $fence_x $bias_strip [expr {$follower_y - 0.5}]

# MF's drain to VDD
set follower_drain [expr {$follower_x - 0.69}]
via via1 $follower_drain [expr {$follower_y + 3.7}]
vline metal2 $follower_drain [expr {$follower_y + 3.7}] [expr {$ntap_y + 0.15}]
stack $follower_drain [expr {$ntap_y + 0.15}]

# Lines along the row
# DATA, the upper line, leaves for its pin left of DUMP, so that neither
# riser crosses the other line.
set vcas_right [expr {[slice_x [expr {$bits - 1}]] + 8.0}]
set line_left [expr {[slice_x 0] - 15.0}]
set data_pin 195.0
set dump_pin 205.0
hline metal3 $vcas_pin $vcas_right $vcas_y 0.2
hline metal3 $line_left $data_pin $data_y 0.2
hline metal3 $line_left $dump_pin $dump_y 0.2

# Steering pairs
# SD and SB are the two fingers of one device around a shared source,
# which takes TAIL straight from the pin below. Each gate leaves on
# Metal1 below the pair for its route at the slice edge.
for {set bit 0} {$bit < $bits} {incr bit} {
    set xc [slice_x $bit]
    place $pair 0 $xc $pair_y 1.0 bottom
    set mid [expr {$pair_y + 0.5}]
    rect metal3 [expr {$xc - 0.3}] $bottom [expr {$xc + 0.3}] [expr {$mid + 0.3}]
    stack $xc $mid
    port_label TAIL$bit metal3 [expr {$xc - 0.3}] $bottom [expr {$xc + 0.3}] [expr {$bottom + 0.6}]
    set gate_y [expr {$pair_y - 0.27}]
    rect metal1 [expr {$xc - $steer_x - 0.2}] [expr {$gate_y - 0.13}] [expr {$xc - 0.21}] [expr {$gate_y + 0.11}]
    rect metal1 [expr {$xc + 0.21}] [expr {$gate_y - 0.13}] [expr {$xc + $steer_x + 0.2}] [expr {$gate_y + 0.11}]
    foreach side {-1 1} {
        set x [expr {$xc + $side * $steer_x}]
        via via1 $x $gate_y 0.2
        vline metal2 $x $gate_y $link_y
    }
}

# Cascodes
# Every slice keeps its cascodes at the same place whatever their size,
# so that each bit has the same DATA wiring. Sources meet on a Metal1
# bar below the row, drains rise on Metal2 to their line, and the gates
# share a Metal1 bar on top.
set bar_y [expr {$cascode_y - 0.3}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set xc [slice_x $bit]
    lassign [lindex $cascodes $bit] width fingers
    set cell [lindex $cascode_cells $bit]
    set gate_y [expr {$cascode_y + $width + 0.22}]
    foreach side {-1 1} {
        set x0 [expr {$xc + $side * $cascode_x}]
        set pair_drain [expr {$xc + $side * 0.88}]
        set line_y [expr {$side < 0 ? $data_y : $dump_y}]
        place $cell [expr {$side < 0 ? "0" : "h"}] $x0 $cascode_y $width top

        # Strips, drains at even places
        # A single-finger DUMP cascode is mirrored, so that its source
        # faces the pair as on the DATA side.
        set sources {}
        set drains {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$x0 + ($i - $fingers / 2.0) * $finger_pitch}]
            set drain [expr {$i % 2 == 0}]
            if {$fingers == 1 && $side > 0} { set drain [expr {!$drain}] }
            if {$drain} { lappend drains $x } else { lappend sources $x }
        }

        # Sources to the pair
        foreach x $sources {
            rect metal1 [expr {$x - 0.13}] [expr {$bar_y - 0.15}] [expr {$x + 0.13}] [expr {$cascode_y + 0.2}]
        }
        set far [expr {$side < 0 ? [lindex $sources 0] : [lindex $sources end]}]
        hline metal1 $far $pair_drain $bar_y
        rect metal1 [expr {$pair_drain - 0.13}] [expr {$pair_y + 0.9}] [expr {$pair_drain + 0.13}] $bar_y

        # Drains to DATA or DUMP
        foreach x $drains {
            if {$line_y < $cascode_y + $width} {
                stack $x $line_y
            } else {
                set y [expr {$cascode_y + $width - 0.25}]
                via via1 $x $y
                vline metal2 $x $y $line_y
                via via2 $x $line_y 0.2
            }
        }

        # Gates to VCAS
        set first [expr {$x0 - ($fingers - 1) * $finger_pitch / 2.0}]
        set last [expr {$x0 + ($fingers - 1) * $finger_pitch / 2.0}]
        rect metal1 [expr {$first - 0.98}] [expr {$gate_y - 0.08}] [expr {$last + 0.98}] [expr {$gate_y + 0.08}]
        via via1 $first $gate_y
        vline metal2 $first $gate_y $vcas_y
        via via2 $first $vcas_y 0.2
    }
}

# Taps and rails
# The rails stop short of the DATA and DUMP risers, which leave on
# Metal3 at the right.
set tap_left [expr {$left_edge + 1.0}]
set tap_right [expr {[slice_x [expr {$bits - 1}]] + 15.0}]
set rail_left $left_edge
set rail_right [expr {$tap_right + 0.5}]
rect hvpsd $tap_left $ptap_y $tap_right [expr {$ptap_y + 0.3}]
rect hvpsc [expr {$tap_left + 0.07}] [expr {$ptap_y + 0.07}] [expr {$tap_right - 0.07}] [expr {$ptap_y + 0.23}]
rect metal1 $tap_left [expr {$ptap_y + 0.02}] $tap_right [expr {$ptap_y + 0.28}]
rect hvnsd $tap_left $ntap_y $tap_right [expr {$ntap_y + 0.3}]
rect hvnsc [expr {$tap_left + 0.07}] [expr {$ntap_y + 0.07}] [expr {$tap_right - 0.07}] [expr {$ntap_y + 0.23}]
rect metal1 $tap_left [expr {$ntap_y + 0.02}] $tap_right [expr {$ntap_y + 0.28}]
rect nwell [expr {$tap_left - 0.7}] $well_y [expr {$tap_right + 0.7}] [expr {$ntap_y + 0.95}]

set vss_y [expr {$ptap_y + 0.15}]
set vdd_y [expr {$ntap_y + 0.15}]
foreach y [list $vss_y $vdd_y] {
    rect metal3 $rail_left [expr {$y - 0.3}] $rail_right [expr {$y + 0.3}]
    stack [expr {$tap_left + 0.6}] $y
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach dx $strap_x { stack [expr {[slice_x $bit] + $dx}] $y }
    }
}
port_label VSS metal3 $rail_left [expr {$vss_y - 0.3}] [expr {$rail_left + 0.6}] [expr {$vss_y + 0.3}]
port_label VDD metal3 $rail_left [expr {$vdd_y - 0.3}] [expr {$rail_left + 0.6}] [expr {$vdd_y + 0.3}]

# Drivers
# J drives SD and I drives SB, and K inverts D for J. The PMOS sit
# straight above their NMOS, and each column's gates meet on Metal1
# between the rows, its drains on Metal2.
set pad_n_weak [expr {$driver_n + 0.3 + 0.22}]
set pad_n_pre [expr {$driver_n + 1.0 + 0.22}]
set pad_p [expr {$driver_p - 0.22}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set xc [slice_x $bit]
    set xj [expr {$xc + $column_j}]
    set xk [expr {$xc + $column_k}]
    set xi [expr {$xc + $column_i}]
    place $weak_n 0 $xj $driver_n 0.3 top
    place $pre_n 0 $xk $driver_n 1.0 top
    place $weak_n h $xi $driver_n 0.3 top
    place $strong_p 0 $xj $driver_p 2.0 bottom
    place $pre_p 0 $xk $driver_p 1.0 bottom
    place $strong_p h $xi $driver_p 2.0 bottom

    # Sources to the rails
    foreach x [list [expr {$xj + 1.19}] [expr {$xi - 1.19}]] {
        rect metal1 [expr {$x - 0.13}] [expr {$ptap_y + 0.02}] [expr {$x + 0.13}] [expr {$driver_n + 0.23}]
    }
    rect metal1 [expr {$xk + 0.285}] [expr {$ptap_y + 0.02}] [expr {$xk + 0.545}] [expr {$driver_n + 0.93}]
    foreach x [list [expr {$xj + 0.415}] [expr {$xk + 0.415}] [expr {$xi - 0.415}]] {
        rect metal1 [expr {$x - 0.13}] [expr {$driver_p + 0.07}] [expr {$x + 0.13}] [expr {$ntap_y + 0.28}]
    }

    # Gate links, and D from K over to I
    rect metal1 [expr {$xj - 0.13}] $pad_n_weak [expr {$xj + 0.13}] $pad_p
    rect metal1 [expr {$xi - 0.13}] $pad_n_weak [expr {$xi + 0.13}] $pad_p
    rect metal1 [expr {$xk - 0.205}] $pad_n_pre [expr {$xk + 0.205}] $pad_p
    rect metal1 [expr {$xk - 0.205}] [expr {$pad_p - 0.08}] [expr {$xi + 0.205}] [expr {$pad_p + 0.08}]

    # predrive, from K to the gate of J
    set drain_n [expr {$driver_n + 0.5}]
    set drain_p [expr {$driver_p + 0.5}]
    via via1 [expr {$xk - 0.415}] $drain_n
    via via1 [expr {$xk - 0.415}] $drain_p
    vline metal2 [expr {$xk - 0.415}] $drain_n $drain_p
    rect metal1 [expr {$xj - 0.13}] [expr {$link_y - 0.15}] [expr {$xj + 0.75}] [expr {$link_y + 0.15}]
    via via1 [expr {$xj + 0.6}] $link_y
    hline metal2 [expr {$xj + 0.6}] [expr {$xk - 0.415}] $link_y

    # steer from J and steer_b from I to their routes
    # The weak drains are too small for Metal1 alone, so they grow down.
    set drain_weak [expr {$driver_n + 0.15}]
    set drain_strong [expr {$driver_p + 1.0}]
    foreach side {-1 1} column [list $xj $xi] {
        set weak [expr {$column + $side * 1.19}]
        set strong [expr {$column + $side * 0.415}]
        rect metal1 [expr {$weak - 0.15}] [expr {$driver_n - 0.1}] [expr {$weak + 0.15}] [expr {$driver_n + 0.2}]
        vline metal2 $weak $drain_weak $link_y
        via via1 $strong $drain_strong
        vline metal2 $strong $link_y $drain_strong
        hline metal2 [expr {$xc + $side * $steer_x}] $strong $link_y
    }

    # D from the top edge
    set xd [expr {$xc + $d_x}]
    via via1 $xd $pad_p
    vline metal2 $xd $pad_p [expr {$top - 0.3}]
    via via2 $xd [expr {$top - 0.3}] 0.2
    rect metal3 [expr {$xd - 0.3}] [expr {$top - 0.6}] [expr {$xd + 0.3}] $top
    port_label D$bit metal3 [expr {$xd - 0.3}] [expr {$top - 0.6}] [expr {$xd + 0.3}] $top
}

# DATA and DUMP pins
foreach name {DATA DUMP} x [list $data_pin $dump_pin] y [list $data_y $dump_y] {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] $top
    port_label $name metal3 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}

# Outline
box values $left_edge $bottom $right_edge $top
units internal
property FIXED_BBOX [box values]
units microns

# Output
select top cell
file mkdir build/layout
gds write build/layout/emedac_steer.gds
quit -noprompt
