v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac pixel} 0 -240 0 0 0.8 0.8 {}
T {Mirror
one unit 0.82u/3.27u throughout, so the 100:1 ratio is a count
P1 ten units in series, P2 ten in parallel, one n-well
a stack behaves as one device of the summed length at every code
unit area 2.7 um2 gives a ratio sigma near 0.6%} 300 -180 0 0 0.3 0.3 {}
T {Dummies
unit size, gate, source and well on VDD} 300 560 0 0 0.3 0.3 {}
T {Storage
CS 40u x 40u (2.4 pF), about 18 times the P2 gate (27 um2),
drawn over the units; a smaller CS gives up full-white hold
and the sampling error at code 1} 1900 -180 0 0 0.3 0.3 {}
T {Switches
P3 0.3u/2u leaks about 0.2 pA into N1 at ff and 70 C,
so full white holds over a frame
P4 2u/0.45u drops about 60 mV at full scale, which DATA needs at slow_cold} 1900 190 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=DATA sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=SCAN_N sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=SCAND_N sim_pinnumber=4}
C {opin.sym} 0 160 0 0 {name=p5 lab=ANODE sim_pinnumber=5}
N 420 50 420 70 {}
N 420 130 420 150 {}
N 360 100 380 100 {}
N 420 100 490 100 {}
C {lab_pin.sym} 420 50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 150 0 1 {name=l2 sig_type=std_logic lab=S1}
C {lab_pin.sym} 360 100 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 490 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=P1a
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 50 580 70 {}
N 580 130 580 150 {}
N 520 100 540 100 {}
N 580 100 650 100 {}
C {lab_pin.sym} 580 50 0 1 {name=l5 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 150 0 1 {name=l6 sig_type=std_logic lab=S2}
C {lab_pin.sym} 520 100 0 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 650 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=P1b
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 50 740 70 {}
N 740 130 740 150 {}
N 680 100 700 100 {}
N 740 100 810 100 {}
C {lab_pin.sym} 740 50 0 1 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 740 150 0 1 {name=l10 sig_type=std_logic lab=S3}
C {lab_pin.sym} 680 100 0 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 810 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=P1c
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 50 900 70 {}
N 900 130 900 150 {}
N 840 100 860 100 {}
N 900 100 970 100 {}
C {lab_pin.sym} 900 50 0 1 {name=l13 sig_type=std_logic lab=S3}
C {lab_pin.sym} 900 150 0 1 {name=l14 sig_type=std_logic lab=S4}
C {lab_pin.sym} 840 100 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 970 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=P1d
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 50 1060 70 {}
N 1060 130 1060 150 {}
N 1000 100 1020 100 {}
N 1060 100 1130 100 {}
C {lab_pin.sym} 1060 50 0 1 {name=l17 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1060 150 0 1 {name=l18 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1000 100 0 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1130 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 100 0 0 {name=P1e
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 50 1220 70 {}
N 1220 130 1220 150 {}
N 1160 100 1180 100 {}
N 1220 100 1290 100 {}
C {lab_pin.sym} 1220 50 0 1 {name=l21 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1220 150 0 1 {name=l22 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1160 100 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1290 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=P1f
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1380 50 1380 70 {}
N 1380 130 1380 150 {}
N 1320 100 1340 100 {}
N 1380 100 1450 100 {}
C {lab_pin.sym} 1380 50 0 1 {name=l25 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1380 150 0 1 {name=l26 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1320 100 0 0 {name=l27 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1450 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=P1g
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1540 50 1540 70 {}
N 1540 130 1540 150 {}
N 1480 100 1500 100 {}
N 1540 100 1610 100 {}
C {lab_pin.sym} 1540 50 0 1 {name=l29 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1540 150 0 1 {name=l30 sig_type=std_logic lab=S8}
C {lab_pin.sym} 1480 100 0 0 {name=l31 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1610 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 100 0 0 {name=P1h
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 50 1700 70 {}
N 1700 130 1700 150 {}
N 1640 100 1660 100 {}
N 1700 100 1770 100 {}
C {lab_pin.sym} 1700 50 0 1 {name=l33 sig_type=std_logic lab=S8}
C {lab_pin.sym} 1700 150 0 1 {name=l34 sig_type=std_logic lab=S9}
C {lab_pin.sym} 1640 100 0 0 {name=l35 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1770 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 100 0 0 {name=P1i
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1860 50 1860 70 {}
N 1860 130 1860 150 {}
N 1800 100 1820 100 {}
N 1860 100 1930 100 {}
C {lab_pin.sym} 1860 50 0 1 {name=l37 sig_type=std_logic lab=S9}
C {lab_pin.sym} 1860 150 0 1 {name=l38 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 1800 100 0 0 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1930 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 100 0 0 {name=P1j
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 250 420 270 {}
N 420 330 420 350 {}
N 360 300 380 300 {}
N 420 300 490 300 {}
C {lab_pin.sym} 420 250 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 350 0 1 {name=l42 sig_type=std_logic lab=N2}
C {lab_pin.sym} 360 300 0 0 {name=l43 sig_type=std_logic lab=N1}
C {lab_pin.sym} 490 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=P2a
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 250 580 270 {}
N 580 330 580 350 {}
N 520 300 540 300 {}
N 580 300 650 300 {}
C {lab_pin.sym} 580 250 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 350 0 1 {name=l46 sig_type=std_logic lab=N2}
C {lab_pin.sym} 520 300 0 0 {name=l47 sig_type=std_logic lab=N1}
C {lab_pin.sym} 650 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=P2b
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 250 740 270 {}
N 740 330 740 350 {}
N 680 300 700 300 {}
N 740 300 810 300 {}
C {lab_pin.sym} 740 250 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 350 0 1 {name=l50 sig_type=std_logic lab=N2}
C {lab_pin.sym} 680 300 0 0 {name=l51 sig_type=std_logic lab=N1}
C {lab_pin.sym} 810 300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=P2c
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 250 900 270 {}
N 900 330 900 350 {}
N 840 300 860 300 {}
N 900 300 970 300 {}
C {lab_pin.sym} 900 250 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 350 0 1 {name=l54 sig_type=std_logic lab=N2}
C {lab_pin.sym} 840 300 0 0 {name=l55 sig_type=std_logic lab=N1}
C {lab_pin.sym} 970 300 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 300 0 0 {name=P2d
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 250 1060 270 {}
N 1060 330 1060 350 {}
N 1000 300 1020 300 {}
N 1060 300 1130 300 {}
C {lab_pin.sym} 1060 250 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 350 0 1 {name=l58 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1000 300 0 0 {name=l59 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1130 300 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 300 0 0 {name=P2e
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 250 1220 270 {}
N 1220 330 1220 350 {}
N 1160 300 1180 300 {}
N 1220 300 1290 300 {}
C {lab_pin.sym} 1220 250 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 350 0 1 {name=l62 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1160 300 0 0 {name=l63 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1290 300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=P2f
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1380 250 1380 270 {}
N 1380 330 1380 350 {}
N 1320 300 1340 300 {}
N 1380 300 1450 300 {}
C {lab_pin.sym} 1380 250 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 350 0 1 {name=l66 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1320 300 0 0 {name=l67 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1450 300 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 300 0 0 {name=P2g
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1540 250 1540 270 {}
N 1540 330 1540 350 {}
N 1480 300 1500 300 {}
N 1540 300 1610 300 {}
C {lab_pin.sym} 1540 250 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 350 0 1 {name=l70 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1480 300 0 0 {name=l71 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1610 300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 300 0 0 {name=P2h
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 250 1700 270 {}
N 1700 330 1700 350 {}
N 1640 300 1660 300 {}
N 1700 300 1770 300 {}
C {lab_pin.sym} 1700 250 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 350 0 1 {name=l74 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1640 300 0 0 {name=l75 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1770 300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=P2i
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1860 250 1860 270 {}
N 1860 330 1860 350 {}
N 1800 300 1820 300 {}
N 1860 300 1930 300 {}
C {lab_pin.sym} 1860 250 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 350 0 1 {name=l78 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1800 300 0 0 {name=l79 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1930 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 300 0 0 {name=P2j
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 650 420 670 {}
N 420 730 420 750 {}
N 360 700 380 700 {}
N 420 700 490 700 {}
C {lab_pin.sym} 420 650 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 750 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 700 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 490 700 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=PD1
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 650 580 670 {}
N 580 730 580 750 {}
N 520 700 540 700 {}
N 580 700 650 700 {}
C {lab_pin.sym} 580 650 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 750 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 700 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 700 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 700 0 0 {name=PD2
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 650 740 670 {}
N 740 730 740 750 {}
N 680 700 700 700 {}
N 740 700 810 700 {}
C {lab_pin.sym} 740 650 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 750 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 700 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 700 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 700 0 0 {name=PD3
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 650 900 670 {}
N 900 730 900 750 {}
N 840 700 860 700 {}
N 900 700 970 700 {}
C {lab_pin.sym} 900 650 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 750 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 700 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 700 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 700 0 0 {name=PD4
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1060 650 1060 670 {}
N 1060 730 1060 750 {}
N 1000 700 1020 700 {}
N 1060 700 1130 700 {}
C {lab_pin.sym} 1060 650 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 750 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 700 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 700 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 700 0 0 {name=PD5
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 650 1220 670 {}
N 1220 730 1220 750 {}
N 1160 700 1180 700 {}
N 1220 700 1290 700 {}
C {lab_pin.sym} 1220 650 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 700 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 700 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 700 0 0 {name=PD6
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1380 650 1380 670 {}
N 1380 730 1380 750 {}
N 1320 700 1340 700 {}
N 1380 700 1450 700 {}
C {lab_pin.sym} 1380 650 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 750 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 700 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 700 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 700 0 0 {name=PD7
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1540 650 1540 670 {}
N 1540 730 1540 750 {}
N 1480 700 1500 700 {}
N 1540 700 1610 700 {}
C {lab_pin.sym} 1540 650 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 750 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 700 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 700 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 700 0 0 {name=PD8
l=3.27u
w=0.82u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 350 2020 370 {}
N 2020 430 2020 450 {}
N 1960 400 1980 400 {}
N 2020 400 2090 400 {}
C {lab_pin.sym} 2020 350 0 1 {name=l113 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2020 450 0 1 {name=l114 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1960 400 0 0 {name=l115 sig_type=std_logic lab=SCAN_N}
C {lab_pin.sym} 2090 400 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=P3
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2320 350 2320 370 {}
N 2320 430 2320 450 {}
N 2260 400 2280 400 {}
N 2320 400 2390 400 {}
C {lab_pin.sym} 2320 350 0 1 {name=l117 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2320 450 0 1 {name=l118 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 2260 400 0 0 {name=l119 sig_type=std_logic lab=SCAND_N}
C {lab_pin.sym} 2390 400 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=P4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2600 50 2600 70 {}
N 2600 130 2600 150 {}
C {lab_pin.sym} 2600 50 0 1 {name=l121 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2600 150 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=CS
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
