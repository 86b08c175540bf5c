v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac DAC matched core} 0 -240 0 0 0.8 0.8 {}
T {Reference pair
Q1, Q2 2u/40u keep Q1 out of weak inversion at 10 nA
80 um2 each for matching
Q1 source and well on VB1, Q2 on VDD} 300 -130 0 0 0.3 0.3 {}
T {MN0
MN0 two in series by two in parallel, unit W/L at four times the area} 300 250 0 0 0.3 0.3 {}
T {Trickle
ten units in series
for LSB/10 (10 nA)} 1100 -130 0 0 0.3 0.3 {}
T {Dummies
at VSS around
the array} 1560 710 0 0 0.3 0.3 {}
T {Array
unit 1u/20u, about 100 nA at 0.2 V overdrive
20 um2 for about 1% unit matching
63 unit gates give most of the hold capacitance on VBNA} 1840 710 0 0 0.3 0.3 {}
T {Bit 0} 2280 800 0 0 0.5 0.5 {}
T {Bit 1} 3280 800 0 0 0.5 0.5 {}
T {Bit 2} 4280 800 0 0 0.5 0.5 {}
T {Bit 3} 5280 800 0 0 0.5 0.5 {}
T {Bit 4} 6280 800 0 0 0.5 0.5 {}
T {Bit 5} 7280 800 0 0 0.5 0.5 {}
N 420 50 420 70 {}
N 420 130 420 150 {}
N 360 100 380 100 {}
N 420 100 490 100 {}
N 720 50 720 70 {}
N 720 130 720 150 {}
N 660 100 680 100 {}
N 720 100 790 100 {}
N 420 470 420 490 {}
N 360 520 380 520 {}
N 420 520 490 520 {}
N 420 550 420 590 {}
N 420 650 420 670 {}
N 360 620 380 620 {}
N 420 620 490 620 {}
N 720 470 720 490 {}
N 660 520 680 520 {}
N 720 520 790 520 {}
N 720 550 720 590 {}
N 720 650 720 670 {}
N 660 620 680 620 {}
N 720 620 790 620 {}
N 1220 10 1220 30 {}
N 1160 60 1180 60 {}
N 1220 60 1290 60 {}
N 1220 90 1220 130 {}
N 1160 160 1180 160 {}
N 1220 160 1290 160 {}
N 1220 190 1220 230 {}
N 1160 260 1180 260 {}
N 1220 260 1290 260 {}
N 1220 290 1220 330 {}
N 1160 360 1180 360 {}
N 1220 360 1290 360 {}
N 1220 390 1220 430 {}
N 1160 460 1180 460 {}
N 1220 460 1290 460 {}
N 1220 490 1220 530 {}
N 1160 560 1180 560 {}
N 1220 560 1290 560 {}
N 1220 590 1220 630 {}
N 1160 660 1180 660 {}
N 1220 660 1290 660 {}
N 1220 690 1220 730 {}
N 1160 760 1180 760 {}
N 1220 760 1290 760 {}
N 1220 790 1220 830 {}
N 1160 860 1180 860 {}
N 1220 860 1290 860 {}
N 1220 890 1220 930 {}
N 1220 990 1220 1010 {}
N 1160 960 1180 960 {}
N 1220 960 1290 960 {}
N 2020 850 2020 870 {}
N 2020 930 2020 950 {}
N 1960 900 1980 900 {}
N 2020 900 2090 900 {}
N 3020 850 3020 870 {}
N 3020 930 3020 950 {}
N 2960 900 2980 900 {}
N 3020 900 3090 900 {}
N 3260 850 3260 870 {}
N 3260 930 3260 950 {}
N 3200 900 3220 900 {}
N 3260 900 3330 900 {}
N 4020 850 4020 870 {}
N 4020 930 4020 950 {}
N 3960 900 3980 900 {}
N 4020 900 4090 900 {}
N 4260 850 4260 870 {}
N 4260 930 4260 950 {}
N 4200 900 4220 900 {}
N 4260 900 4330 900 {}
N 4500 850 4500 870 {}
N 4500 930 4500 950 {}
N 4440 900 4460 900 {}
N 4500 900 4570 900 {}
N 4740 850 4740 870 {}
N 4740 930 4740 950 {}
N 4680 900 4700 900 {}
N 4740 900 4810 900 {}
N 5020 850 5020 870 {}
N 5020 930 5020 950 {}
N 4960 900 4980 900 {}
N 5020 900 5090 900 {}
N 5260 850 5260 870 {}
N 5260 930 5260 950 {}
N 5200 900 5220 900 {}
N 5260 900 5330 900 {}
N 5500 850 5500 870 {}
N 5500 930 5500 950 {}
N 5440 900 5460 900 {}
N 5500 900 5570 900 {}
N 5740 850 5740 870 {}
N 5740 930 5740 950 {}
N 5680 900 5700 900 {}
N 5740 900 5810 900 {}
N 5020 990 5020 1010 {}
N 5020 1070 5020 1090 {}
N 4960 1040 4980 1040 {}
N 5020 1040 5090 1040 {}
N 5260 990 5260 1010 {}
N 5260 1070 5260 1090 {}
N 5200 1040 5220 1040 {}
N 5260 1040 5330 1040 {}
N 5500 990 5500 1010 {}
N 5500 1070 5500 1090 {}
N 5440 1040 5460 1040 {}
N 5500 1040 5570 1040 {}
N 5740 990 5740 1010 {}
N 5740 1070 5740 1090 {}
N 5680 1040 5700 1040 {}
N 5740 1040 5810 1040 {}
N 6020 850 6020 870 {}
N 6020 930 6020 950 {}
N 5960 900 5980 900 {}
N 6020 900 6090 900 {}
N 6260 850 6260 870 {}
N 6260 930 6260 950 {}
N 6200 900 6220 900 {}
N 6260 900 6330 900 {}
N 6500 850 6500 870 {}
N 6500 930 6500 950 {}
N 6440 900 6460 900 {}
N 6500 900 6570 900 {}
N 6740 850 6740 870 {}
N 6740 930 6740 950 {}
N 6680 900 6700 900 {}
N 6740 900 6810 900 {}
N 6020 990 6020 1010 {}
N 6020 1070 6020 1090 {}
N 5960 1040 5980 1040 {}
N 6020 1040 6090 1040 {}
N 6260 990 6260 1010 {}
N 6260 1070 6260 1090 {}
N 6200 1040 6220 1040 {}
N 6260 1040 6330 1040 {}
N 6500 990 6500 1010 {}
N 6500 1070 6500 1090 {}
N 6440 1040 6460 1040 {}
N 6500 1040 6570 1040 {}
N 6740 990 6740 1010 {}
N 6740 1070 6740 1090 {}
N 6680 1040 6700 1040 {}
N 6740 1040 6810 1040 {}
N 6020 1130 6020 1150 {}
N 6020 1210 6020 1230 {}
N 5960 1180 5980 1180 {}
N 6020 1180 6090 1180 {}
N 6260 1130 6260 1150 {}
N 6260 1210 6260 1230 {}
N 6200 1180 6220 1180 {}
N 6260 1180 6330 1180 {}
N 6500 1130 6500 1150 {}
N 6500 1210 6500 1230 {}
N 6440 1180 6460 1180 {}
N 6500 1180 6570 1180 {}
N 6740 1130 6740 1150 {}
N 6740 1210 6740 1230 {}
N 6680 1180 6700 1180 {}
N 6740 1180 6810 1180 {}
N 6020 1270 6020 1290 {}
N 6020 1350 6020 1370 {}
N 5960 1320 5980 1320 {}
N 6020 1320 6090 1320 {}
N 6260 1270 6260 1290 {}
N 6260 1350 6260 1370 {}
N 6200 1320 6220 1320 {}
N 6260 1320 6330 1320 {}
N 6500 1270 6500 1290 {}
N 6500 1350 6500 1370 {}
N 6440 1320 6460 1320 {}
N 6500 1320 6570 1320 {}
N 6740 1270 6740 1290 {}
N 6740 1350 6740 1370 {}
N 6680 1320 6700 1320 {}
N 6740 1320 6810 1320 {}
N 7020 850 7020 870 {}
N 7020 930 7020 950 {}
N 6960 900 6980 900 {}
N 7020 900 7090 900 {}
N 7260 850 7260 870 {}
N 7260 930 7260 950 {}
N 7200 900 7220 900 {}
N 7260 900 7330 900 {}
N 7500 850 7500 870 {}
N 7500 930 7500 950 {}
N 7440 900 7460 900 {}
N 7500 900 7570 900 {}
N 7740 850 7740 870 {}
N 7740 930 7740 950 {}
N 7680 900 7700 900 {}
N 7740 900 7810 900 {}
N 7020 990 7020 1010 {}
N 7020 1070 7020 1090 {}
N 6960 1040 6980 1040 {}
N 7020 1040 7090 1040 {}
N 7260 990 7260 1010 {}
N 7260 1070 7260 1090 {}
N 7200 1040 7220 1040 {}
N 7260 1040 7330 1040 {}
N 7500 990 7500 1010 {}
N 7500 1070 7500 1090 {}
N 7440 1040 7460 1040 {}
N 7500 1040 7570 1040 {}
N 7740 990 7740 1010 {}
N 7740 1070 7740 1090 {}
N 7680 1040 7700 1040 {}
N 7740 1040 7810 1040 {}
N 7020 1130 7020 1150 {}
N 7020 1210 7020 1230 {}
N 6960 1180 6980 1180 {}
N 7020 1180 7090 1180 {}
N 7260 1130 7260 1150 {}
N 7260 1210 7260 1230 {}
N 7200 1180 7220 1180 {}
N 7260 1180 7330 1180 {}
N 7500 1130 7500 1150 {}
N 7500 1210 7500 1230 {}
N 7440 1180 7460 1180 {}
N 7500 1180 7570 1180 {}
N 7740 1130 7740 1150 {}
N 7740 1210 7740 1230 {}
N 7680 1180 7700 1180 {}
N 7740 1180 7810 1180 {}
N 7020 1270 7020 1290 {}
N 7020 1350 7020 1370 {}
N 6960 1320 6980 1320 {}
N 7020 1320 7090 1320 {}
N 7260 1270 7260 1290 {}
N 7260 1350 7260 1370 {}
N 7200 1320 7220 1320 {}
N 7260 1320 7330 1320 {}
N 7500 1270 7500 1290 {}
N 7500 1350 7500 1370 {}
N 7440 1320 7460 1320 {}
N 7500 1320 7570 1320 {}
N 7740 1270 7740 1290 {}
N 7740 1350 7740 1370 {}
N 7680 1320 7700 1320 {}
N 7740 1320 7810 1320 {}
N 7020 1410 7020 1430 {}
N 7020 1490 7020 1510 {}
N 6960 1460 6980 1460 {}
N 7020 1460 7090 1460 {}
N 7260 1410 7260 1430 {}
N 7260 1490 7260 1510 {}
N 7200 1460 7220 1460 {}
N 7260 1460 7330 1460 {}
N 7500 1410 7500 1430 {}
N 7500 1490 7500 1510 {}
N 7440 1460 7460 1460 {}
N 7500 1460 7570 1460 {}
N 7740 1410 7740 1430 {}
N 7740 1490 7740 1510 {}
N 7680 1460 7700 1460 {}
N 7740 1460 7810 1460 {}
N 7020 1550 7020 1570 {}
N 7020 1630 7020 1650 {}
N 6960 1600 6980 1600 {}
N 7020 1600 7090 1600 {}
N 7260 1550 7260 1570 {}
N 7260 1630 7260 1650 {}
N 7200 1600 7220 1600 {}
N 7260 1600 7330 1600 {}
N 7500 1550 7500 1570 {}
N 7500 1630 7500 1650 {}
N 7440 1600 7460 1600 {}
N 7500 1600 7570 1600 {}
N 7740 1550 7740 1570 {}
N 7740 1630 7740 1650 {}
N 7680 1600 7700 1600 {}
N 7740 1600 7810 1600 {}
N 7020 1690 7020 1710 {}
N 7020 1770 7020 1790 {}
N 6960 1740 6980 1740 {}
N 7020 1740 7090 1740 {}
N 7260 1690 7260 1710 {}
N 7260 1770 7260 1790 {}
N 7200 1740 7220 1740 {}
N 7260 1740 7330 1740 {}
N 7500 1690 7500 1710 {}
N 7500 1770 7500 1790 {}
N 7440 1740 7460 1740 {}
N 7500 1740 7570 1740 {}
N 7740 1690 7740 1710 {}
N 7740 1770 7740 1790 {}
N 7680 1740 7700 1740 {}
N 7740 1740 7810 1740 {}
N 7020 1830 7020 1850 {}
N 7020 1910 7020 1930 {}
N 6960 1880 6980 1880 {}
N 7020 1880 7090 1880 {}
N 7260 1830 7260 1850 {}
N 7260 1910 7260 1930 {}
N 7200 1880 7220 1880 {}
N 7260 1880 7330 1880 {}
N 7500 1830 7500 1850 {}
N 7500 1910 7500 1930 {}
N 7440 1880 7460 1880 {}
N 7500 1880 7570 1880 {}
N 7740 1830 7740 1850 {}
N 7740 1910 7740 1930 {}
N 7680 1880 7700 1880 {}
N 7740 1880 7810 1880 {}
N 1680 850 1680 870 {}
N 1680 930 1680 950 {}
N 1620 900 1640 900 {}
N 1680 900 1750 900 {}
N 1680 990 1680 1010 {}
N 1680 1070 1680 1090 {}
N 1620 1040 1640 1040 {}
N 1680 1040 1750 1040 {}
N 1680 1130 1680 1150 {}
N 1680 1210 1680 1230 {}
N 1620 1180 1640 1180 {}
N 1680 1180 1750 1180 {}
N 1680 1270 1680 1290 {}
N 1680 1350 1680 1370 {}
N 1620 1320 1640 1320 {}
N 1680 1320 1750 1320 {}
N 8020 850 8020 870 {}
N 8020 930 8020 950 {}
N 7960 900 7980 900 {}
N 8020 900 8090 900 {}
N 8020 990 8020 1010 {}
N 8020 1070 8020 1090 {}
N 7960 1040 7980 1040 {}
N 8020 1040 8090 1040 {}
N 8020 1130 8020 1150 {}
N 8020 1210 8020 1230 {}
N 7960 1180 7980 1180 {}
N 8020 1180 8090 1180 {}
N 8020 1270 8020 1290 {}
N 8020 1350 8020 1370 {}
N 7960 1320 7980 1320 {}
N 8020 1320 8090 1320 {}
C {lab_pin.sym} 420 50 0 1 {name=l1 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 420 150 0 1 {name=l2 sig_type=std_logic lab=NOD1}
C {lab_pin.sym} 360 100 0 0 {name=l3 sig_type=std_logic lab=NOD1}
C {lab_pin.sym} 490 100 0 1 {name=l4 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 720 50 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 150 0 1 {name=l6 sig_type=std_logic lab=Q2D}
C {lab_pin.sym} 660 100 0 0 {name=l7 sig_type=std_logic lab=NOD1}
C {lab_pin.sym} 790 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 470 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 360 520 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 490 520 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 570 0 0 {name=l15 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 420 670 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 620 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 490 620 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 470 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 520 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 790 520 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 570 0 0 {name=l22 sig_type=std_logic lab=n0c}
C {lab_pin.sym} 720 670 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 620 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 790 620 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 10 0 1 {name=l26 sig_type=std_logic lab=NOD1}
C {lab_pin.sym} 1160 60 0 0 {name=l27 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 110 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1160 160 0 0 {name=l30 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 210 0 0 {name=l32 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1160 260 0 0 {name=l33 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 260 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 310 0 0 {name=l35 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 360 0 0 {name=l36 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 360 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 410 0 0 {name=l38 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1160 460 0 0 {name=l39 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 510 0 0 {name=l41 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1160 560 0 0 {name=l42 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 560 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 610 0 0 {name=l44 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1160 660 0 0 {name=l45 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 660 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 710 0 0 {name=l47 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1160 760 0 0 {name=l48 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 760 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 810 0 0 {name=l50 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1160 860 0 0 {name=l51 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 860 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 910 0 0 {name=l53 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1220 1010 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 960 0 0 {name=l55 sig_type=std_logic lab=VBNT}
C {lab_pin.sym} 1290 960 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 850 0 1 {name=l98 sig_type=std_logic lab=TAIL0}
C {lab_pin.sym} 2020 950 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 900 0 0 {name=l100 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 2090 900 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 850 0 1 {name=l133 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 3020 950 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 900 0 0 {name=l135 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 3090 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 850 0 1 {name=l137 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 3260 950 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 900 0 0 {name=l139 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 3330 900 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 850 0 1 {name=l172 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 4020 950 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 900 0 0 {name=l174 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 4090 900 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 850 0 1 {name=l176 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 4260 950 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 900 0 0 {name=l178 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 4330 900 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 850 0 1 {name=l180 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 4500 950 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4440 900 0 0 {name=l182 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 4570 900 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4740 850 0 1 {name=l184 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 4740 950 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4680 900 0 0 {name=l186 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 4810 900 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 850 0 1 {name=l219 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5020 950 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 900 0 0 {name=l221 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5090 900 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5260 850 0 1 {name=l223 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5260 950 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 900 0 0 {name=l225 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5330 900 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5500 850 0 1 {name=l227 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5500 950 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5440 900 0 0 {name=l229 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5570 900 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5740 850 0 1 {name=l231 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5740 950 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 900 0 0 {name=l233 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5810 900 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 990 0 1 {name=l235 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5020 1090 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 1040 0 0 {name=l237 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5090 1040 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5260 990 0 1 {name=l239 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5260 1090 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 1040 0 0 {name=l241 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5330 1040 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5500 990 0 1 {name=l243 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5500 1090 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5440 1040 0 0 {name=l245 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5570 1040 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5740 990 0 1 {name=l247 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 5740 1090 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 1040 0 0 {name=l249 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 5810 1040 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 850 0 1 {name=l282 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6020 950 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5960 900 0 0 {name=l284 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6090 900 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 850 0 1 {name=l286 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6260 950 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6200 900 0 0 {name=l288 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6330 900 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6500 850 0 1 {name=l290 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6500 950 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6440 900 0 0 {name=l292 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6570 900 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 850 0 1 {name=l294 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6740 950 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6680 900 0 0 {name=l296 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6810 900 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 990 0 1 {name=l298 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6020 1090 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5960 1040 0 0 {name=l300 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6090 1040 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 990 0 1 {name=l302 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6260 1090 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6200 1040 0 0 {name=l304 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6330 1040 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6500 990 0 1 {name=l306 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6500 1090 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6440 1040 0 0 {name=l308 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6570 1040 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 990 0 1 {name=l310 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6740 1090 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6680 1040 0 0 {name=l312 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6810 1040 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 1130 0 1 {name=l314 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6020 1230 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5960 1180 0 0 {name=l316 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6090 1180 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 1130 0 1 {name=l318 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6260 1230 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6200 1180 0 0 {name=l320 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6330 1180 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6500 1130 0 1 {name=l322 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6500 1230 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6440 1180 0 0 {name=l324 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6570 1180 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 1130 0 1 {name=l326 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6740 1230 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6680 1180 0 0 {name=l328 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6810 1180 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 1270 0 1 {name=l330 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6020 1370 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5960 1320 0 0 {name=l332 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6090 1320 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6260 1270 0 1 {name=l334 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6260 1370 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6200 1320 0 0 {name=l336 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6330 1320 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6500 1270 0 1 {name=l338 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6500 1370 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6440 1320 0 0 {name=l340 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6570 1320 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 1270 0 1 {name=l342 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 6740 1370 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6680 1320 0 0 {name=l344 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 6810 1320 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 850 0 1 {name=l377 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 950 0 1 {name=l378 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 900 0 0 {name=l379 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 900 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 850 0 1 {name=l381 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 950 0 1 {name=l382 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 900 0 0 {name=l383 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 900 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 850 0 1 {name=l385 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 950 0 1 {name=l386 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 900 0 0 {name=l387 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 900 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 850 0 1 {name=l389 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 950 0 1 {name=l390 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 900 0 0 {name=l391 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 900 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 990 0 1 {name=l393 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1090 0 1 {name=l394 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1040 0 0 {name=l395 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1040 0 1 {name=l396 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 990 0 1 {name=l397 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1090 0 1 {name=l398 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1040 0 0 {name=l399 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1040 0 1 {name=l400 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 990 0 1 {name=l401 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1090 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1040 0 0 {name=l403 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1040 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 990 0 1 {name=l405 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1090 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1040 0 0 {name=l407 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1040 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1130 0 1 {name=l409 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1230 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1180 0 0 {name=l411 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1180 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 1130 0 1 {name=l413 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1230 0 1 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1180 0 0 {name=l415 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1180 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 1130 0 1 {name=l417 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1230 0 1 {name=l418 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1180 0 0 {name=l419 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1180 0 1 {name=l420 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 1130 0 1 {name=l421 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1230 0 1 {name=l422 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1180 0 0 {name=l423 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1180 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1270 0 1 {name=l425 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1370 0 1 {name=l426 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1320 0 0 {name=l427 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1320 0 1 {name=l428 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 1270 0 1 {name=l429 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1370 0 1 {name=l430 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1320 0 0 {name=l431 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1320 0 1 {name=l432 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 1270 0 1 {name=l433 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1370 0 1 {name=l434 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1320 0 0 {name=l435 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1320 0 1 {name=l436 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 1270 0 1 {name=l437 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1370 0 1 {name=l438 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1320 0 0 {name=l439 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1320 0 1 {name=l440 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1410 0 1 {name=l441 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1510 0 1 {name=l442 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1460 0 0 {name=l443 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1460 0 1 {name=l444 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 1410 0 1 {name=l445 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1510 0 1 {name=l446 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1460 0 0 {name=l447 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1460 0 1 {name=l448 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 1410 0 1 {name=l449 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1510 0 1 {name=l450 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1460 0 0 {name=l451 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1460 0 1 {name=l452 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 1410 0 1 {name=l453 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1510 0 1 {name=l454 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1460 0 0 {name=l455 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1460 0 1 {name=l456 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1550 0 1 {name=l457 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1650 0 1 {name=l458 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1600 0 0 {name=l459 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1600 0 1 {name=l460 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 1550 0 1 {name=l461 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1650 0 1 {name=l462 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1600 0 0 {name=l463 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1600 0 1 {name=l464 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 1550 0 1 {name=l465 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1650 0 1 {name=l466 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1600 0 0 {name=l467 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1600 0 1 {name=l468 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 1550 0 1 {name=l469 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1650 0 1 {name=l470 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1600 0 0 {name=l471 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1600 0 1 {name=l472 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1690 0 1 {name=l473 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1790 0 1 {name=l474 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1740 0 0 {name=l475 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1740 0 1 {name=l476 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 1690 0 1 {name=l477 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1790 0 1 {name=l478 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1740 0 0 {name=l479 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1740 0 1 {name=l480 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 1690 0 1 {name=l481 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1790 0 1 {name=l482 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1740 0 0 {name=l483 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1740 0 1 {name=l484 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 1690 0 1 {name=l485 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1790 0 1 {name=l486 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1740 0 0 {name=l487 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1740 0 1 {name=l488 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1830 0 1 {name=l489 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7020 1930 0 1 {name=l490 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6960 1880 0 0 {name=l491 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7090 1880 0 1 {name=l492 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 1830 0 1 {name=l493 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7260 1930 0 1 {name=l494 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7200 1880 0 0 {name=l495 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7330 1880 0 1 {name=l496 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7500 1830 0 1 {name=l497 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7500 1930 0 1 {name=l498 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7440 1880 0 0 {name=l499 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7570 1880 0 1 {name=l500 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 1830 0 1 {name=l501 sig_type=std_logic lab=TAIL5}
C {lab_pin.sym} 7740 1930 0 1 {name=l502 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 1880 0 0 {name=l503 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 7810 1880 0 1 {name=l504 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 850 0 1 {name=l505 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 950 0 1 {name=l506 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l507 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 900 0 1 {name=l508 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 990 0 1 {name=l509 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1090 0 1 {name=l510 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1040 0 0 {name=l511 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 1040 0 1 {name=l512 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1130 0 1 {name=l513 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1230 0 1 {name=l514 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1180 0 0 {name=l515 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 1180 0 1 {name=l516 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1270 0 1 {name=l517 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1370 0 1 {name=l518 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1320 0 0 {name=l519 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 1320 0 1 {name=l520 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 850 0 1 {name=l521 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 950 0 1 {name=l522 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7960 900 0 0 {name=l523 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8090 900 0 1 {name=l524 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 990 0 1 {name=l525 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 1090 0 1 {name=l526 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7960 1040 0 0 {name=l527 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8090 1040 0 1 {name=l528 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 1130 0 1 {name=l529 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 1230 0 1 {name=l530 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7960 1180 0 0 {name=l531 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8090 1180 0 1 {name=l532 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 1270 0 1 {name=l533 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 1370 0 1 {name=l534 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7960 1320 0 0 {name=l535 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8090 1320 0 1 {name=l536 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=Q1
l=40u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=Q2
l=40u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=N0a
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 620 0 0 {name=N0b
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=N0c
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 620 0 0 {name=N0d
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 60 0 0 {name=T1
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=T2
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=T3
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 360 0 0 {name=T4
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 460 0 0 {name=T5
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=T6
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=T7
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 760 0 0 {name=T8
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 860 0 0 {name=T9
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=T10
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 900 0 0 {name=DM1
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1040 0 0 {name=DM2
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1180 0 0 {name=DM3
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1320 0 0 {name=DM4
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 900 0 0 {name=DM5
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 1040 0 0 {name=DM6
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 1180 0 0 {name=DM7
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 1320 0 0 {name=DM8
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=A1
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 900 0 0 {name=A2
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 900 0 0 {name=A3
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 900 0 0 {name=A4
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 900 0 0 {name=A5
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 900 0 0 {name=A6
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 900 0 0 {name=A7
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 900 0 0 {name=A8
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 900 0 0 {name=A9
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 900 0 0 {name=A10
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 900 0 0 {name=A11
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1040 0 0 {name=A12
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 1040 0 0 {name=A13
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 1040 0 0 {name=A14
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 1040 0 0 {name=A15
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 900 0 0 {name=A16
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 900 0 0 {name=A17
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 900 0 0 {name=A18
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 900 0 0 {name=A19
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 1040 0 0 {name=A20
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 1040 0 0 {name=A21
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 1040 0 0 {name=A22
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 1040 0 0 {name=A23
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 1180 0 0 {name=A24
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 1180 0 0 {name=A25
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 1180 0 0 {name=A26
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 1180 0 0 {name=A27
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 1320 0 0 {name=A28
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 1320 0 0 {name=A29
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 1320 0 0 {name=A30
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 1320 0 0 {name=A31
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 900 0 0 {name=A32
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 900 0 0 {name=A33
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 900 0 0 {name=A34
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 900 0 0 {name=A35
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1040 0 0 {name=A36
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1040 0 0 {name=A37
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1040 0 0 {name=A38
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1040 0 0 {name=A39
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1180 0 0 {name=A40
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1180 0 0 {name=A41
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1180 0 0 {name=A42
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1180 0 0 {name=A43
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1320 0 0 {name=A44
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1320 0 0 {name=A45
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1320 0 0 {name=A46
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1320 0 0 {name=A47
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1460 0 0 {name=A48
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1460 0 0 {name=A49
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1460 0 0 {name=A50
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1460 0 0 {name=A51
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1600 0 0 {name=A52
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1600 0 0 {name=A53
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1600 0 0 {name=A54
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1600 0 0 {name=A55
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1740 0 0 {name=A56
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1740 0 0 {name=A57
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1740 0 0 {name=A58
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1740 0 0 {name=A59
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1880 0 0 {name=A60
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7240 1880 0 0 {name=A61
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7480 1880 0 0 {name=A62
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7720 1880 0 0 {name=A63
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VB1 sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=NOD1 sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=Q2D sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VBN sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VBNA sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VBNT sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=TAIL0 sim_pinnumber=9}
C {iopin.sym} 0 360 0 0 {name=p10 lab=TAIL1 sim_pinnumber=10}
C {iopin.sym} 0 400 0 0 {name=p11 lab=TAIL2 sim_pinnumber=11}
C {iopin.sym} 0 440 0 0 {name=p12 lab=TAIL3 sim_pinnumber=12}
C {iopin.sym} 0 480 0 0 {name=p13 lab=TAIL4 sim_pinnumber=13}
C {iopin.sym} 0 520 0 0 {name=p14 lab=TAIL5 sim_pinnumber=14}
