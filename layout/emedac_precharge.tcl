# Emedac data-line precharge: M, black flag with ZC over it, pull-up and gap sink

drc off
units microns
cellname create emedac_precharge
load emedac_precharge

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {pad 0.2}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The generator centres each cell on its outline, so a device with its
# gate contact on one side only has its channel 0.095 um off the origin.
# Devices are placed here by the centre of their channel.
proc device {cell orient x y shift} {
    set offset [dict get [list 0 [list 0 $shift] 90 [list $shift 0] 270 [list [expr {-$shift}] 0]] $orient]
    getcell $cell $orient child 0 0 parent [expr {$x - [lindex $offset 0]}] [expr {$y - [lindex $offset 1]}]
}

proc ptap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Devices
set top_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set bottom_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.0 l 0.45 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set tail_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set pull_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.5 l 2.0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set pre_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2.0 l 0.5 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set long_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 12.0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set zc [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
load emedac_precharge
units microns

set width 13.8
set height 15.8

# Sink, pull-up and M
# The sink shares one diffusion from KB to KS, with KS's drain as the
# DATA node, and US stands above it with its drain 0.6 um to the right,
# so DATA is one short Metal1 link to M and one Metal2 riser.
set sink_y 1.32    ;# KB and KC gate pads fit between the tap row and their contacts
set kb_x 2.22
set kc_x [expr {$kb_x + 0.88}]
set kz_x [expr {$kc_x + 0.855}]
set ks_x [expr {$kz_x + 0.83}]
set data_x [expr {$ks_x + 0.415}]
set pull_y 3.1
set us_x [expr {$data_x - 0.59}]
set ua_x [expr {$us_x - 2.38}]
set us_data_x [expr {$us_x + 1.19}]
set m_x 7.85
set m_y [expr {$sink_y + 0.75}]

device $tail_n 0 $kb_x $sink_y 0.095
device $tail_n 0 $kc_x $sink_y 0.095
device $top_n 0 $kz_x $sink_y -0.095
device $top_n 0 $ks_x $sink_y -0.095
device $pull_p 0 $ua_x $pull_y 0.095
device $pull_p 0 $us_x $pull_y 0.095
device $pre_n 0 $m_x $m_y -0.095

# Flag logic
# Each NOR2 and the inverter pair lie on their side: NMOS in the left
# column, PMOS in the right one, gates joined by Metal1 straps across
# the channel between them.
set xn 1.95
set xp 4.15
set rows {6.2 8.6 11.0 13.4}
foreach y $rows {
    foreach gate {0 0.83} {
        device $top_n 90 $xn [expr {$y + $gate}] -0.095
        device $bottom_p 90 $xp [expr {$y + $gate}] 0.095
    }
}

# NAND3 pull-ups sit on the NOR outputs, the series NMOS stand upright
# to the right, with NC next to the logic and NA, which holds any, last.
set xq 6.85
set pair_y {}
foreach y [lrange $rows 0 2] { lappend pair_y [expr {$y - 0.415}] }
foreach y $pair_y { device $bottom_p 90 $xq $y 0.095 }
set long_y 8.2
set long_x {9.9 11.0 12.1}
foreach x $long_x { device $long_n 90 $x $long_y -0.095 }

# Wells and taps
rect nwell 0.25 2.23 6.57 4.97
rect nwell 3.03 4.6 8.97 15.42
ntap 0.9 4.05 5.9 4.35
ntap 5.35 5.3 5.65 14.8
ntap 8.05 5.3 8.35 14.8
ptap 0.3 0.29 13.3 0.59    ;# its ThickGateOx grows 0.27 um, so it starts at 0.29
ptap 13.0 0.29 13.3 14.9
ptap 0.9 5.6 1.2 14.9

# VDD
rect metal1 0.85 4.07 8.52 4.33
rect metal1 5.37 4.07 5.63 14.78
rect metal1 8.07 4.07 8.33 14.78
rect metal1 [expr {$ua_x - 1.32}] [expr {$pull_y - 0.18}] [expr {$ua_x - 1.06}] 4.2
rect metal1 [expr {$m_x + 0.41}] [expr {$m_y - 0.93}] [expr {$m_x + 0.67}] 4.2

# VSS
# The NMOS sources of the logic column reach a Metal2 line on the left
# edge, which runs down past the pull-up well to the bottom tap row.
rect metal2 0.25 0.27 0.55 14.3
via via1 0.4 0.44 0.15
rect metal1 [expr {$kb_x - 1.02}] [expr {$sink_y - 0.15}] [expr {$kb_x - 0.31}] [expr {$sink_y + 0.15}]
rect metal1 [expr {$kb_x - 1.02}] 0.31 [expr {$kb_x - 0.76}] [expr {$sink_y + 0.15}]
rect metal1 9.78 0.31 9.98 [expr {$long_y - 6.06}]
foreach y $rows {
    set y [expr {$y + 0.415}]
    rect metal1 0.25 [expr {$y - 0.13}] [expr {$xn + 0.18}] [expr {$y + 0.13}]
    via via1 0.4 $y 0.15
}

# PMOS sources to the tap columns
# The inverters share their source in the middle, the NOR2 stacks end on it.
foreach y $rows {
    set y [expr {$y + ($y == [lindex $rows end] ? 0.415 : 1.245)}]
    rect metal1 [expr {$xp + 0.3}] [expr {$y - 0.13}] 5.63 [expr {$y + 0.13}]
}
foreach y $pair_y {
    set y [expr {$y + 0.415}]
    rect metal1 [expr {$xq + 0.3}] [expr {$y - 0.13}] 8.33 [expr {$y + 0.13}]
}

# Gate straps
foreach y $rows {
    rect metal1 [expr {$xn + 0.39}] [expr {$y - 0.2}] [expr {$xp - 0.64}] [expr {$y + 0.3}]
    rect metal1 [expr {$xn + 0.39}] [expr {$y + 0.63}] [expr {$xp - 0.64}] [expr {$y + 1.03}]
}

# NOR outputs and inputs
# The output line runs 0.415 um below gate a, so the input via on that
# strap sits 0.1 um above the gate to clear it.
set d_x 2.92
proc d_via {x y} {
    via via1 $x $y 0.15
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via2 $x $y 0.15
}
foreach y [lrange $rows 0 2] inputs {{D1 D0} {D3 D2} {D5 D4}} {
    set low [expr {$y - 0.415}]
    via via1 $xn $low 0.15
    via via1 $xn [expr {$y + 1.245}] 0.15
    via via1 $xp $low 0.15
    vline metal2 $xn $low [expr {$y + 1.245}]
    hline metal2 $xn $xp $low 0.1
    via via2 $xp $low 0.15
    lassign $inputs input_a input_b
    d_via $d_x [expr {$y + 0.1}]
    d_via $d_x [expr {$y + 0.83}]
    hline metal3 0.15 $d_x [expr {$y + 0.1}]
    hline metal3 0.15 $d_x [expr {$y + 0.83}]
    port_label $input_a metal3 0 [expr {$y - 0.35}] 0.6 [expr {$y + 0.25}]
    port_label $input_b metal3 0 [expr {$y + 0.68}] 0.6 [expr {$y + 1.28}]
}

# NAND3
# The NOR outputs run on Metal3 over the pull-ups, where they drop to the
# gates, and on to the gates of the series NMOS.
set nand_gate_x [expr {$xq - 0.755}]
foreach y $pair_y {
    rect metal1 [expr {$xq - 0.87}] [expr {$y - 0.205}] [expr {$xq - 0.64}] [expr {$y + 0.205}]
    via via1 $nand_gate_x $y 0.1
    via via2 $nand_gate_x $y
    via via1 $xq [expr {$y - 0.415}] 0.15
}
foreach y [lreverse $pair_y] x $long_x {
    set gate_x [expr {$x + 0.42}]
    rect metal1 [expr {$x + 0.29}] [expr {$y - 0.2}] [expr {$x + 0.55}] [expr {$y + 0.2}]
    via via1 $gate_x $y 0.1
    via via2 $gate_x $y
    hline metal3 $xp $gate_x $y
}

# Series links of NC, NB, NA
lassign $long_x nc_x nb_x na_x
set long_top [expr {$long_y + 6.06}]
set long_bottom [expr {$long_y - 6.06}]
foreach x [list $nc_x $nb_x] {
    rect metal1 [expr {$x - 0.12}] $long_top [expr {$x + 0.08}] 14.9
}
rect metal1 [expr {$nc_x - 0.12}] 14.6 [expr {$nb_x + 0.08}] 14.9
foreach x [list $nb_x $na_x] {
    rect metal1 [expr {$x - 0.12}] 1.5 [expr {$x + 0.08}] $long_bottom
}
rect metal1 [expr {$nb_x - 0.12}] 1.5 [expr {$na_x + 0.08}] 1.78

# any
# NA's drain, the pull-up drains, I1 and the top plate of ZC meet on
# the Metal2 riser beside the pull-ups.
rect metal1 [expr {$na_x - 0.12}] $long_top [expr {$na_x + 0.08}] 14.5
rect metal1 [expr {$na_x - 0.15}] 14.4 [expr {$na_x + 0.2}] 14.95
via via1 [expr {$na_x + 0.02}] 14.7 0.15
hline metal2 $xq [expr {$na_x + 0.02}] 14.7
vline metal2 $xq [expr {[lindex $pair_y 0] - 0.415}] 14.7
set inverter_y [lindex $rows end]
set any_y [expr {$inverter_y + 0.1}]
d_via 3.3 $any_y
via via2 $xq $any_y
hline metal3 1.88 $xq $any_y

# black and black_b
# Both run down on Metal2 beside the logic column and reach KZ and UA on
# Metal3 below it, well clear of the DATA wiring.
set black_x 4.75
set black_b_x 5.35    ;# 0.25 um clear of the via where black turns
set black_y 5.25
set black_b_y 4.65
set low [expr {$inverter_y - 0.415}]
set high [expr {$inverter_y + 1.245}]
via via1 $xn $low 0.15
via via1 $xp $low 0.15
hline metal2 $xn $black_x $low 0.1
via via1 2.6 [expr {$inverter_y + 0.83}] 0.15
vline metal2 2.6 $low [expr {$inverter_y + 0.83}] 0.1
vline metal2 $black_x $black_y $low
via via2 $black_x $black_y 0.15
hline metal3 $kz_x $black_x $black_y
via via2 $kz_x $black_y 0.15
set pad_y [expr {$sink_y + 0.49}]
rect metal1 [expr {$kz_x - 0.205}] [expr {$sink_y + 0.36}] [expr {$kz_x + 0.205}] [expr {$sink_y + 0.62}]
via via1 $kz_x $pad_y 0.1
vline metal2 $kz_x $pad_y $black_y

via via1 $xn $high 0.15
via via1 $xp $high 0.15
vline metal2 $xn $high 15.1
vline metal2 $xp $high 15.1
hline metal2 $xn $black_b_x 15.1
vline metal2 $black_b_x $black_b_y 15.1
via via2 $black_b_x $black_b_y
hline metal3 $ua_x $black_b_x $black_b_y
via via2 $ua_x $black_b_y
set pad_y [expr {$pull_y - 0.52}]
rect metal1 [expr {$ua_x - 0.98}] [expr {$pull_y - 0.65}] [expr {$ua_x + 0.98}] [expr {$pull_y - 0.39}]
via via1 $ua_x $pad_y 0.1
vline metal2 $ua_x $pad_y $black_b_y

# SCAND_N to KS, US and M
set scan_y 2.2
set pad_y [expr {$sink_y + 0.49}]
rect metal1 [expr {$ks_x - 0.205}] [expr {$sink_y + 0.36}] [expr {$ks_x + 0.205}] [expr {$sink_y + 0.62}]
via via1 $ks_x $pad_y 0.1
rect metal1 [expr {$us_x - 0.98}] [expr {$pull_y - 0.65}] [expr {$us_x + 0.98}] [expr {$pull_y - 0.39}]
via via1 $ks_x [expr {$pull_y - 0.52}] 0.1
vline metal2 $ks_x $pad_y [expr {$pull_y - 0.52}]
via via2 $ks_x $scan_y
set pad_y [expr {$m_y + 1.27}]
rect metal1 [expr {$m_x - 0.23}] [expr {$m_y + 1.14}] [expr {$m_x + 0.23}] [expr {$m_y + 1.4}]
via via1 $m_x $pad_y 0.1
vline metal2 $m_x $scan_y $pad_y
via via2 $m_x $scan_y
hline metal3 0.15 $m_x $scan_y
port_label SCAND_N metal3 0 [expr {$scan_y - 0.3}] 0.6 [expr {$scan_y + 0.3}]

# DATA
rect metal1 $data_x [expr {$sink_y - 0.15}] [expr {$m_x - 0.44}] [expr {$sink_y + 0.15}]
via via1 $us_data_x $sink_y 0.15
via via1 $us_data_x $pull_y 0.15
vline metal2 $us_data_x 0.3 $pull_y
via via2 $us_data_x 0.3
port_label DATA metal3 [expr {$us_data_x - 0.3}] 0 [expr {$us_data_x + 0.3}] 0.6

# VBN and VCAS
foreach x [list $kb_x $kc_x] net {VBN VCAS} {
    set pad_y [expr {$sink_y - 0.465}]
    rect metal1 [expr {$x - 0.23}] [expr {$sink_y - 0.57}] [expr {$x + 0.23}] [expr {$sink_y - 0.36}]    ;# 0.21 um, just enough for the via
    via via1 $x $pad_y 0.1
    vline metal2 $x 0.3 $pad_y
    via via2 $x 0.3
    port_label $net metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
}

# ZC
# The bottom plate takes VSS from the tap column of the series NMOS.
# The top plate comes down through a Metal5 island just left of the
# plate; TopMetal1 must enclose TopVia1 by 0.42 um, so it reaches
# 1.15 um past the plate there.
set zc_x 8.0
set zc_y 10.0
getcell $zc 0 child 0 0 parent $zc_x $zc_y
set island_x 1.88
via via3 $island_x $any_y
via via4 $island_x $any_y
rect metal5 [expr {$island_x - 0.31}] [expr {$any_y - 0.31}] [expr {$island_x + 0.31}] [expr {$any_y + 0.31}]
rect via5 [expr {$island_x - 0.31}] [expr {$any_y - 0.31}] [expr {$island_x + 0.31}] [expr {$any_y + 0.31}]
rect metal6 [expr {$island_x - 0.63}] [expr {$any_y - 0.82}] [expr {$zc_x - 4.0}] [expr {$any_y + 0.82}]
via via1 13.15 $zc_y 0.15
via via2 13.15 $zc_y
via via3 13.15 $zc_y
via via4 13.15 $zc_y

# Supply pins
via via1 1.0 4.2
via via2 1.0 4.2
rect metal3 0 3.9 1.2 4.5
port_label VDD metal3 0 3.9 0.6 4.5
via via2 0.4 1.2 0.15
port_label VSS metal3 0 0.9 0.6 1.5

# Outline
box values 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns

# Output
select top cell
file mkdir build/layout
gds write build/layout/emedac_precharge.gds
quit -noprompt
