# Emedac channel macro: the drawn core, steering, control and precharge with their straps

drc off
units microns
gds readonly true
foreach cell {emedac_dac emedac_steer emedac_control emedac_precharge} {
    gds read build/layout/$cell.gds
}
cellname create emedac_channel
load emedac_channel
units microns

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y {pad 0.2}} {
    set metals [dict get {via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x1 x2 y {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Pin centres and outline of a drawn cell, in its own coordinates
proc pins {cell names} {
    load $cell
    units microns
    select top cell
    expand
    set centres [dict create]
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set centres $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    dict set centres outline [property FIXED_BBOX]
    return $centres
}

set control_pins [pins emedac_control {VBN VCAS VCASD VBNT NOD1 VBNA Q2D VSS VDDL EN VDD}]
set precharge_pins [pins emedac_precharge {VBN VCAS DATA VSS SCAND_N VDD D0 D1 D2 D3 D4 D5}]
load emedac_channel
units microns

# Placement
# The core and the steering are drawn in the macro's coordinates. The
# control sits left of the core behind a channel of vertical straps.
getcell emedac_dac 0 child 0 0 parent 0 0
getcell emedac_steer 0 child 0 0 parent 0 0
set core_left -14.84
set core_bottom -2.08
set channel_left -23.74
lassign [dict get $control_pins outline] cx1 cy1 cx2 cy2
set control_x [expr {$channel_left - $cx2}]
set control_y [expr {$core_bottom - $cy1}]
set control_left [expr {$control_x + $cx1}]
getcell emedac_control 0 child 0 0 parent $control_x $control_y
proc control_pin {name} {
    global control_pins control_x control_y
    lassign [dict get $control_pins $name] x y
    return [list [expr {$x + $control_x}] [expr {$y + $control_y}]]
}

# The precharge sits on the steering's DATA pin, 2 um above it
set steer_top 67.0
set data_x 195.0
set precharge_x [expr {$data_x - [lindex [dict get $precharge_pins DATA] 0]}]
set precharge_y [expr {$steer_top + 2.0 - [lindex [dict get $precharge_pins outline] 1]}]
getcell emedac_precharge 0 child 0 0 parent $precharge_x $precharge_y
proc precharge_pin {name} {
    global precharge_pins precharge_x precharge_y
    lassign [dict get $precharge_pins $name] x y
    return [list [expr {$x + $precharge_x}] [expr {$y + $precharge_y}]]
}

# Tails
# Each tail leaves its bus on Metal2 straight up into its slice, clear of
# the core's tracks, which all end at their own bus.
set tail_y {41.45 42.05 42.65 43.25 43.85 44.45}
set steer_bottom 48.0
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {25.0 + 27.0 * $bit}]
    set y [lindex $tail_y $bit]
    via via2 $x $y 0.15
    vline metal2 $x $y 47.6 0.15
    via via2 $x 47.6
    vline metal3 $x 47.6 $steer_bottom
}

# VBN from the top bus of the core to the diode and the follower's bias
vline metal3 3.0 46.25 $steer_bottom

# Strap channel
# Each net from the control's right edge takes its own Metal4 column and
# leaves it on Metal3 at the height of its target. A target line only runs
# right from its column, and a pin stub only left, so none of them cross.
set column_x {VCASD -23.2 VB1 -22.3 VBN -21.4 VCAS -20.5 VBNT -19.6 NOD1 -18.7 VBNA -17.8 Q2D -16.9 VDD -16.0 VSS -15.1}
proc column {net} {
    global column_x
    return [dict get $column_x $net]
}
proc from_control {net} {
    global channel_left
    lassign [control_pin $net] x y
    rect metal3 $channel_left [expr {$y - 0.3}] [expr {[column $net] + 0.2}] [expr {$y + 0.3}]
    via via3 [column $net] $y
    return $y
}
proc to_target {net y x {half 0.15}} {
    via via3 [column $net] $y
    hline metal3 [column $net] $x $y $half
}

# The buses of NOD1, Q2D and VBN run on leftwards from the core's top edge
foreach {net y} {NOD1 45.05 Q2D 45.65 VBN 46.25} {
    set low [from_control $net]
    to_target $net $y 0.0
    vline metal4 [column $net] $low $y
}

# The held lines reach the core's Metal2 rails above its top tap row. A
# line within 1 um of its pin takes the pin's height, which leaves no notch
# between the two.
set rail_top 40.45
foreach {net rail y} {VBNT -12.9 41.6 VBNA -12.0 42.8} {
    set low [from_control $net]
    if {abs($low - $y) < 1.0} { set y $low }
    to_target $net $y $rail
    vline metal4 [column $net] $low $y
    vline metal2 $rail $rail_top $y 0.3
    via via2 $rail $y
}

# VCAS to the follower and VCASD to the diode, below the steering
# VCASD, whose charge ends in VBN, keeps to the top line of the two.
set low [from_control VCAS]
to_target VCAS 46.9 -8.0
vline metal3 -8.0 46.9 $steer_bottom
vline metal4 [column VCAS] $low 46.9
set low [from_control VCASD]
to_target VCASD 47.6 -11.0
vline metal3 -11.0 47.6 $steer_bottom 0.15
vline metal4 [column VCASD] $low 47.6

# Precharge
# VBN and VCAS run along the steering's top edge from their columns, and
# VDD and VSS a little higher, clear of the control.
set precharge_left [expr {$precharge_x + [lindex [dict get $precharge_pins outline] 0]}]
lassign [precharge_pin DATA] x y
vline metal3 $data_x $steer_top $y
foreach {net y} {VCAS 67.8 VBN 68.7} {
    lassign [precharge_pin $net] x top
    to_target $net $y $x 0.2
    vline metal3 $x $y $top 0.3
    vline metal4 [column $net] [lindex [control_pin $net] 1] $y
}
foreach net {VDD VSS} {
    lassign [precharge_pin $net] x y
    to_target $net $y $precharge_left 0.2
}
vline metal4 [column VDD] 65.65 [lindex [precharge_pin VDD] 1]
vline metal4 [column VSS] 59.85 [lindex [precharge_pin VSS] 1]

# Top edge
# The code bits rise from the steering's top pins to the macro's top edge
# and branch on Metal3 into the precharge's left edge. SCAND_N rises left
# of the precharge, and DUMP and DATA right of it.
set top_edge [expr {max(86.0, $control_y + $cy2 + 1.0)}]
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {25.5 + 27.0 * $bit}]
    via via3 $x 66.7
    vline metal4 $x 66.7 [expr {$top_edge - 0.2}]
    lassign [precharge_pin D$bit] px py
    via via3 $x $py
    hline metal3 $x $precharge_left $py
    port_label D$bit metal4 [expr {$x - 0.2}] [expr {$top_edge - 0.6}] [expr {$x + 0.2}] $top_edge
}
lassign [precharge_pin SCAND_N] px py
set scand_x 185.0
hline metal3 $scand_x $precharge_left $py
via via3 $scand_x $py
vline metal4 $scand_x $py [expr {$top_edge - 0.2}]
port_label SCAND_N metal4 [expr {$scand_x - 0.2}] [expr {$top_edge - 0.6}] [expr {$scand_x + 0.2}] $top_edge
set dump_x 205.0
via via3 $dump_x 66.7
vline metal4 $dump_x 66.7 [expr {$top_edge - 0.2}]
port_label DUMP metal4 [expr {$dump_x - 0.2}] [expr {$top_edge - 0.6}] [expr {$dump_x + 0.2}] $top_edge
set data_exit 216.0
hline metal3 $data_x $data_exit 68.3
via via3 $data_exit 68.3
vline metal4 $data_exit 68.3 [expr {$top_edge - 0.2}]
port_label DATA metal4 [expr {$data_exit - 0.2}] [expr {$top_edge - 0.6}] [expr {$data_exit + 0.2}] $top_edge

# Supplies
# VDD and VSS enter on spines at the macro's left edge, pass under the
# control and rise in the strap channel to the core and the steering.
set left_edge [expr {$control_left - 3.56}]
set bottom_edge -5.0
set spine_x [list VDD [expr {$left_edge + 0.5}] VSS [expr {$left_edge + 1.8}]]
set strip_y {VDD -4.2 VSS -3.2}
foreach net {VDD VSS} {
    lassign [control_pin $net] x y
    set spine [dict get $spine_x $net]
    set strip [dict get $strip_y $net]
    vline metal4 $spine $strip $y 0.5
    hline metal3 $control_left $spine $y
    via via3 $spine $y
    hline metal3 $spine [column $net] $strip
    via via3 $spine $strip
    via via3 [column $net] $strip
}
port_label VDD metal4 $left_edge [expr {[dict get $strip_y VDD] - 0.5}] [expr {$left_edge + 1.0}] [expr {[dict get $strip_y VDD] + 0.5}]
port_label VSS metal4 [expr {[dict get $spine_x VSS] - 0.5}] $bottom_edge [expr {[dict get $spine_x VSS] + 0.5}] [expr {$bottom_edge + 1.0}]
vline metal4 [dict get $spine_x VSS] [expr {$bottom_edge + 0.5}] [dict get $strip_y VSS] 0.5

# Core supplies: VDD on its Metal3 line through the pair row, VSS on its
# left Metal2 rail
to_target VDD 19.4 $core_left
via via3 [column VSS] 10.0
hline metal3 [column VSS] -14.44 10.0
via via2 -14.44 10.0

# Steering supplies on its rails at its left edge
to_target VDD 65.65 $core_left 0.3
to_target VSS 59.85 $core_left 0.3
vline metal4 [column VDD] [dict get $strip_y VDD] 65.65
vline metal4 [column VSS] [dict get $strip_y VSS] 59.85

# VB1 enters at the bottom edge and joins the pair's line
to_target VB1 18.8 $core_left
vline metal4 [column VB1] [expr {$bottom_edge + 0.2}] 18.8
port_label VB1 metal4 [expr {[column VB1] - 0.2}] $bottom_edge [expr {[column VB1] + 0.2}] [expr {$bottom_edge + 0.6}]

# VDDL and EN run out to the left edge
foreach net {VDDL EN} {
    lassign [control_pin $net] x y
    hline metal3 [expr {$left_edge + 0.2}] $control_left $y
    port_label $net metal3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.6}] [expr {$y + 0.2}]
}

# Outline
box values $left_edge $bottom_edge 255.34 $top_edge
property FIXED_BBOX [box values]

# Output
select top cell
file mkdir build/layout
gds write build/layout/emedac_channel.gds
lef write build/layout/emedac_channel.lef -hide
quit -noprompt
