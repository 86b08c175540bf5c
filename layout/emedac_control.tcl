# Emedac bias control: latch, off chain, release delay, hold, start-up and timer

drc off
units microns
cellname create emedac_control
load emedac_control

# Devices: name, type, w, l, drain, gate, source, bulk
# S3 is drawn as three parallel 2 um devices to keep the rows low.
set devices {
    E1p p 2.0 0.45 en_b EN VDDL VDDL
    E1n n 1.0 0.45 en_b EN VSS VSS
    La n 2.0 0.45 latch_b EN VSS VSS
    Lb n 2.0 0.45 on en_b VSS VSS
    Lc p 0.3 1.0 latch_b on VDD VDD
    Ld p 0.3 1.0 on latch_b VDD VDD
    B1p p 1.0 0.45 on_b on on_p VDD
    B1s p 1.0 0.45 on_p started VDD VDD
    B1n n 0.5 0.45 on_b on VSS VSS
    B1m n 0.5 0.45 on_b started VSS VSS
    B2p p 1.0 0.45 off_slow_b on_b VDD VDD
    B2n n 0.3 20.0 off_slow_b on_b VSS VSS
    B3p p 1.0 0.45 off off_slow_b VDD VDD
    B3n n 0.5 0.45 off off_slow_b VSS VSS
    PG p 1.0 0.45 VCASD off Q2D VDD
    CL n 0.5 0.45 VCASD off VSS VSS
    CV n 0.5 0.45 VCAS off VSS VSS
    DU n 1.0 20.0 delay_unit VBN VSS VSS
    DC n 1.0 2.0 delay_cas VCAS delay_unit VSS
    DS1 n 0.5 0.45 delay rel_b delay_cas VSS
    DS2 n 0.5 0.45 VDD rel delay_cas VSS
    DR p 0.5 0.45 delay on VDD VDD
    DK n 0.3 2.0 delay rel VSS VSS
    D4p p 0.3 10.0 delay_x1 delay VDD VDD
    D4n n 0.3 10.0 delay_x1 delay VSS VSS
    D5p p 0.5 0.45 delay_x2 delay_x1 VDD VDD
    D5n n 0.5 0.45 delay_x2 delay_x1 VSS VSS
    D6p p 0.5 10.0 rel delay_x2 VDD VDD
    D6n n 0.5 10.0 rel delay_x2 VSS VSS
    D7p p 0.5 10.0 rel_b rel VDD VDD
    D7n n 0.5 10.0 rel_b rel VSS VSS
    G1a p 1.0 0.45 wake_p rel VDD VDD
    G1b p 1.0 0.45 wake_b started wake_p VDD
    G1c n 0.5 0.45 wake_b rel VSS VSS
    G1d n 0.5 0.45 wake_b started VSS VSS
    G2a p 0.3 20.0 hold_p on_b VDD VDD
    G2b p 0.3 20.0 hold wake_b hold_p VDD
    G2c n 0.5 0.45 hold on_b VSS VSS
    G2d n 0.5 0.45 hold wake_b VSS VSS
    G3p p 1.0 0.45 hold_b hold VDD VDD
    G3n n 0.3 40.0 hold_b hold VSS VSS
    XH1 n 0.5 0.5 VBN hold VBNA VSS
    XH2 n 0.5 0.5 VBNA hold VBNT VSS
    XHD n 0.5 0.5 VBNA hold_b VBNA VSS
    S1 p 0.5 0.45 su_p on_b VDD VDD
    S2 p 0.3 60.0 su VSS su_p VDD
    S3a n 2.0 1.0 su VBNA VSS VSS
    S3b n 2.0 1.0 su VBNA VSS VSS
    S3c n 2.0 1.0 su VBNA VSS VSS
    S4 n 0.5 0.45 su on_b VSS VSS
    S5 n 0.3 2.0 NOD1 su VSS VSS
    F1a p 1.0 0.45 started_p1 su VDD VDD
    F1b p 1.0 0.45 started_b started started_p1 VDD
    F1c n 0.5 0.45 started_b su started_n VSS
    F1d n 0.5 0.45 started_b started VSS VSS
    F1e n 0.5 0.45 started_n on VSS VSS
    F1f p 1.0 0.45 started_p1 on VDD VDD
    F2a p 1.0 0.45 started_p2 done VDD VDD
    F2b p 1.0 0.45 started started_b started_p2 VDD
    F2c n 0.5 0.45 started done VSS VSS
    F2d n 0.5 0.45 started started_b VSS VSS
    TBp p 1.0 0.45 run_timer started_b VDD VDD
    TBn n 0.5 0.45 run_timer started_b VSS VSS
    TR p 0.5 0.45 timer run_timer VDD VDD
    TS1 n 0.5 0.45 timer run_timer timer_top VSS
    TS2 n 0.5 0.45 VDD started_b timer_top VSS
    TU1 n 0.5 20.0 timer_top VBN timer1 VSS
    TU2 n 0.5 20.0 timer1 VBN timer2 VSS
    TU3 n 0.5 20.0 timer2 VBN timer3 VSS
    TU4 n 0.5 20.0 timer3 VBN timer4 VSS
    TU5 n 0.5 20.0 timer4 VBN VSS VSS
    TIp p 0.3 10.0 done timer VDD VDD
    TIn n 0.3 10.0 done timer VSS VSS
}

# Rows, bottom first
# ptap and ntap are tap columns on VSS and VDD, ltap an n-tap on VDDL.
# A gap leaves room where a well ends, and wide parts the VDDL well of
# E1p from the VDD wells by more than the 1.8 um that NW.b1 asks for.
# Devices of 10 um and longer carry their own tap strip under the gate,
# so that no diffusion is more than 20 um from a tap (LU.a, LU.b).
# XH1, XH2 and XHD end row 4 side by side and unflipped, so that their
# charge injection matches.
set rows {
    {TU1 TU2 TIn TS1 TS2 TBn}
    {TU3 TU4 D7n F2c F2d F1d}
    {TU5 DU DC DK D4n}
    {G3n D6n DS1 DS2 D5n G1c}
    {B2n S3a S3b S3c S5 G1d G2c ptap G2d B1n B1m B3n CL CV S4 F1c XH1 XH2 XHD}
    {ltap E1p wide ptap E1n La Lb F1e gap F1a F1b F1f F2a F2b TBp TR ntap}
    {G2a G2b D4p S1 G3p B2p B3p}
    {D6p D7p TIp Lc Ld B1p B1s PG DR D5p G1a G1b}
    {S2}
}

# Outline width and the pitch of tracks and trunks
# The rows end near 63 um; the rest of the width carries CT on its own.
set width 86.0
set pitch 0.6
set item_gap 0.8
set strip_min 10.0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {pad 0.15}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Device cells
set cells [dict create]
set caps [dict create]
foreach {name type w l drain gate source bulk} $devices {
    set key $type/$w/$l
    if {![dict exists $cells $key]} {
        set generator [expr {$type eq "p" ? "sg13g2::sg13_hv_pmos" : "sg13g2::sg13_hv_nmos"}]
        dict set cells $key [magic::gencell_makecell $generator w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    dict set device $name [list $type $w $l $drain $gate $source $bulk [dict get $cells $key]]
}
foreach size {5 20 22} {
    dict set caps $size [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
}
load emedac_control
units microns

# Placement along the rows
# An item is a device, a tap or a gap; x is its centre and half the
# width of its diffusion.
set tap_half 0.15
set placed {}
set row_index 0
foreach row $rows {
    set x 1.0
    foreach item $row {
        switch $item {
            gap { set x [expr {$x + 1.0}]; continue }
            wide { set x [expr {$x + 2.6}]; continue }
            ptap - ntap - ltap { set half $tap_half }
            default { set half [expr {[lindex [dict get $device $item] 2] / 2.0 + 0.34}] }
        }
        set x [expr {$x + $half}]
        lappend placed [list $row_index $item $x $half]
        set x [expr {$x + $half + $item_gap}]
    }
    if {$x - $item_gap > $width - 1.0} { error "row $row_index is [expr {$x - $item_gap}] um long" }
    incr row_index
}
set row_count $row_index

# Terminals
# Every source and drain drops on Metal1 to the channel below its row
# (channel 2r), every gate rises to the channel above it (2r + 1).
# A point is channel, net, x and the kind of landing.
set points {}
proc point {channel net x kind {owner ""}} {
    global points
    lappend points [list $channel $net $x $kind $owner]
}
foreach item $placed {
    lassign $item row name x half
    switch $name {
        ptap { point [expr {2 * $row}] VSS $x tap; continue }
        ntap { point [expr {2 * $row}] VDD $x tap; continue }
        ltap { point [expr {2 * $row}] VDDL $x tap; continue }
    }
    lassign [dict get $device $name] type w l drain gate source
    set offset [expr {$l / 2.0 + 0.19}]
    point [expr {2 * $row}] $drain [expr {$x - $offset}] sd $name
    point [expr {2 * $row}] $source [expr {$x + $offset}] sd $name
    if {$name ne "DC"} { point [expr {2 * $row + 1}] $gate $x gate $name }
    if {$l >= $strip_min} {
        point [expr {2 * $row}] [expr {$type eq "p" ? "VDD" : "VSS"}] $x strip $name
    }
}

# DC gate
# The strap to VCAS is drawn on its own further down, and both VCAS and
# VBN are made to run over the gate in the channel above DC.
foreach item $placed {
    lassign $item row name x
    if {$name eq "DC"} {
        set dc_x $x
        set dc_row $row
        point [expr {2 * $row + 1}] VCAS $x pass
        point [expr {2 * $row + 1}] VBN $x pass
    }
}

# Supply trunks
# VDD and VSS each get three fixed columns, so that their tracks stay
# short and every capacitor plate has a supply column under it. The
# fourth VSS column is for CT.
set supply_columns {VSS {10.2 31.2 52.2 74.0} VDD {10.8 31.8 52.8}}

# Shielded nets
# VBN, VBNA and VBNT float on their capacitors while the channel is off,
# and a femtofarad from a switching net moves them by millivolts. NOD1
# is the slow gate of the bias mirror, and a kick from wake_b on it
# shows up as a bias error that takes tens of microseconds to decay.
# VCASD carries only Q2's LSB current and sits one long diode above VBN,
# so any charge coupled into it ends up on VBN. VCAS has a follower
# behind it and needs its shields less, but they keep the release nets
# off the cascode gates of the array.
# Each group takes its own tracks with a VSS shield track on each side,
# and each trunk a VSS shield column on each side.
set groups {{VBN VBNA VBNT} {NOD1} {VCASD} {VCAS}}
set shielded [concat {*}$groups]

# Capacitors: name, size, top net, bottom net, centre, island side and
# channel of the island
# CTM and CD are stacked on the left over the rows, the small ones in
# two columns further right. CT sits right of the rows, more than 5 um
# from every other TopMetal1, because the plates of CD and CTM swing by
# volts. A centre height of auto puts the plate centre on the island.
# The bottom plate drops onto the supply column at the centre x.
set capacitors {
    CTM 22 timer VSS 12.5 12.5 e 1
    CT 20 VBNT VSS 74.0 auto w 8
    CD 22 delay VSS 12.5 auto e 12
    HBC 5 hold_b VSS 31.2 auto e 6
    B2c 5 off_slow_b VSS 31.2 auto e 8
    HC 5 hold VSS 31.2 auto e 10
    CS 5 started VSS 31.2 auto e 12
    CON 5 on VSS 52.2 auto e 11
    CLB 5 latch_b VDD 52.8 auto e 14
}
set stacks {}
foreach {name size net bottom cx cy side island_channel} $capacitors {
    set half [expr {$size / 2.0}]
    set island_x [expr {$side eq "e" ? $cx + $half + 1.13 : $cx - $half - 1.13}]
    point $island_channel $net $island_x stack
    lappend stacks [list $island_x $island_channel $net]
}

# Pins on Metal3 at the edges
# Pins on one edge go to different channels, so that their pads stay
# apart.
# VBNT comes first, to keep its pin in the channel of XH2 and CT. VCAS
# goes ahead of VCASD, which pushes VCASD's pin up to channel 12 and
# leaves channel 14 to Q2D. Q2D is as quiet as VCASD while PG conducts,
# and its pin in channel 12 would run beside off.
set pins {
    right {VBNT NOD1 Q2D VBNA VCAS VCASD VBN}
    left {EN VDDL VDD VSS}
}
set pin_channel [dict create]
dict for {edge nets} $pins {
    set used {}
    set pin_x [expr {$edge eq "right" ? $width - 0.3 : 0.3}]
    foreach net $nets {
        set channels {}
        foreach p $points {
            lassign $p channel name
            if {$name eq $net && $channel ni $used && $channel ni $channels} { lappend channels $channel }
        }
        set channels [lsort -integer $channels]
        if {[llength $channels] == 0} {
            foreach p $points {
                lassign $p channel name
                if {$name eq $net} { lappend channels $channel }
            }
            set home [lindex [lsort -integer $channels] 0]
            for {set step 1} {$step < 20} {incr step} {
                foreach candidate [list [expr {$home - $step}] [expr {$home + $step}]] {
                    if {$candidate >= 0 && $candidate < 2 * $row_count && $candidate ni $used} { break }
                    set candidate ""
                }
                if {$candidate ne ""} { break }
            }
            set channels [list $candidate]
        }
        if {$net in {VDD VSS}} {
            set channel [lindex $channels [expr {[llength $channels] / 2}]]
        } else {
            set channel [lindex $channels 0]
        }
        foreach near [list [expr {$channel - 1}] [expr {$channel + 1}]] { lappend used $near }
        lappend used $channel
        dict set pin_channel $net [list $channel $edge]
        point $channel $net $pin_x pin
    }
}

# Trunks on Metal3
# A net found in more than one channel gets a vertical trunk. Trunks and
# stack pads never share a column where their channel spans overlap.
set reserved {}
dict for {net xs} $supply_columns {
    foreach x $xs { lappend reserved [list $x 0 [expr {2 * $row_count}]] }
}
foreach stack $stacks {
    lassign $stack x channel
    lappend reserved [list $x $channel $channel]
}
proc free_column {x low high} {
    global reserved
    foreach other $reserved {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < 0.59 && $low <= $ohigh && $olow <= $high} { return 0 }
    }
    return 1
}
proc place_trunk {preferred low high {shielded 0}} {
    global pitch width reserved
    set base [expr {1.8 + round(($preferred - 1.8) / $pitch) * $pitch}]
    set offsets [expr {$shielded ? [list 0 -$pitch $pitch] : 0}]
    for {set step 0} {$step < 200} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$base + $sign * $step * $pitch}]
            if {$x < 1.8 || $x > $width - 1.8} { continue }
            set free 1
            foreach offset $offsets {
                if {![free_column [expr {$x + $offset}] $low $high]} { set free 0 }
            }
            if {$free} {
                foreach offset $offsets {
                    lappend reserved [list [expr {$x + $offset}] $low $high]
                }
                return $x
            }
        }
    }
    error "no column for a trunk near $preferred"
}

set spans [dict create]
foreach p $points {
    lassign $p channel net x kind
    if {![dict exists $spans $net]} {
        dict set spans $net [list $channel $channel {}]
    }
    lassign [dict get $spans $net] low high xs
    if {$kind ne "pin"} { lappend xs $x }
    dict set spans $net [list [expr {min($low, $channel)}] [expr {max($high, $channel)}] $xs]
}
set trunks $supply_columns
dict for {net span} $spans {
    lassign $span low high xs
    if {$low == $high || $net in {VSS VDD}} { continue }
    set xs [lsort -real $xs]
    dict lappend trunks $net [place_trunk [lindex $xs [expr {[llength $xs] / 2}]] $low $high [expr {$net in $shielded}]]
}
dict for {net xs} $trunks {
    lassign [dict get $spans $net] low high
    foreach x $xs {
        for {set channel $low} {$channel <= $high} {incr channel} {
            if {[llength [lsearch -all -index 1 [lsearch -all -inline -index 0 $points $channel] $net]] > 0} {
                point $channel $net $x trunk
            }
        }
    }
}

# Tracks on Metal2
# Left-edge packing, one net per track segment, with the segments kept
# at least 0.6 um long for the Metal2 area rule.
# The shielded nets of a channel sit on the row side between shield
# tracks, so that only their own stubs reach them. A shield runs 1 um
# past the shielded segments and on to the nearest VSS column.
set channel_count [expr {2 * $row_count}]
set track_of [dict create]
set segments [dict create]
set track_count [dict create]
set vss_columns [dict get $supply_columns VSS]
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set extent [dict create]
    foreach p [lsearch -all -inline -index 0 $points $channel] {
        lassign $p channel net x
        if {![dict exists $extent $net]} { dict set extent $net [list $x $x] }
        lassign [dict get $extent $net] x1 x2
        dict set extent $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
    set intervals {}
    set quiet {}
    dict for {net span} $extent {
        lassign $span x1 x2
        if {$x2 - $x1 < 0.3} { set x2 [expr {$x1 + 0.3}] }
        if {$net in $shielded} {
            lappend quiet $net
            dict set segments $channel,$net [list $x1 $x2]
        } else {
            lappend intervals [list $net $x1 $x2]
        }
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.75 > $x1} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        dict set track_of $channel,$net $track
        dict set segments $channel,$net [list $x1 $x2]
    }
    set count [llength $ends]

    if {[llength $quiet] > 0} {
        set tracks shield_0
        foreach members $groups {
            set present [lmap net $members { if {$net ni $quiet} continue; set net }]
            if {[llength $present] > 0} { lappend tracks {*}$present shield_[llength $tracks] }
        }
        set size [llength $tracks]
        set first [expr {$channel % 2 ? 0 : $count}]
        if {$channel % 2} {
            dict for {key track} $track_of {
                if {[lindex [split $key ,] 0] == $channel} { dict set track_of $key [expr {$track + $size}] }
            }
        }
        set low 1e9
        set high -1e9
        foreach net $quiet {
            lassign [dict get $segments $channel,$net] x1 x2
            set low [expr {min($low, $x1 - 1.0)}]
            set high [expr {max($high, $x2 + 1.0)}]
        }
        set low [expr {max($low, 0.3)}]
        set high [expr {min($high, $width - 0.3)}]
        set inside 0
        foreach x $vss_columns {
            if {$x >= $low + 0.3 && $x <= $high - 0.3} { set inside 1 }
        }
        if {!$inside} {
            set distances [lmap x $vss_columns { list [expr {min(abs($x - $low), abs($x - $high))}] $x }]
            set nearest [lindex [lsort -real -index 0 $distances] 0 1]
            set low [expr {min($low, $nearest - 0.3)}]
            set high [expr {max($high, $nearest + 0.3)}]
        }
        for {set index 0} {$index < $size} {incr index} {
            set net [lindex $tracks $index]
            dict set track_of $channel,$net [expr {$first + $index}]
            if {[string match shield_* $net]} { dict set segments $channel,$net [list $low $high] }
        }
        incr count $size
    }
    dict set track_count $channel $count
}

# Vertical extents of each row
# Depth below the row centre of the lowest Metal1, height of the gate
# Metal1, and the outer edges of diffusion and wells.
set extents [dict create]
foreach item $placed {
    lassign $item row name x half
    if {$name in {ptap ntap ltap}} {
        set metal 0.4; set gate_top 0.4; set low 0.45; set high 0.45
        if {$name ne "ptap"} { set low 1.1; set high 1.1 }
    } else {
        lassign [dict get $device $name] type w l
        set metal [expr {max($w / 2.0 + 0.03, 0.2)}]
        set gate_top [expr {$w / 2.0 + 0.325}]
        set low [expr {$w / 2.0 + ($type eq "p" ? 0.7 : 0.0)}]
        set high [expr {$w / 2.0 + ($type eq "p" ? 0.7 : 0.45)}]
        if {$l >= $strip_min} {
            set metal [expr {$w / 2.0 + 0.98}]
            set low [expr {$w / 2.0 + 1.0 + ($type eq "p" ? 0.7 : 0.0)}]
        }
    }
    foreach {field value} [list metal $metal gate $gate_top low $low high $high] {
        if {![dict exists $extents $row,$field] || [dict get $extents $row,$field] < $value} {
            dict set extents $row,$field $value
        }
    }
}

# Rows and channels from the bottom up
set cursor 1.0
set band_top -100.0
for {set row 0} {$row < $row_count} {incr row} {
    set below [dict get $track_count [expr {2 * $row}]]
    set above [dict get $track_count [expr {2 * $row + 1}]]
    set first [expr {$cursor + 0.15}]
    dict set channel_y [expr {2 * $row}] $first
    set y [expr {$first + ($below - 1) * $pitch + 0.45 + [dict get $extents $row,metal]}]
    set y [expr {max($y, $band_top + 1.6 + [dict get $extents $row,low])}]
    dict set row_y $row $y
    set first [expr {$y + [dict get $extents $row,gate] + 0.45}]
    dict set channel_y [expr {2 * $row + 1}] $first
    set cursor [expr {$first + ($above - 1) * $pitch + 0.6}]
    set band_top [expr {$y + [dict get $extents $row,high]}]
}
set height [expr {ceil(max($cursor, $band_top) + 0.6)}]
proc track_y {channel net} {
    global channel_y track_of pitch
    return [expr {[dict get $channel_y $channel] + [dict get $track_of $channel,$net] * $pitch}]
}

# Devices and taps
foreach item $placed {
    lassign $item row name x half
    set y [dict get $row_y $row]
    if {$name in {ptap ntap ltap}} {
        set diffusion [expr {$name eq "ptap" ? "hvpsd" : "hvnsd"}]
        set contact [expr {$name eq "ptap" ? "hvpsc" : "hvnsc"}]
        rect $diffusion [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.45}]
        rect $contact [expr {$x - 0.08}] [expr {$y - 0.38}] [expr {$x + 0.08}] [expr {$y + 0.38}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
        continue
    }
    lassign [dict get $device $name] type w l drain gate source bulk cell
    getcell $cell 0 child 0 0 parent $x $y
    if {$l >= $strip_min} {
        set diffusion [expr {$type eq "p" ? "hvnsd" : "hvpsd"}]
        set contact [expr {$type eq "p" ? "hvnsc" : "hvpsc"}]
        set strip [expr {$l / 2.0 - 0.6}]
        set strip_y [expr {$y - $w / 2.0 - 0.85}]
        rect $diffusion [expr {$x - $strip}] [expr {$strip_y - 0.15}] [expr {$x + $strip}] [expr {$strip_y + 0.15}]
        rect $contact [expr {$x - $strip + 0.07}] [expr {$strip_y - 0.08}] [expr {$x + $strip - 0.07}] [expr {$strip_y + 0.08}]
        rect metal1 [expr {$x - $strip + 0.02}] [expr {$strip_y - 0.13}] [expr {$x + $strip - 0.02}] [expr {$strip_y + 0.13}]
    }
}

# N-wells
# One well per run of PMOS and n-taps in a row; E1p and its tap sit in a
# well of their own on VDDL, 2.6 um from the rest.
set run {}
lappend placed {end}
foreach item $placed {
    lassign $item row name x half
    set in_well 0
    if {$name in {ntap ltap}} {
        set in_well 1
    } elseif {[dict exists $device $name] && [lindex [dict get $device $name] 0] eq "p"} {
        set in_well 1
    }
    if {$in_well && ([llength $run] == 0 || [lindex $run 0 0] == $row)} {
        lappend run $item
        continue
    }
    if {[llength $run] > 0} {
        set run_row [lindex $run 0 0]
        set y [dict get $row_y $run_row]
        set x1 [expr {[lindex $run 0 2] - [lindex $run 0 3] - 0.7}]
        set x2 [expr {[lindex $run end 2] + [lindex $run end 3] + 0.7}]
        set low 0.0
        set high 0.0
        foreach member $run {
            set member_name [lindex $member 1]
            if {$member_name in {ntap ltap}} {
                set low [expr {max($low, 0.45)}]; set high [expr {max($high, 0.45)}]
                continue
            }
            lassign [dict get $device $member_name] type w l
            set high [expr {max($high, $w / 2.0)}]
            set low [expr {max($low, $w / 2.0 + ($l >= $strip_min ? 1.0 : 0.0))}]
        }
        rect nwell $x1 [expr {$y - $low - 0.7}] $x2 [expr {$y + $high + 0.7}]
    }
    set run [expr {$in_well ? [list $item] : {}}]
}
set placed [lrange $placed 0 end-1]

# Stubs on Metal1
# Sources, drains, taps and strips come down from their Metal1; gates
# go up from their contact.
foreach p $points {
    lassign $p channel net x kind owner
    if {$kind ni {sd tap strip gate}} { continue }
    set y [dict get $row_y [expr {$channel / 2}]]
    set track [track_y $channel $net]
    if {$kind eq "gate"} {
        set w [lindex [dict get $device $owner] 1]
        rect metal1 [expr {$x - 0.15}] [expr {$y + $w / 2.0 + 0.12}] [expr {$x + 0.15}] [expr {$track + 0.15}]
    } else {
        set top [expr {$y - 0.05}]
        if {$kind eq "strip"} {
            set w [lindex [dict get $device $owner] 1]
            set top [expr {$y - $w / 2.0 - 0.85}]
        }
        rect metal1 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $top
    }
    via via1 $x $track
}

# Tracks
dict for {key span} $segments {
    lassign [split $key ,] channel net
    lassign $span x1 x2
    set y [track_y $channel $net]
    rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    if {[string match shield_* $net]} {
        foreach x $vss_columns {
            if {$x >= $x1 && $x <= $x2} { via via2 $x $y }
        }
    }
}

# Trunks
dict for {net xs} $trunks {
    set ys {}
    foreach p [lsearch -all -inline -index 1 $points $net] {
        lassign $p channel net x kind
        if {$kind eq "trunk"} { lappend ys [list $x [track_y $channel $net]] }
    }
    foreach x $xs {
        set column [lsearch -all -inline -real -index 0 $ys $x]
        set levels [lsort -real [lmap entry $column {lindex $entry 1}]]
        rect metal3 [expr {$x - 0.15}] [expr {[lindex $levels 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $levels end] + 0.15}]
        foreach level $levels { via via2 $x $level }
        if {$net ni $shielded} { continue }

        # Shield columns, tied to every shield track they cross
        lassign [dict get $spans $net] low high
        foreach side {-0.6 0.6} {
            set shield_x [expr {$x + $side}]
            set shield_ys {}
            for {set channel $low} {$channel <= $high} {incr channel} {
                foreach key [dict keys $segments $channel,shield_*] {
                    set shield [lindex [split $key ,] 1]
                    lassign [dict get $segments $channel,$shield] x1 x2
                    if {$shield_x < $x1 || $shield_x > $x2} { continue }
                    set y [track_y $channel $shield]
                    lappend shield_ys $y
                    via via2 $shield_x $y
                }
            }
            set shield_ys [lsort -real $shield_ys]
            rect metal3 [expr {$shield_x - 0.15}] [expr {[lindex $shield_ys 0] - 0.15}] [expr {$shield_x + 0.15}] [expr {[lindex $shield_ys end] + 0.15}]
        }
    }
}

# DC gate strap
set dc_y [dict get $row_y $dc_row]
set vcas_y [track_y [expr {2 * $dc_row + 1}] VCAS]
set dc_w [lindex [dict get $device DC] 1]
# DC gate to the VCAS track, across the VBN track
rect metal1 [expr {$dc_x - 0.15}] [expr {$dc_y + $dc_w / 2.0 + 0.12}] [expr {$dc_x + 0.15}] [expr {$vcas_y + 0.15}]
via via1 $dc_x $vcas_y

# Capacitors
# A top plate goes out on TopMetal1 to a Metal5 island 0.22 um beside its
# plate, as close as Metal5 spacing allows, and down a via stack to its
# track. The bottom plate drops onto the supply column under it.
foreach {name size net bottom cx cy side island_channel} $capacitors {
    set half [expr {$size / 2.0}]
    set island_x [expr {$side eq "e" ? $cx + $half + 1.13 : $cx - $half - 1.13}]
    set island_y [track_y $island_channel $net]
    if {$cy eq "auto"} { set cy $island_y }
    if {abs($island_y - $cy) > $half - 0.82} { error "$name island falls outside the plate" }
    getcell [dict get $caps $size] 0 child 0 0 parent $cx $cy
    via via2 $island_x $island_y
    via via3 $island_x $island_y 0.2
    via via4 $island_x $island_y 0.2
    rect metal5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
    rect via5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
    if {$side eq "e"} {
        rect metal6 [expr {$cx + $half - 0.8}] [expr {$island_y - 0.82}] [expr {$island_x + 0.63}] [expr {$island_y + 0.82}]
    } else {
        rect metal6 [expr {$island_x - 0.63}] [expr {$island_y - 0.82}] [expr {$cx - $half + 0.8}] [expr {$island_y + 0.82}]
    }
    set column [lindex [dict get $supply_columns $bottom] 0]
    foreach x [dict get $supply_columns $bottom] {
        if {abs($x - $cx) < abs($column - $cx)} { set column $x }
    }
    via via3 $column $cy 0.2
    via via4 $column $cy 0.2
}

# Pins
dict for {net entry} $pin_channel {
    lassign $entry channel edge
    set y [track_y $channel $net]
    set x [expr {$edge eq "right" ? $width - 0.3 : 0.3}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    port_label $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Outline
box values 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns

# Output
select top cell
file mkdir build/layout
gds write build/layout/emedac_control.gds
quit -noprompt
