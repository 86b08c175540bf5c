v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac bias control} 0 -240 0 0 0.8 0.8 {}
T {Enable
E1 drives the latch
from the 1.2 V domain} 300 -130 0 0 0.3 0.3 {}
T {Level-shifting latch
NMOS 2u/0.45u wins over PMOS 0.3u/1u
with only VDDL on its gate.
CON and CLB (5u x 5u) set on low while the
supplies ramp and VDDL is below threshold} 700 -130 0 0 0.3 0.3 {}
T {Off path
on_b = not (on or started)
slow chain 0.3u/20u with 37 fF delays the power gate and clamp
to about 20 ns after the hold switches open} 1400 -130 0 0 0.3 0.3 {}
T {Power gate and clamps
PG 1u/0.45u in the Q2 drain branch
CL holds VCASD and CV holds VCAS at VSS while off,
which cuts the follower, and data and dump current for any code} 2600 -130 0 0 0.3 0.3 {}
T {Release delay
a copy of the array unit with its gate on VBN, the live MN0 line,
and its own cascode discharges CD (22u x 22u, 0.73 pF) and is then
steered to VDD without leaving saturation, about 16 us at typical.
On VBNA it ran off the held line, five times slow when that line
was held low} 300 570 0 0 0.3 0.3 {}
T {Keeper
DK 0.3u/2u holds the node
after release and loses to DR} 1300 740 0 0 0.3 0.3 {}
T {Release buffer
D4 0.3u/10u limits crowbar
current on the slow ramp
D6, D7 0.5u/10u slow rel and rel_b to a few ns:
a sharp release kicks VCAS through DC
and puts a spike on DATA} 1700 740 0 0 0.3 0.3 {}
T {Hold logic
hold = on and (rel or started)
G2a, G2b 0.3u/20u into HC: hold rises over about 0.3 us,
so MN0 supplies the switch charge without a spike,
and falls at once through G2c, G2d} 300 1460 0 0 0.3 0.3 {}
T {Hold switches
H1, H2 0.5u/0.5u, about 1 fC into 5 pF
HD takes back their charge on VBNA, driven by hold_b
with the mirror-image edges of G3p, G3n and HBC
CT 20u x 20u holds the trickle gate while off} 1800 1460 0 0 0.3 0.3 {}
T {Start-up
su is high while VBNA is below about 0.55 V
S2 0.3u/60u pull-up, about 0.2 uA and only while enabled
S3 6u/1u senses VBNA, S5 0.3u/2u pulls NOD1 down} 2800 1460 0 0 0.3 0.3 {}
N 420 10 420 30 {}
N 420 60 490 60 {}
N 420 230 420 250 {}
N 420 200 490 200 {}
N 420 90 420 170 {}
N 360 60 380 60 {}
N 360 60 360 130 {}
N 360 130 360 200 {}
N 360 200 380 200 {}
N 340 130 360 130 {}
N 820 10 820 30 {}
N 760 60 780 60 {}
N 820 60 890 60 {}
N 820 230 820 250 {}
N 760 200 780 200 {}
N 820 200 890 200 {}
N 820 90 820 170 {}
N 1120 10 1120 30 {}
N 1060 60 1080 60 {}
N 1120 60 1190 60 {}
N 1120 230 1120 250 {}
N 1060 200 1080 200 {}
N 1120 200 1190 200 {}
N 1120 90 1120 170 {}
N 1520 10 1520 30 {}
N 1520 60 1590 60 {}
N 1520 230 1520 250 {}
N 1520 200 1590 200 {}
N 1520 90 1520 170 {}
N 1460 60 1480 60 {}
N 1460 60 1460 130 {}
N 1460 130 1460 200 {}
N 1460 200 1480 200 {}
N 1440 130 1460 130 {}
N 1820 10 1820 30 {}
N 1820 60 1890 60 {}
N 1820 230 1820 250 {}
N 1820 200 1890 200 {}
N 1820 90 1820 170 {}
N 1760 60 1780 60 {}
N 1760 60 1760 130 {}
N 1760 130 1760 200 {}
N 1760 200 1780 200 {}
N 1740 130 1760 130 {}
N 2040 150 2040 170 {}
N 2040 230 2040 250 {}
N 2320 10 2320 30 {}
N 2320 60 2390 60 {}
N 2320 230 2320 250 {}
N 2320 200 2390 200 {}
N 2320 90 2320 170 {}
N 2260 60 2280 60 {}
N 2260 60 2260 130 {}
N 2260 130 2260 200 {}
N 2260 200 2280 200 {}
N 2240 130 2260 130 {}
N 2720 10 2720 30 {}
N 2660 60 2680 60 {}
N 2720 60 2790 60 {}
N 2720 230 2720 250 {}
N 2660 200 2680 200 {}
N 2720 200 2790 200 {}
N 2720 90 2720 170 {}
N 2720 290 2720 310 {}
N 2660 340 2680 340 {}
N 2720 340 2790 340 {}
N 2720 370 2720 390 {}
N 400 910 400 930 {}
N 400 990 400 1010 {}
N 720 710 720 730 {}
N 660 760 680 760 {}
N 720 760 790 760 {}
N 660 960 680 960 {}
N 720 960 790 960 {}
N 720 790 720 930 {}
N 1020 910 1020 930 {}
N 960 960 980 960 {}
N 1020 960 1090 960 {}
N 720 990 720 1030 {}
N 1020 990 1020 1030 {}
N 720 1030 870 1030 {}
N 870 1030 1020 1030 {}
N 870 1030 870 1110 {}
N 810 1140 830 1140 {}
N 870 1140 940 1140 {}
N 870 1170 870 1210 {}
N 870 1270 870 1290 {}
N 810 1240 830 1240 {}
N 870 1240 940 1240 {}
N 1420 910 1420 930 {}
N 1420 990 1420 1010 {}
N 1360 960 1380 960 {}
N 1420 960 1490 960 {}
N 1820 850 1820 870 {}
N 1820 900 1890 900 {}
N 1820 1070 1820 1090 {}
N 1820 1040 1890 1040 {}
N 1820 930 1820 1010 {}
N 1760 900 1780 900 {}
N 1760 900 1760 970 {}
N 1760 970 1760 1040 {}
N 1760 1040 1780 1040 {}
N 1740 970 1760 970 {}
N 2120 850 2120 870 {}
N 2120 900 2190 900 {}
N 2120 1070 2120 1090 {}
N 2120 1040 2190 1040 {}
N 2120 930 2120 1010 {}
N 2060 900 2080 900 {}
N 2060 900 2060 970 {}
N 2060 970 2060 1040 {}
N 2060 1040 2080 1040 {}
N 2040 970 2060 970 {}
N 2420 850 2420 870 {}
N 2420 900 2490 900 {}
N 2420 1070 2420 1090 {}
N 2420 1040 2490 1040 {}
N 2420 930 2420 1010 {}
N 2360 900 2380 900 {}
N 2360 900 2360 970 {}
N 2360 970 2360 1040 {}
N 2360 1040 2380 1040 {}
N 2340 970 2360 970 {}
N 2720 850 2720 870 {}
N 2720 900 2790 900 {}
N 2720 1070 2720 1090 {}
N 2720 1040 2790 1040 {}
N 2720 930 2720 1010 {}
N 2660 900 2680 900 {}
N 2660 900 2660 970 {}
N 2660 970 2660 1040 {}
N 2660 1040 2680 1040 {}
N 2640 970 2660 970 {}
N 420 1570 420 1590 {}
N 360 1620 380 1620 {}
N 420 1620 490 1620 {}
N 420 1650 420 1690 {}
N 360 1720 380 1720 {}
N 420 1720 490 1720 {}
N 420 1890 420 1910 {}
N 360 1860 380 1860 {}
N 420 1860 490 1860 {}
N 720 1890 720 1910 {}
N 660 1860 680 1860 {}
N 720 1860 790 1860 {}
N 420 1750 420 1790 {}
N 420 1790 420 1830 {}
N 420 1790 720 1790 {}
N 720 1790 720 1830 {}
N 1120 1570 1120 1590 {}
N 1060 1620 1080 1620 {}
N 1120 1620 1190 1620 {}
N 1120 1650 1120 1690 {}
N 1060 1720 1080 1720 {}
N 1120 1720 1190 1720 {}
N 1120 1890 1120 1910 {}
N 1060 1860 1080 1860 {}
N 1120 1860 1190 1860 {}
N 1420 1890 1420 1910 {}
N 1360 1860 1380 1860 {}
N 1420 1860 1490 1860 {}
N 1120 1750 1120 1790 {}
N 1120 1790 1120 1830 {}
N 1120 1790 1420 1790 {}
N 1420 1790 1420 1830 {}
N 1920 1630 1920 1650 {}
N 1920 1710 1920 1730 {}
N 1860 1680 1880 1680 {}
N 1920 1680 1990 1680 {}
N 2220 1630 2220 1650 {}
N 2220 1710 2220 1730 {}
N 2160 1680 2180 1680 {}
N 2220 1680 2290 1680 {}
N 2500 1630 2500 1650 {}
N 2500 1710 2500 1730 {}
N 2920 1570 2920 1590 {}
N 2860 1620 2880 1620 {}
N 2920 1620 2990 1620 {}
N 2920 1650 2920 1690 {}
N 2860 1720 2880 1720 {}
N 2920 1720 2990 1720 {}
N 2920 1890 2920 1910 {}
N 2860 1860 2880 1860 {}
N 2920 1860 2990 1860 {}
N 3220 1890 3220 1910 {}
N 3160 1860 3180 1860 {}
N 3220 1860 3290 1860 {}
N 2920 1750 2920 1790 {}
N 2920 1790 2920 1830 {}
N 2920 1790 3220 1790 {}
N 3220 1790 3220 1830 {}
N 3520 1810 3520 1830 {}
N 3520 1890 3520 1910 {}
N 3460 1860 3480 1860 {}
N 3520 1860 3590 1860 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VDDL sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=EN sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=Q2D sim_pinnumber=5}
C {iopin.sym} 0 400 0 0 {name=p6 lab=VCASD sim_pinnumber=6}
C {iopin.sym} 0 200 0 0 {name=p7 lab=VCAS sim_pinnumber=7}
C {iopin.sym} 0 240 0 0 {name=p8 lab=VBN sim_pinnumber=8}
C {iopin.sym} 0 280 0 0 {name=p9 lab=VBNA sim_pinnumber=9}
C {iopin.sym} 0 320 0 0 {name=p10 lab=VBNT sim_pinnumber=10}
C {iopin.sym} 0 360 0 0 {name=p11 lab=NOD1 sim_pinnumber=11}
C {lab_pin.sym} 420 10 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 490 60 0 1 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 420 250 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 340 130 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 10 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 60 0 0 {name=l8 sig_type=std_logic lab=on}
C {lab_pin.sym} 890 60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 890 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l13 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1120 10 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l15 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1190 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1190 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 130 0 1 {name=l20 sig_type=std_logic lab=on}
C {lab_pin.sym} 1520 10 0 1 {name=l21 sig_type=std_logic lab=on_p}
C {lab_pin.sym} 1590 60 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 130 0 1 {name=l25 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1440 130 0 0 {name=l26 sig_type=std_logic lab=on}
C {lab_pin.sym} 1820 10 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1890 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 130 0 1 {name=l31 sig_type=std_logic lab=off_slow_b}
C {lab_pin.sym} 1740 130 0 0 {name=l32 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 2040 150 0 1 {name=l33 sig_type=std_logic lab=off_slow_b}
C {lab_pin.sym} 2040 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 10 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2390 60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 130 0 1 {name=l39 sig_type=std_logic lab=off}
C {lab_pin.sym} 2240 130 0 0 {name=l40 sig_type=std_logic lab=off_slow_b}
C {lab_pin.sym} 2720 10 0 1 {name=l41 sig_type=std_logic lab=Q2D}
C {lab_pin.sym} 2660 60 0 0 {name=l42 sig_type=std_logic lab=off}
C {lab_pin.sym} 2790 60 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 200 0 0 {name=l45 sig_type=std_logic lab=off}
C {lab_pin.sym} 2790 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 130 0 1 {name=l47 sig_type=std_logic lab=VCASD}
C {lab_pin.sym} 2720 290 0 1 {name=l47a sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2660 340 0 0 {name=l47b sig_type=std_logic lab=off}
C {lab_pin.sym} 2790 340 0 1 {name=l47c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 390 0 1 {name=l47d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 910 0 1 {name=l48 sig_type=std_logic lab=delay}
C {lab_pin.sym} 400 1010 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 710 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 760 0 0 {name=l51 sig_type=std_logic lab=on}
C {lab_pin.sym} 790 760 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 960 0 0 {name=l53 sig_type=std_logic lab=rel_b}
C {lab_pin.sym} 790 960 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 860 0 1 {name=l55 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1020 910 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 960 0 0 {name=l57 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1090 960 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1070 0 1 {name=l59 sig_type=std_logic lab=delay_cas}
C {lab_pin.sym} 810 1140 0 0 {name=l60 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 940 1140 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1190 0 0 {name=l62 sig_type=std_logic lab=delay_unit}
C {lab_pin.sym} 870 1290 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 1240 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 940 1240 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 910 0 1 {name=l66 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1420 1010 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 960 0 0 {name=l68 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1490 960 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 850 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 900 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1090 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1890 1040 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 970 0 1 {name=l74 sig_type=std_logic lab=delay_x1}
C {lab_pin.sym} 1740 970 0 0 {name=l75 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2120 850 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2190 900 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1090 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2190 1040 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 970 0 1 {name=l80 sig_type=std_logic lab=delay_x2}
C {lab_pin.sym} 2040 970 0 0 {name=l81 sig_type=std_logic lab=delay_x1}
C {lab_pin.sym} 2420 850 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2490 900 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1090 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2490 1040 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 970 0 1 {name=l86 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2340 970 0 0 {name=l87 sig_type=std_logic lab=delay_x2}
C {lab_pin.sym} 2720 850 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2790 900 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1090 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2790 1040 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 970 0 1 {name=l92 sig_type=std_logic lab=rel_b}
C {lab_pin.sym} 2640 970 0 0 {name=l93 sig_type=std_logic lab=rel}
C {lab_pin.sym} 420 1570 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1620 0 0 {name=l95 sig_type=std_logic lab=rel}
C {lab_pin.sym} 490 1620 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1670 0 0 {name=l97 sig_type=std_logic lab=wake_p}
C {lab_pin.sym} 360 1720 0 0 {name=l98 sig_type=std_logic lab=started}
C {lab_pin.sym} 490 1720 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1910 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1860 0 0 {name=l101 sig_type=std_logic lab=rel}
C {lab_pin.sym} 490 1860 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1910 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1860 0 0 {name=l104 sig_type=std_logic lab=started}
C {lab_pin.sym} 790 1860 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1790 0 0 {name=l106 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 1120 1570 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1620 0 0 {name=l108 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1190 1620 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1670 0 0 {name=l110 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 1060 1720 0 0 {name=l111 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 1190 1720 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1910 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1860 0 0 {name=l114 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1190 1860 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1910 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1860 0 0 {name=l117 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 1490 1860 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1790 0 0 {name=l119 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1920 1630 0 1 {name=l120 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 1730 0 1 {name=l121 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 1860 1680 0 0 {name=l122 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1990 1680 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1630 0 1 {name=l124 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2220 1730 0 1 {name=l125 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 2160 1680 0 0 {name=l126 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2290 1680 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 1630 0 1 {name=l128 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 2500 1730 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 1570 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 1620 0 0 {name=l131 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 2990 1620 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 1670 0 0 {name=l133 sig_type=std_logic lab=su_p}
C {lab_pin.sym} 2860 1720 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2990 1720 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 1910 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 1860 0 0 {name=l137 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2990 1860 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1910 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 1860 0 0 {name=l140 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 3290 1860 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 1790 0 0 {name=l142 sig_type=std_logic lab=su}
C {lab_pin.sym} 3520 1810 0 1 {name=l143 sig_type=std_logic lab=NOD1}
C {lab_pin.sym} 3520 1910 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 1860 0 0 {name=l145 sig_type=std_logic lab=su}
C {lab_pin.sym} 3590 1860 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 60 0 0 {name=E1p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=E1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=La
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=Lb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=Lc
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 60 0 0 {name=Ld
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 60 0 0 {name=B1p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=B1n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 60 0 0 {name=B2p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=B2n
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2040 200 0 0 {name=B2c
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 60 0 0 {name=B3p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=B3n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 60 0 0 {name=PG
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 200 0 0 {name=CL
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 340 0 0 {name=CV
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 1240 0 0 {name=DU
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 1140 0 0 {name=DC
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=DS1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 960 0 0 {name=DS2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 760 0 0 {name=DR
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=CD
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 960 0 0 {name=DK
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=D4p
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1040 0 0 {name=D4n
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=D5p
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=D5n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=D6p
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1040 0 0 {name=D6n
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 900 0 0 {name=D7p
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1040 0 0 {name=D7n
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1620 0 0 {name=G1a
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1720 0 0 {name=G1b
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1860 0 0 {name=G1c
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1860 0 0 {name=G1d
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1620 0 0 {name=G2a
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1720 0 0 {name=G2b
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1860 0 0 {name=G2c
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1860 0 0 {name=G2d
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1680 0 0 {name=H1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1680 0 0 {name=H2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2500 1680 0 0 {name=CT
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1620 0 0 {name=S1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1720 0 0 {name=S2
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1860 0 0 {name=S3
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1860 0 0 {name=S4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1860 0 0 {name=S5
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Hold edges
HC and HBC slow the rise of hold and the fall of hold_b} 1250 1960 0 0 0.3 0.3 {}
N 1300 2090 1300 2110 {}
N 1300 2170 1300 2190 {}
N 1620 2020 1620 2040 {}
N 1620 2070 1690 2070 {}
N 1620 2100 1620 2140 {}
N 1620 2140 1620 2180 {}
N 1620 2140 1690 2140 {}
N 1620 2240 1620 2260 {}
N 1620 2210 1690 2210 {}
N 1560 2070 1580 2070 {}
N 1560 2070 1560 2140 {}
N 1560 2140 1560 2210 {}
N 1560 2210 1580 2210 {}
N 1540 2140 1560 2140 {}
N 1900 2090 1900 2110 {}
N 1900 2170 1900 2190 {}
N 2220 2090 2220 2110 {}
N 2220 2170 2220 2190 {}
N 2160 2140 2180 2140 {}
N 2220 2140 2290 2140 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2140 0 0 {name=HC
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 2090 0 1 {name=l_new1 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1300 2190 0 1 {name=l_new2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2070 0 0 {name=G3p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2210 0 0 {name=G3n
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2020 0 1 {name=l_new3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 2070 0 1 {name=l_new4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 2140 0 1 {name=l_new5 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1620 2260 0 1 {name=l_new6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1690 2210 0 1 {name=l_new7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 2140 0 0 {name=l_new8 sig_type=std_logic lab=hold}
C {sg13g2_pr/cap_cmim.sym} 1900 2140 0 0 {name=HBC
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1900 2090 0 1 {name=l_new9 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1900 2190 0 1 {name=l_new10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2140 0 0 {name=HD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2090 0 1 {name=l_new11 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2220 2190 0 1 {name=l_new12 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2160 2140 0 0 {name=l_new13 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2290 2140 0 1 {name=l_new14 sig_type=std_logic lab=VSS}
T {Start-up latch
started is set by the first pulse of su while on is high, never
during the supply ramp with EN low, and cleared by done.
It keeps the hold closed while VBNA settles past the start-up's
trip point, and through B1s, B1m the channel stays on if EN falls
before then. NOR gates 1u/0.45u PMOS, 0.5u/0.45u NMOS} 300 2330 0 0 0.3 0.3 {}
N 420 2450 420 2470 {}
N 420 2500 490 2500 {}
N 360 2500 380 2500 {}
N 420 2530 420 2570 {}
N 420 2600 490 2600 {}
N 360 2600 380 2600 {}
N 420 2630 420 2670 {}
N 420 2670 420 2710 {}
N 420 2670 720 2670 {}
N 720 2670 720 2710 {}
N 420 2770 420 2790 {}
N 360 2740 380 2740 {}
N 420 2740 490 2740 {}
N 720 2770 720 2790 {}
N 660 2740 680 2740 {}
N 720 2740 790 2740 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2500 0 0 {name=F1a
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=F1b
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2740 0 0 {name=F1c
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2740 0 0 {name=F1d
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2450 0 1 {name=l_st1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 490 2500 0 1 {name=l_st2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 2500 0 0 {name=l_st3 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 2550 0 0 {name=l_st4 sig_type=std_logic lab=started_p1}
C {lab_pin.sym} 360 2600 0 0 {name=l_st5 sig_type=std_logic lab=started}
C {lab_pin.sym} 490 2600 0 1 {name=l_st6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2670 0 0 {name=l_st7 sig_type=std_logic lab=started_b}
C {lab_pin.sym} 420 2790 0 1 {name=l_st8 sig_type=std_logic lab=started_n}
C {lab_pin.sym} 360 2740 0 0 {name=l_st9 sig_type=std_logic lab=su}
C {lab_pin.sym} 490 2740 0 1 {name=l_st10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2790 0 1 {name=l_st11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2740 0 0 {name=l_st12 sig_type=std_logic lab=started}
C {lab_pin.sym} 790 2740 0 1 {name=l_st13 sig_type=std_logic lab=VSS}
N 1120 2450 1120 2470 {}
N 1120 2500 1190 2500 {}
N 1060 2500 1080 2500 {}
N 1120 2530 1120 2570 {}
N 1120 2600 1190 2600 {}
N 1060 2600 1080 2600 {}
N 1120 2630 1120 2670 {}
N 1120 2670 1120 2710 {}
N 1120 2670 1420 2670 {}
N 1420 2670 1420 2710 {}
N 1120 2770 1120 2790 {}
N 1060 2740 1080 2740 {}
N 1120 2740 1190 2740 {}
N 1420 2770 1420 2790 {}
N 1360 2740 1380 2740 {}
N 1420 2740 1490 2740 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2500 0 0 {name=F2a
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2600 0 0 {name=F2b
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2740 0 0 {name=F2c
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2740 0 0 {name=F2d
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 2450 0 1 {name=l_st14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1190 2500 0 1 {name=l_st15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2500 0 0 {name=l_st16 sig_type=std_logic lab=done}
C {lab_pin.sym} 1120 2550 0 0 {name=l_st17 sig_type=std_logic lab=started_p2}
C {lab_pin.sym} 1060 2600 0 0 {name=l_st18 sig_type=std_logic lab=started_b}
C {lab_pin.sym} 1190 2600 0 1 {name=l_st19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 2670 0 0 {name=l_st20 sig_type=std_logic lab=started}
C {lab_pin.sym} 1120 2790 0 1 {name=l_st21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2740 0 0 {name=l_st22 sig_type=std_logic lab=done}
C {lab_pin.sym} 1190 2740 0 1 {name=l_st23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2790 0 1 {name=l_st24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 2740 0 0 {name=l_st25 sig_type=std_logic lab=started_b}
C {lab_pin.sym} 1490 2740 0 1 {name=l_st26 sig_type=std_logic lab=VSS}
N 1920 2500 1920 2520 {}
N 1920 2580 1920 2600 {}
N 1860 2550 1880 2550 {}
N 1920 2550 1990 2550 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2550 0 0 {name=F1f
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 2500 0 1 {name=l_tm201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 2600 0 1 {name=l_tm202 sig_type=std_logic lab=started_p1}
C {lab_pin.sym} 1860 2550 0 0 {name=l_tm203 sig_type=std_logic lab=on}
C {lab_pin.sym} 1990 2550 0 1 {name=l_tm204 sig_type=std_logic lab=VDD}
N 2220 2500 2220 2520 {}
N 2220 2580 2220 2600 {}
N 2160 2550 2180 2550 {}
N 2220 2550 2290 2550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2550 0 0 {name=F1e
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2500 0 1 {name=l_tm205 sig_type=std_logic lab=started_n}
C {lab_pin.sym} 2220 2600 0 1 {name=l_tm206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 2550 0 0 {name=l_tm207 sig_type=std_logic lab=on}
C {lab_pin.sym} 2290 2550 0 1 {name=l_tm208 sig_type=std_logic lab=VSS}
N 1000 320 1000 340 {}
N 1000 400 1000 420 {}
C {sg13g2_pr/cap_cmim.sym} 1000 370 0 0 {name=CON
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 320 0 1 {name=l_tm301 sig_type=std_logic lab=on}
C {lab_pin.sym} 1000 420 0 1 {name=l_tm302 sig_type=std_logic lab=VSS}
N 1200 320 1200 340 {}
N 1200 400 1200 420 {}
C {sg13g2_pr/cap_cmim.sym} 1200 370 0 0 {name=CLB
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 320 0 1 {name=l_tm303 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1200 420 0 1 {name=l_tm304 sig_type=std_logic lab=VDD}
N 1500 2500 1500 2520 {}
N 1500 2580 1500 2600 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2550 0 0 {name=CS
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 2500 0 1 {name=l_tm305 sig_type=std_logic lab=started}
C {lab_pin.sym} 1500 2600 0 1 {name=l_tm306 sig_type=std_logic lab=VSS}
T {On override
B1s in series with B1p and B1m beside B1n
turn B1 into a NOR of on and started} 1400 2900 0 0 0.3 0.3 {}
N 1520 3000 1520 3020 {}
N 1520 3080 1520 3100 {}
N 1460 3050 1480 3050 {}
N 1520 3050 1590 3050 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3050 0 0 {name=B1s
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 3000 0 1 {name=l_tm1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3100 0 1 {name=l_tm2 sig_type=std_logic lab=on_p}
C {lab_pin.sym} 1460 3050 0 0 {name=l_tm3 sig_type=std_logic lab=started}
C {lab_pin.sym} 1590 3050 0 1 {name=l_tm4 sig_type=std_logic lab=VDD}
N 1820 3000 1820 3020 {}
N 1820 3080 1820 3100 {}
N 1760 3050 1780 3050 {}
N 1820 3050 1890 3050 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3050 0 0 {name=B1m
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 3000 0 1 {name=l_tm5 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1820 3100 0 1 {name=l_tm6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 3050 0 0 {name=l_tm7 sig_type=std_logic lab=started}
C {lab_pin.sym} 1890 3050 0 1 {name=l_tm8 sig_type=std_logic lab=VSS}
T {Start-up timer
TU1 to TU5 0.5u/20u in series on VBN sink about a tenth of the live
LSB current, the W/L of ten array units in series at a quarter of their
gate load on VBN, which slowed the wake; one 0.5u/100u device left the
operating point unsolved,
steered by TS1, TS2 into CTM (22u x 22u, 0.73 pF) while
started is set and to VDD otherwise, so they never change state and
kick VBN. About 130 us at typical, for the loop to settle from the
start-up's overshoot. TR is driven from started_b through TB, because
a partly fallen started left TR half on against the stack.
TI 0.3u/10u limits crowbar current on the slow ramp.
CTM low at power-up and CS (5u x 5u) keep started clear} 300 3250 0 0 0.3 0.3 {}
N 420 3500 420 3520 {}
N 420 3580 420 3600 {}
N 360 3550 380 3550 {}
N 420 3550 490 3550 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3550 0 0 {name=TBp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 3500 0 1 {name=l_tm101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3600 0 1 {name=l_tm102 sig_type=std_logic lab=run_timer}
C {lab_pin.sym} 360 3550 0 0 {name=l_tm103 sig_type=std_logic lab=started_b}
C {lab_pin.sym} 490 3550 0 1 {name=l_tm104 sig_type=std_logic lab=VDD}
N 720 3500 720 3520 {}
N 720 3580 720 3600 {}
N 660 3550 680 3550 {}
N 720 3550 790 3550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3550 0 0 {name=TBn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 3500 0 1 {name=l_tm105 sig_type=std_logic lab=run_timer}
C {lab_pin.sym} 720 3600 0 1 {name=l_tm106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 3550 0 0 {name=l_tm107 sig_type=std_logic lab=started_b}
C {lab_pin.sym} 790 3550 0 1 {name=l_tm108 sig_type=std_logic lab=VSS}
N 1020 3500 1020 3520 {}
N 1020 3580 1020 3600 {}
N 960 3550 980 3550 {}
N 1020 3550 1090 3550 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3550 0 0 {name=TR
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3500 0 1 {name=l_tm109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3600 0 1 {name=l_tm110 sig_type=std_logic lab=timer}
C {lab_pin.sym} 960 3550 0 0 {name=l_tm111 sig_type=std_logic lab=run_timer}
C {lab_pin.sym} 1090 3550 0 1 {name=l_tm112 sig_type=std_logic lab=VDD}
N 1300 3500 1300 3520 {}
N 1300 3580 1300 3600 {}
C {sg13g2_pr/cap_cmim.sym} 1300 3550 0 0 {name=CTM
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 3500 0 1 {name=l_tm113 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1300 3600 0 1 {name=l_tm114 sig_type=std_logic lab=VSS}
N 1620 3500 1620 3520 {}
N 1620 3580 1620 3600 {}
N 1560 3550 1580 3550 {}
N 1620 3550 1690 3550 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3550 0 0 {name=TIp
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 3500 0 1 {name=l_tm115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3600 0 1 {name=l_tm116 sig_type=std_logic lab=done}
C {lab_pin.sym} 1560 3550 0 0 {name=l_tm117 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1690 3550 0 1 {name=l_tm118 sig_type=std_logic lab=VDD}
N 1920 3500 1920 3520 {}
N 1920 3580 1920 3600 {}
N 1860 3550 1880 3550 {}
N 1920 3550 1990 3550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3550 0 0 {name=TIn
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 3500 0 1 {name=l_tm119 sig_type=std_logic lab=done}
C {lab_pin.sym} 1920 3600 0 1 {name=l_tm120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 3550 0 0 {name=l_tm121 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1990 3550 0 1 {name=l_tm122 sig_type=std_logic lab=VSS}
N 2220 3500 2220 3520 {}
N 2220 3580 2220 3600 {}
N 2160 3550 2180 3550 {}
N 2220 3550 2290 3550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 3550 0 0 {name=TS1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 3500 0 1 {name=l_tm123 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2220 3600 0 1 {name=l_tm124 sig_type=std_logic lab=timer_top}
C {lab_pin.sym} 2160 3550 0 0 {name=l_tm125 sig_type=std_logic lab=run_timer}
C {lab_pin.sym} 2290 3550 0 1 {name=l_tm126 sig_type=std_logic lab=VSS}
N 2520 3500 2520 3520 {}
N 2520 3580 2520 3600 {}
N 2460 3550 2480 3550 {}
N 2520 3550 2590 3550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 3550 0 0 {name=TS2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 3500 0 1 {name=l_tm127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 3600 0 1 {name=l_tm128 sig_type=std_logic lab=timer_top}
C {lab_pin.sym} 2460 3550 0 0 {name=l_tm129 sig_type=std_logic lab=started_b}
C {lab_pin.sym} 2590 3550 0 1 {name=l_tm130 sig_type=std_logic lab=VSS}
N 420 3750 420 3770 {}
N 420 3830 420 3850 {}
N 360 3800 380 3800 {}
N 420 3800 490 3800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3800 0 0 {name=TU1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 3750 0 1 {name=l_tu301 sig_type=std_logic lab=timer_top}
C {lab_pin.sym} 420 3850 0 1 {name=l_tu302 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 360 3800 0 0 {name=l_tu303 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 490 3800 0 1 {name=l_tu304 sig_type=std_logic lab=VSS}
N 670 3750 670 3770 {}
N 670 3830 670 3850 {}
N 610 3800 630 3800 {}
N 670 3800 740 3800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 3800 0 0 {name=TU2
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 3750 0 1 {name=l_tu305 sig_type=std_logic lab=timer1}
C {lab_pin.sym} 670 3850 0 1 {name=l_tu306 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 610 3800 0 0 {name=l_tu307 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 3800 0 1 {name=l_tu308 sig_type=std_logic lab=VSS}
N 920 3750 920 3770 {}
N 920 3830 920 3850 {}
N 860 3800 880 3800 {}
N 920 3800 990 3800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3800 0 0 {name=TU3
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 3750 0 1 {name=l_tu309 sig_type=std_logic lab=timer2}
C {lab_pin.sym} 920 3850 0 1 {name=l_tu310 sig_type=std_logic lab=timer3}
C {lab_pin.sym} 860 3800 0 0 {name=l_tu311 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 990 3800 0 1 {name=l_tu312 sig_type=std_logic lab=VSS}
N 1170 3750 1170 3770 {}
N 1170 3830 1170 3850 {}
N 1110 3800 1130 3800 {}
N 1170 3800 1240 3800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 3800 0 0 {name=TU4
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 3750 0 1 {name=l_tu313 sig_type=std_logic lab=timer3}
C {lab_pin.sym} 1170 3850 0 1 {name=l_tu314 sig_type=std_logic lab=timer4}
C {lab_pin.sym} 1110 3800 0 0 {name=l_tu315 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1240 3800 0 1 {name=l_tu316 sig_type=std_logic lab=VSS}
N 1420 3750 1420 3770 {}
N 1420 3830 1420 3850 {}
N 1360 3800 1380 3800 {}
N 1420 3800 1490 3800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3800 0 0 {name=TU5
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 3750 0 1 {name=l_tu317 sig_type=std_logic lab=timer4}
C {lab_pin.sym} 1420 3850 0 1 {name=l_tu318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 3800 0 0 {name=l_tu319 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1490 3800 0 1 {name=l_tu320 sig_type=std_logic lab=VSS}
