# Emedac pixel: 100:1 mirror from one unit, switches and Cstg over them

drc off
units microns
cellname create emedac_pixel
load emedac_pixel

# Unit map, bottom row first
# 1 is a unit of P1, 2 a unit of P2 and d a dummy. P1 and P2 alternate
# like a chessboard, so both have their centroid at the array's centre,
# and a dummy ends every row.
set map {
    d12121d
    d21212d
    d21212d
    d12121d
}
set rows [llength $map]
set cols [string length [lindex $map 0]]

# Pitches
# A column pitch of 5.2 um keeps the middle unit within 20 um of the
# taps at both ends of the rows (LU.a). Below each row a channel collects
# its sources and drains.
set pitch_x 5.2
set pitch_y 4.3
set x0 5.2
set y0 15.0
set contact_x 1.825

# Channel tracks
# N2 swings by more than a volt when SCAND_N rises, and any capacitance
# from it to the inner nodes of P1 pushes charge into the OLED while its
# current is held. So P1 runs on Metal3 over the two VDD tracks on
# Metal2, which shield it from the N2 stubs on Metal1 below, and N2 runs
# on Metal2 between the VDD tracks, away from P1 and from the gate strap
# of the next row. P1 drops to its tracks from pads just below the row.
set track_y {pad -1.1 upper -1.8 N2 -2.5 lower -3.1}

proc unit_x {col} {
    global x0 pitch_x
    return [expr {$x0 + $col * $pitch_x}]
}

proc row_y {row} {
    global y0 pitch_y
    return [expr {$y0 + $row * $pitch_y}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via with its two metals; the pads keep lone metal above 0.144 um2
proc via {layer x y {pad 0.2}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Devices
# Dummies have no via on the gate, since their Metal1 covers the whole unit.
set unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.82 l 3.27 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]
set dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.82 l 3.27 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set p3 [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 2.0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]
set p4 [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2.0 l 0.45 topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]

# The generator stops at 30 um, but the kit allows a MIM up to 5625 um2
set cs [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40 wmax 40 lmax 40]
load emedac_pixel
units microns

# Units and their nets
# P1 snakes through the array, left to right in even rows and back in
# odd ones, so that it climbs from row to row at one end and its inner
# nodes stay short. Sources face the way P1 runs in that row, for P2
# too, so half of each device conducts either way.
set units {}
set entries {}
set chain 0
for {set row 0} {$row < $rows} {incr row} {
    set flipped [expr {$row % 2}]
    set order {}
    for {set col 0} {$col < $cols} {incr col} {
        if {$flipped} { set order [linsert $order 0 $col] } else { lappend order $col }
    }
    foreach col $order {
        set source VDD
        switch [string index [lindex $map $row] $col] {
            d { set kind dummy; set drain VDD }
            2 { set kind unit; set drain N2 }
            1 {
                set kind unit
                if {$chain > 0} { set source S$chain }
                if {$chain > 0 && ![dict exists $entries $row]} { dict set entries $row $source }
                incr chain
                set drain [expr {$chain == 10 ? "ANODE" : "S$chain"}]
            }
        }
        if {$flipped} {
            lappend units [list $row $col $kind $drain $source]
        } else {
            lappend units [list $row $col $kind $source $drain]
        }
    }
}

foreach item $units {
    lassign $item row col kind
    getcell [set $kind] 0 child 0 0 parent [unit_x $col] [row_y $row]
}

# Dummies are covered with Metal1 from their contacts to their gate
foreach item $units {
    lassign $item row col kind
    if {$kind ne "dummy"} { continue }
    set x [unit_x $col]
    set y [row_y $row]
    rect metal1 [expr {$x - 1.955}] [expr {$y - 0.435}] [expr {$x + 1.955}] [expr {$y + 0.64}]
}

# Stubs to the channel
# Each source and drain drops on Metal1 into the channel below, where
# Metal1 crosses the other tracks freely.
set terminals [dict create]
foreach item $units {
    lassign $item row col kind left right
    set x [unit_x $col]
    dict lappend terminals $row,$left [expr {$x - $contact_x}]
    dict lappend terminals $row,$right [expr {$x + $contact_x}]
}

proc stub {x row_top track} {
    rect metal1 [expr {$x - 0.13}] [expr {$track - 0.15}] [expr {$x + 0.13}] $row_top
    via via1 $x $track 0.15
}

proc channel_y {row name} {
    global track_y
    return [expr {[row_y $row] + [dict get $track_y $name]}]
}

# VDD and N2 on Metal2
# The N2 tracks reach out to a riser over the second column, clear of
# every P1 link and climb.
set n2_x [unit_x 1]
dict for {key ends} $terminals {
    lassign [split $key ,] row net
    if {$net ni {VDD N2}} { continue }
    if {$net eq "N2"} { lappend ends $n2_x }
    set xs [lsort -real $ends]
    set track [channel_y $row [expr {$net eq "VDD" ? "upper" : "N2"}]]
    foreach x $xs { stub $x [expr {[row_y $row] - 0.435}] $track }
    hline metal2 [lindex $xs 0] [lindex $xs end] $track
}

# P1 pads
dict for {key ends} $terminals {
    lassign [split $key ,] row net
    if {$net in {VDD N2}} { continue }
    set pad [channel_y $row pad]
    foreach x $ends {
        stub $x [expr {[row_y $row] - 0.435}] $pad
        via via2 $x $pad
    }
}

# P1 links on Metal3
# A link joins the drain of one unit to the source of the next in the
# same row. The end of a row has a single pad, the exit, which climbs to
# the entry of the next row.
set exits [dict create]
set links [dict create]
dict for {key ends} $terminals {
    lassign [split $key ,] row net
    if {$net in {VDD N2}} { continue }
    if {[llength $ends] == 2} {
        set xs [lsort -real $ends]
        set track [channel_y $row upper]
        foreach x $xs { vline metal3 $x [channel_y $row pad] $track }
        hline metal3 [lindex $xs 0] [lindex $xs end] $track
        dict lappend links $row $xs
    } elseif {![dict exists $entries $row] || [dict get $entries $row] ne $net} {
        dict set exits $net [list [lindex $ends 0] [channel_y $row pad]]
    }
}

# Taps
# Columns of n-taps close both ends of the rows. They sit 0.8 um from
# the dummies, clear of the pSD that the generator draws 0.4 um beyond
# the diffusion.
set tap_left [expr {[unit_x 0] - 1.975 - 0.8 - 0.15}]
set tap_right [expr {[unit_x [expr {$cols - 1}]] + 1.975 + 0.8 + 0.15}]
set y4 [expr {[row_y [expr {$rows - 1}]] + 4.6}]
set tap_bottom [expr {[channel_y 0 lower] - 0.4}]
set tap_top [expr {$y4 + 0.9}]
foreach x [list $tap_left $tap_right] {
    rect hvnsd [expr {$x - 0.15}] $tap_bottom [expr {$x + 0.15}] $tap_top
    rect hvnsc [expr {$x - 0.08}] [expr {$tap_bottom + 0.07}] [expr {$x + 0.08}] [expr {$tap_top - 0.07}]
    rect metal1 [expr {$x - 0.13}] [expr {$tap_bottom + 0.02}] [expr {$x + 0.13}] [expr {$tap_top - 0.02}]
}
rect nwell [expr {$tap_left - 0.77}] [expr {$tap_bottom - 0.7}] [expr {$tap_right + 0.77}] [expr {$tap_top + 0.7}]

# VDD
# Both VDD tracks run from tap to tap and go up to the bottom plate of
# Cstg at both ends. The upper one is drawn wider than the P1 links over
# it, so that the N2 stubs below do not reach their edges.
for {set row 0} {$row < $rows} {incr row} {
    foreach name {upper lower} {
        set y [channel_y $row $name]
        hline metal2 $tap_left $tap_right $y
        foreach x [list $tap_left $tap_right] {
            via via1 $x $y 0.15
            via via2 $x $y
            via via3 $x $y
            via via4 $x $y
        }
    }
    set y [channel_y $row upper]
    rect metal2 $tap_left [expr {$y - 0.22}] $tap_right [expr {$y + 0.22}]
}
set vdd_y [channel_y 0 lower]
vline metal3 $tap_left 0.15 $vdd_y
port_label VDD metal3 [expr {$tap_left - 0.15}] 0 [expr {$tap_left + 0.15}] 0.6

# P1 from row to row
# The exit rises on Metal3 to the entry track of the next row, which
# runs to its first source. The entry shares the upper track with the
# links where they leave it room and takes the lower one otherwise.
dict for {row net} $entries {
    if {![dict exists $exits $net]} { continue }
    lassign [dict get $exits $net] x low
    set first [lindex [dict get $terminals $row,$net] 0]
    set name upper
    if {[dict exists $links $row]} {
        foreach span [dict get $links $row] {
            lassign $span left right
            if {max($first, $x) + 0.8 > $left && min($first, $x) - 0.8 < $right} { set name lower }
        }
    }
    set high [channel_y $row $name]
    vline metal3 $first [channel_y $row pad] $high
    hline metal3 $first $x $high
    vline metal3 $x $low $high
}

# Switches
# P3 and P4 sit in a row of their own above the array, in the same well,
# with N1, N2 and DATA on the tracks below them.
set p3_x [unit_x 2]
set p4_x [unit_x 4]
set n1_y [expr {$y4 - 1.6}]
set n2_y [expr {$y4 - 2.2}]
set data_y [expr {$y4 - 2.8}]
getcell $p3 0 child 0 0 parent $p3_x $y4
getcell $p4 0 child 0 0 parent $p4_x $y4
stub [expr {$p3_x - 1.19}] [expr {$y4 - 0.175}] $n1_y
stub [expr {$p3_x + 1.19}] [expr {$y4 - 0.175}] $n2_y
stub [expr {$p4_x - 0.415}] [expr {$y4 - 1.025}] $n2_y
stub [expr {$p4_x + 0.415}] [expr {$y4 - 1.025}] $data_y

# N2
# The rows of P2 drains meet on Metal4, and the switches come down to
# the top row over the middle column, where no link runs below.
set top_n2 [channel_y [expr {$rows - 1}] N2]
for {set row 0} {$row < $rows} {incr row} {
    via via2 $n2_x [channel_y $row N2]
    via via3 $n2_x [channel_y $row N2]
}
vline metal4 $n2_x [channel_y 0 N2] $top_n2
set switch_x [unit_x 3]
hline metal2 [expr {$p3_x + 1.19}] [expr {$p4_x - 0.415}] $n2_y
foreach y [list $top_n2 $n2_y] {
    via via2 $switch_x $y
    via via3 $switch_x $y
}
vline metal4 $switch_x $top_n2 $n2_y

# N1
# The gates of each row share a Metal2 strap, which runs out to a Metal3
# line beside the array. That line goes up to a Metal5 island that
# TopMetal1 reaches from the top plate of Cstg.
set n1_x 43.3
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    rect metal2 [expr {[unit_x 1] - 1.525}] [expr {$y + 0.39}] [expr {$n1_x + 0.15}] [expr {$y + 0.68}]
    via via2 $n1_x [expr {$y + 0.535}] 0.15
}
hline metal2 [expr {$p3_x - 1.19}] $n1_x $n1_y
via via2 $n1_x $n1_y 0.15
vline metal3 $n1_x [expr {[row_y 0] + 0.535}] $n1_y

# Cstg
# The bottom plate on Metal5 is VDD, the top plate N1.
set cs_x 20.8
set cs_y 22.5
getcell $cs 0 child 0 0 parent $cs_x $cs_y
set island_y [expr {$cs_y - 1.3}]
via via3 $n1_x [expr {$island_y + 0.8}]
via via4 $n1_x [expr {$island_y + 0.8}]
rect metal5 [expr {$cs_x + 21.2}] $island_y 44.6 [expr {$island_y + 2.6}]
rect metal6 [expr {$cs_x + 19.2}] $island_y 44.6 [expr {$island_y + 2.6}]
rect via5 [expr {$n1_x - 0.31}] [expr {$island_y + 1.49}] [expr {$n1_x + 0.31}] [expr {$island_y + 2.11}]

# Pins
# Gates and DATA leave at the top edge, VDD at the bottom.
set edge 45.0
rect metal2 [expr {$p3_x - 0.15}] [expr {$y4 + 0.13}] [expr {$p3_x + 0.15}] $edge
rect metal2 [expr {$p4_x - 0.15}] [expr {$y4 + 0.98}] [expr {$p4_x + 0.15}] $edge
port_label SCAN_N metal2 [expr {$p3_x - 0.15}] [expr {$edge - 0.6}] [expr {$p3_x + 0.15}] $edge
port_label SCAND_N metal2 [expr {$p4_x - 0.15}] [expr {$edge - 0.6}] [expr {$p4_x + 0.15}] $edge

set data_x 29.0
hline metal2 [expr {$p4_x + 0.415}] $data_x $data_y
via via2 $data_x $data_y
rect metal3 [expr {$data_x - 0.15}] [expr {$data_y - 0.15}] [expr {$data_x + 0.15}] $edge
port_label DATA metal3 [expr {$data_x - 0.15}] [expr {$edge - 0.6}] [expr {$data_x + 0.15}] $edge

lassign [dict get $exits ANODE] anode_x anode_y
rect metal3 [expr {$anode_x - 0.15}] [expr {$anode_y - 0.15}] [expr {$anode_x + 0.15}] $edge
port_label ANODE metal3 [expr {$anode_x - 0.15}] [expr {$edge - 0.6}] [expr {$anode_x + 0.15}] $edge

# Outline
box values 0 0 $edge $edge
units internal
property FIXED_BBOX [box values]
units microns

# Output
select top cell
file mkdir build/layout
gds write build/layout/emedac_pixel.gds
quit -noprompt
