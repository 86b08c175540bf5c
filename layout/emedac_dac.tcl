# Emedac DAC matched core: reference pair, MN0, trickle and the 63-unit array

drc off
units microns
cellname create emedac_dac
load emedac_dac

# Unit map, top row first
# Digits are array units of that bit, d a dummy, and . a unit placed
# by hand below. The pair sits in the middle row, and every bit is
# point-symmetric about the centre, apart from the one bit-0 unit,
# whose mirror is a dummy.
set map {
    dddddddddd
    dd524535dd
    d5.....d4d
    d54532545d
    d45455454d
    d5351d535d
    d........d
    d53501535d
    d45455454d
    d54523545d
    d4.....d5d
    dd535425dd
    dddddddddd
}
set map [lreverse $map]
set rows [llength $map]
set cols [string length [lindex $map 0]]
set pair_row 6

# Pitches
# A channel of 6.32 um between units holds nine 0.3 um tracks on a 0.6 um
# pitch, clear of the units' own Metal2.
set pitch_x 27.0
set unit_half 10.34
set track_pitch 0.6

proc row_y {row} {
    global pair_row
    if {$row < $pair_row} { return [expr {3.0 * $row}] }
    if {$row == $pair_row} { return [expr {3.0 * $row + 0.8}] }
    return [expr {3.0 * $row + 2.95}]
}

# Tap row above a unit row; the pair row leaves room for its n-wells
proc tap_y {row} {
    global pair_row
    if {$row == $pair_row} { return [expr {[row_y $row] + 3.35}] }
    return [expr {[row_y $row] + 1.2}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Devices
set nunit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.0 l 20.0 topc 0 botc 1]
set punit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2.0 l 40.0 topc 0 botc 1 viagate 0]
load emedac_dac
units microns

# Each unit: row, column, flipped, drain, gate, source.
# A drain or source names its track, VSS ties it to the tap row above,
# and link joins it to the unit across the channel.
set units {}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set code [string index [lindex $map $row] $col]
        if {$code eq "d"} {
            lappend units [list $row $col 0 VSS VSS VSS]
        } elseif {[string is digit $code]} {
            lappend units [list $row $col 0 TAIL$code VBNA VSS]
        }
    }
}

# MN0: two stacks of two beside the pair
lappend units {6 1 0 VBN VBN link} {6 2 0 link VBN VSS}
lappend units {6 7 0 VBN VBN link} {6 8 0 link VBN VSS}

# Trickle: T1 to T5 left to right in row 2, T6 to T10 mirrored in row 10
# and running back, so that T5 and T6 meet on one track
lappend units {2 2 0 NOD1 VBNT link} {2 3 0 link VBNT link} {2 4 0 link VBNT link}
lappend units {2 5 0 link VBNT link} {2 6 0 link VBNT T5}
lappend units {10 6 1 T5 VBNT link} {10 5 1 link VBNT link} {10 4 1 link VBNT link}
lappend units {10 3 1 link VBNT link} {10 2 1 link VBNT VSS}

# Placement
foreach unit $units {
    lassign $unit row col flipped
    set orient [expr {$flipped ? "h" : "0"}]
    getcell $nunit $orient child 0 0 parent [expr {$col * $pitch_x}] [row_y $row]
}

# Reference pair
# Q1 and Q2 each span two columns, with Q2 mirrored so that both sources
# face the centre channel.
set pair_y [row_y $pair_row]
set q1_x [expr {3.5 * $pitch_x}]
set q2_x [expr {5.5 * $pitch_x}]
getcell $punit 0 child 0 0 parent $q1_x $pair_y
getcell $punit h child 0 0 parent $q2_x $pair_y

# Terminals on the channels
# Every drain or source that leaves its unit is a stub on Metal1 across the
# channel, at the height of the contacts, so stubs and links never cross.
set stub_low -0.055
set stub_high 0.245
set stubs {}
foreach unit $units {
    lassign $unit row col flipped drain gate source
    set left [expr {$flipped ? $source : $drain}]
    set right [expr {$flipped ? $drain : $source}]
    set x [expr {$col * $pitch_x}]
    lappend stubs [list $row [expr {$x - $unit_half}] right $left]
    lappend stubs [list $row [expr {$x + $unit_half}] left $right]
}
lappend stubs [list $pair_row [expr {$q1_x - 20.34}] right NOD1]
lappend stubs [list $pair_row [expr {$q2_x + 20.34}] left Q2D]

# Channel tracks
# A channel's nets from its left side come first, so that no two stubs
# in a row overlap.
proc channel_of {x side} {
    global pitch_x unit_half
    if {$side eq "right"} { return [expr {int(round(($x + $unit_half) / $pitch_x))}] }
    return [expr {int(round(($x - $unit_half) / $pitch_x)) + 1}]
}
set tracks [dict create]
foreach side {left right} {
    foreach stub $stubs {
        lassign $stub row x stub_side net
        if {$stub_side ne $side || $net in {VSS link}} { continue }
        set channel [channel_of $x $side]
        set key $channel,$net
        if {![dict exists $tracks $key]} {
            set slot [dict size [dict filter $tracks key $channel,*]]
            if {$slot > 8} { error "channel $channel is full" }
            set track_x [expr {($channel - 1) * $pitch_x + $unit_half + 0.6 + $slot * $track_pitch}]
            dict set tracks $key [list $track_x [row_y $row] [row_y $row]]
        }
        lassign [dict get $tracks $key] track_x low high
        set y [row_y $row]
        dict set tracks $key [list $track_x [expr {min($low, $y)}] [expr {max($high, $y)}]]
        if {$side eq "right"} {
            rect metal1 [expr {$track_x - 0.15}] [expr {$y + $stub_low}] $x [expr {$y + $stub_high}]
        } else {
            rect metal1 $x [expr {$y + $stub_low}] [expr {$track_x + 0.15}] [expr {$y + $stub_high}]
        }
        via via1 $track_x [expr {$y + 0.095}]
    }
}

# Links between units in series
foreach stub $stubs {
    lassign $stub row x side net
    if {$net ne "link" || $side ne "left"} { continue }
    set y [row_y $row]
    rect metal1 [expr {$x - 0.3}] [expr {$y + $stub_low}] [expr {$x + $pitch_x - 2 * $unit_half + 0.3}] [expr {$y + $stub_high}]
}

# Sources to VSS and dummies
# A source at VSS runs straight up to the tap row above; a dummy is covered
# with Metal1 from its gate contact to that tap row.
foreach unit $units {
    lassign $unit row col flipped drain gate source
    set x [expr {$col * $pitch_x}]
    set y [row_y $row]
    set top [expr {[tap_y $row] + 0.1}]
    if {$gate eq "VSS"} {
        rect metal1 [expr {$x - $unit_half}] [expr {$y - 0.73}] [expr {$x + $unit_half}] $top
    } elseif {$source eq "VSS"} {
        set edge [expr {$flipped ? $x - $unit_half : $x + $unit_half - 0.3}]
        rect metal1 $edge [expr {$y + 0.4}] [expr {$edge + 0.3}] $top
    }
}

# Tap rows and VSS rails
set left_edge [expr {-$unit_half - 4.5}]
set right_edge [expr {($cols - 1) * $pitch_x + $unit_half + 2.0}]
set vss_left [expr {$left_edge + 0.4}]
set vss_right [expr {$right_edge - 0.4}]
set tap_rows [list [expr {[row_y 0] - 1.8}]]
for {set row 0} {$row < $rows} {incr row} { lappend tap_rows [tap_y $row] }
foreach y $tap_rows {
    rect hvpsd [expr {-$unit_half}] $y [expr {($cols - 1) * $pitch_x + $unit_half}] [expr {$y + 0.3}]
    rect hvpsc [expr {-$unit_half + 0.07}] [expr {$y + 0.07}] [expr {($cols - 1) * $pitch_x + $unit_half - 0.07}] [expr {$y + 0.23}]
    rect metal1 [expr {$vss_left - 0.3}] [expr {$y + 0.02}] [expr {$vss_right + 0.3}] [expr {$y + 0.28}]
    via via1 $vss_left [expr {$y + 0.15}]
    via via1 $vss_right [expr {$y + 0.15}]
}
set bottom [lindex $tap_rows 0]
set top [expr {[lindex $tap_rows end] + 0.3}]
foreach x [list $vss_left $vss_right] {
    rect metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
}
port_label VSS metal2 [expr {$vss_left - 0.3}] $bottom [expr {$vss_left + 0.3}] [expr {$bottom + 0.6}]

# Gate lines
# Each row has its gate line on Metal3 over the gate contacts, and a second
# line over the tap row for units on another bias.
set gate_rails {VBNA -12.0 VBNT -12.9}
set lines [dict create]
foreach unit $units {
    lassign $unit row col flipped drain gate source
    if {$gate eq "VSS"} { continue }
    if {![dict exists $lines $row]} { dict set lines $row [list $gate] }
    set row_lines [dict get $lines $row]
    if {$gate ni $row_lines} { dict lappend lines $row $gate }
}
dict for {row row_lines} $lines {
    foreach gate $row_lines y [list [expr {[row_y $row] - 0.625}] [expr {[tap_y $row] + 0.15}]] {
        if {$gate eq ""} { continue }
        if {[dict exists $gate_rails $gate]} {
            set rail [dict get $gate_rails $gate]
            rect metal3 [expr {$rail - 0.3}] [expr {$y - 0.15}] [expr {($cols - 1) * $pitch_x}] [expr {$y + 0.15}]
            via via2 $rail $y
        } else {
            rect metal3 $unit_half [expr {$y - 0.15}] [expr {($cols - 1) * $pitch_x - $unit_half}] [expr {$y + 0.15}]
        }
        dict set line_y $row,$gate $y
    }
}
dict for {gate rail} $gate_rails {
    rect metal2 [expr {$rail - 0.3}] $bottom [expr {$rail + 0.3}] $top
    port_label $gate metal2 [expr {$rail - 0.3}] $bottom [expr {$rail + 0.3}] [expr {$bottom + 0.6}]
}
foreach unit $units {
    lassign $unit row col flipped drain gate source
    if {$gate eq "VSS"} { continue }
    set x [expr {$col * $pitch_x}]
    set y [dict get $line_y $row,$gate]
    if {$y > [row_y $row]} {
        rect metal2 [expr {$x - 0.15}] [expr {[row_y $row] - 0.7}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    via via2 $x $y
}

# Pair wiring
# Q1 is a diode, its gate joined to its drain beside the channel, and the
# gates of Q1 and Q2 meet under the centre channel.
rect metal1 [expr {$q1_x - 20.34}] [expr {$pair_y - 1.23}] [expr {$q1_x - 19.9}] [expr {$pair_y - 0.8}]
rect metal1 [expr {$q1_x + 19.9}] [expr {$pair_y - 1.23}] [expr {$q2_x - 19.9}] [expr {$pair_y - 1.02}]

# Pair wells and their taps
foreach x [list $q1_x $q2_x] {
    rect nwell [expr {$x - 20.96}] [expr {$pair_y - 1.525}] [expr {$x + 20.96}] [expr {$pair_y + 2.72}]
    rect hvnsd [expr {$x - 19.0}] [expr {$pair_y + 1.8}] [expr {$x + 19.0}] [expr {$pair_y + 2.1}]
    rect hvnsc [expr {$x - 18.93}] [expr {$pair_y + 1.87}] [expr {$x + 18.93}] [expr {$pair_y + 2.03}]
    rect metal1 [expr {$x - 18.98}] [expr {$pair_y + 1.82}] [expr {$x + 18.98}] [expr {$pair_y + 2.08}]
}

# Supply lines of the pair on Metal3, across the whole core
dict set line_y pair,VB1 $pair_y
dict set line_y pair,VDD [expr {$pair_y + 0.6}]
foreach net {VB1 VDD} {
    set y [dict get $line_y pair,$net]
    rect metal3 $left_edge [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
}
port_label VB1 metal3 $left_edge [expr {$pair_y - 0.15}] [expr {$left_edge + 0.6}] [expr {$pair_y + 0.15}]
port_label VDD metal3 [expr {$right_edge - 0.6}] [expr {$pair_y + 0.45}] $right_edge [expr {$pair_y + 0.75}]

# Sources and wells of the pair
# Each well tap has its own strap to its line, so that the well of Q1 is
# tied to VB1 by that strap alone.
proc strap {x from net} {
    global line_y
    set y [dict get $line_y pair,$net]
    via via1 $x $from
    rect metal2 [expr {$x - 0.15}] [expr {min($from, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($from, $y) + 0.15}]
    via via2 $x $y
}
via via2 [expr {$q1_x + 20.19}] [dict get $line_y pair,VB1]
via via2 [expr {$q2_x - 20.19}] [dict get $line_y pair,VDD]
strap [expr {$q1_x - 8.0}] [expr {$pair_y + 1.95}] VB1
strap [expr {$q2_x + 8.0}] [expr {$pair_y + 1.95}] VDD

# Buses on Metal3 above the core
set buses {TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 NOD1 Q2D VBN}
set bus_base [expr {$top + 1.0}]
set bus_span [dict create]
dict for {key track} $tracks {
    lassign [split $key ,] channel net
    lassign $track x low high
    set index [lsearch $buses $net]
    if {$index < 0} {
        rect metal2 [expr {$x - 0.15}] [expr {$low - 0.1}] [expr {$x + 0.15}] [expr {$high + 0.3}]
        continue
    }
    set y [expr {$bus_base + $index * 0.6}]
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 $x $y
    dict lappend bus_span $net $x
}
foreach net $buses {
    set y [expr {$bus_base + [lsearch $buses $net] * 0.6}]
    set xs [lsort -real [dict get $bus_span $net]]
    set x1 [expr {min([lindex $xs 0], 0.0) - 0.15}]
    rect metal3 $x1 [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    port_label $net metal3 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]
}

# VBN reaches its tracks along the pair row
foreach key [dict keys $tracks *,VBN] {
    set x [lindex [dict get $tracks $key] 0]
    set y [dict get $line_y $pair_row,VBN]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pair_y
    via via2 $x $y
}

# Output
select top cell
file mkdir build/layout
gds write build/layout/emedac_dac.gds
quit -noprompt
