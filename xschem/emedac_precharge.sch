v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac data-line precharge} 0 -240 0 0 0.8 0.8 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=DATA sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=SCAND_N sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {ipin.sym} 0 160 0 0 {name=p5 lab=D0 sim_pinnumber=5}
C {ipin.sym} 0 200 0 0 {name=p6 lab=D1 sim_pinnumber=6}
C {ipin.sym} 0 240 0 0 {name=p7 lab=D2 sim_pinnumber=7}
C {ipin.sym} 0 280 0 0 {name=p8 lab=D3 sim_pinnumber=8}
C {ipin.sym} 0 320 0 0 {name=p9 lab=D4 sim_pinnumber=9}
C {ipin.sym} 0 360 0 0 {name=p10 lab=D5 sim_pinnumber=10}
C {ipin.sym} 0 400 0 0 {name=p11 lab=VBN sim_pinnumber=11}
C {ipin.sym} 0 440 0 0 {name=p12 lab=VCAS sim_pinnumber=12}
T {Precharge
M 2u/0.5u holds DATA near VDD - Vtn and carries
full scale while no pixel is selected} 300 -160 0 0 0.3 0.3 {}
N 420 10 420 30 {}
C {lab_pin.sym} 420 10 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 420 90 420 110 {}
C {lab_pin.sym} 420 110 0 1 {name=l2 sig_type=std_logic lab=DATA}
N 360 60 380 60 {}
C {lab_pin.sym} 360 60 0 0 {name=l3 sig_type=std_logic lab=SCAND_N}
N 420 60 490 60 {}
C {lab_pin.sym} 490 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=M
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Black flag
any = D0 or ... or D5, from three NOR2 gates into a NAND3
NA, NB, NC 0.3u/12u in series discharge ZC (10u x 10u) in about
100 ns, so a code that passes through 0 for a few ns at a line edge
never reaches the buffer. The parallel PMOS recharge it in a few ns.
A six-high PMOS stack had five nodes floating at code 63, and ngspice
then found the operating point only by source stepping} 800 -200 0 0 0.3 0.3 {}
N 920 50 920 70 {}
C {lab_pin.sym} 920 50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 920 130 920 150 {}
C {lab_pin.sym} 920 150 0 1 {name=l6 sig_type=std_logic lab=pair01_s}
N 860 100 880 100 {}
C {lab_pin.sym} 860 100 0 0 {name=l7 sig_type=std_logic lab=D0}
N 920 100 990 100 {}
C {lab_pin.sym} 990 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=O0p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 250 920 270 {}
C {lab_pin.sym} 920 250 0 1 {name=l9 sig_type=std_logic lab=pair01_s}
N 920 330 920 350 {}
C {lab_pin.sym} 920 350 0 1 {name=l10 sig_type=std_logic lab=pair01}
N 860 300 880 300 {}
C {lab_pin.sym} 860 300 0 0 {name=l11 sig_type=std_logic lab=D1}
N 920 300 990 300 {}
C {lab_pin.sym} 990 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=O1p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1170 50 1170 70 {}
C {lab_pin.sym} 1170 50 0 1 {name=l13 sig_type=std_logic lab=pair01}
N 1170 130 1170 150 {}
C {lab_pin.sym} 1170 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1110 100 1130 100 {}
C {lab_pin.sym} 1110 100 0 0 {name=l15 sig_type=std_logic lab=D0}
N 1170 100 1240 100 {}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 100 0 0 {name=O0n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1170 250 1170 270 {}
C {lab_pin.sym} 1170 250 0 1 {name=l17 sig_type=std_logic lab=pair01}
N 1170 330 1170 350 {}
C {lab_pin.sym} 1170 350 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 1110 300 1130 300 {}
C {lab_pin.sym} 1110 300 0 0 {name=l19 sig_type=std_logic lab=D1}
N 1170 300 1240 300 {}
C {lab_pin.sym} 1240 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 300 0 0 {name=O1n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 50 1520 70 {}
C {lab_pin.sym} 1520 50 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1520 130 1520 150 {}
C {lab_pin.sym} 1520 150 0 1 {name=l22 sig_type=std_logic lab=pair23_s}
N 1460 100 1480 100 {}
C {lab_pin.sym} 1460 100 0 0 {name=l23 sig_type=std_logic lab=D2}
N 1520 100 1590 100 {}
C {lab_pin.sym} 1590 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=O2p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 250 1520 270 {}
C {lab_pin.sym} 1520 250 0 1 {name=l25 sig_type=std_logic lab=pair23_s}
N 1520 330 1520 350 {}
C {lab_pin.sym} 1520 350 0 1 {name=l26 sig_type=std_logic lab=pair23}
N 1460 300 1480 300 {}
C {lab_pin.sym} 1460 300 0 0 {name=l27 sig_type=std_logic lab=D3}
N 1520 300 1590 300 {}
C {lab_pin.sym} 1590 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=O3p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1770 50 1770 70 {}
C {lab_pin.sym} 1770 50 0 1 {name=l29 sig_type=std_logic lab=pair23}
N 1770 130 1770 150 {}
C {lab_pin.sym} 1770 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1710 100 1730 100 {}
C {lab_pin.sym} 1710 100 0 0 {name=l31 sig_type=std_logic lab=D2}
N 1770 100 1840 100 {}
C {lab_pin.sym} 1840 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 100 0 0 {name=O2n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1770 250 1770 270 {}
C {lab_pin.sym} 1770 250 0 1 {name=l33 sig_type=std_logic lab=pair23}
N 1770 330 1770 350 {}
C {lab_pin.sym} 1770 350 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1710 300 1730 300 {}
C {lab_pin.sym} 1710 300 0 0 {name=l35 sig_type=std_logic lab=D3}
N 1770 300 1840 300 {}
C {lab_pin.sym} 1840 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 300 0 0 {name=O3n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2120 50 2120 70 {}
C {lab_pin.sym} 2120 50 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 2120 130 2120 150 {}
C {lab_pin.sym} 2120 150 0 1 {name=l38 sig_type=std_logic lab=pair45_s}
N 2060 100 2080 100 {}
C {lab_pin.sym} 2060 100 0 0 {name=l39 sig_type=std_logic lab=D4}
N 2120 100 2190 100 {}
C {lab_pin.sym} 2190 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=O4p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 250 2120 270 {}
C {lab_pin.sym} 2120 250 0 1 {name=l41 sig_type=std_logic lab=pair45_s}
N 2120 330 2120 350 {}
C {lab_pin.sym} 2120 350 0 1 {name=l42 sig_type=std_logic lab=pair45}
N 2060 300 2080 300 {}
C {lab_pin.sym} 2060 300 0 0 {name=l43 sig_type=std_logic lab=D5}
N 2120 300 2190 300 {}
C {lab_pin.sym} 2190 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=O5p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2370 50 2370 70 {}
C {lab_pin.sym} 2370 50 0 1 {name=l45 sig_type=std_logic lab=pair45}
N 2370 130 2370 150 {}
C {lab_pin.sym} 2370 150 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2310 100 2330 100 {}
C {lab_pin.sym} 2310 100 0 0 {name=l47 sig_type=std_logic lab=D4}
N 2370 100 2440 100 {}
C {lab_pin.sym} 2440 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 100 0 0 {name=O4n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2370 250 2370 270 {}
C {lab_pin.sym} 2370 250 0 1 {name=l49 sig_type=std_logic lab=pair45}
N 2370 330 2370 350 {}
C {lab_pin.sym} 2370 350 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2310 300 2330 300 {}
C {lab_pin.sym} 2310 300 0 0 {name=l51 sig_type=std_logic lab=D5}
N 2370 300 2440 300 {}
C {lab_pin.sym} 2440 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 300 0 0 {name=O5n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2820 50 2820 70 {}
C {lab_pin.sym} 2820 50 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 2820 130 2820 150 {}
C {lab_pin.sym} 2820 150 0 1 {name=l54 sig_type=std_logic lab=any}
N 2760 100 2780 100 {}
C {lab_pin.sym} 2760 100 0 0 {name=l55 sig_type=std_logic lab=pair01}
N 2820 100 2890 100 {}
C {lab_pin.sym} 2890 100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=NAp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2820 300 2820 320 {}
C {lab_pin.sym} 2820 300 0 1 {name=l57 sig_type=std_logic lab=any}
N 2820 380 2820 400 {}
C {lab_pin.sym} 2820 400 0 1 {name=l58 sig_type=std_logic lab=any_1}
N 2760 350 2780 350 {}
C {lab_pin.sym} 2760 350 0 0 {name=l59 sig_type=std_logic lab=pair01}
N 2820 350 2890 350 {}
C {lab_pin.sym} 2890 350 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 350 0 0 {name=NA
l=12u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3020 50 3020 70 {}
C {lab_pin.sym} 3020 50 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 3020 130 3020 150 {}
C {lab_pin.sym} 3020 150 0 1 {name=l62 sig_type=std_logic lab=any}
N 2960 100 2980 100 {}
C {lab_pin.sym} 2960 100 0 0 {name=l63 sig_type=std_logic lab=pair23}
N 3020 100 3090 100 {}
C {lab_pin.sym} 3090 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 100 0 0 {name=NBp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3020 300 3020 320 {}
C {lab_pin.sym} 3020 300 0 1 {name=l65 sig_type=std_logic lab=any_1}
N 3020 380 3020 400 {}
C {lab_pin.sym} 3020 400 0 1 {name=l66 sig_type=std_logic lab=any_2}
N 2960 350 2980 350 {}
C {lab_pin.sym} 2960 350 0 0 {name=l67 sig_type=std_logic lab=pair23}
N 3020 350 3090 350 {}
C {lab_pin.sym} 3090 350 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 350 0 0 {name=NB
l=12u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3220 50 3220 70 {}
C {lab_pin.sym} 3220 50 0 1 {name=l69 sig_type=std_logic lab=VDD}
N 3220 130 3220 150 {}
C {lab_pin.sym} 3220 150 0 1 {name=l70 sig_type=std_logic lab=any}
N 3160 100 3180 100 {}
C {lab_pin.sym} 3160 100 0 0 {name=l71 sig_type=std_logic lab=pair45}
N 3220 100 3290 100 {}
C {lab_pin.sym} 3290 100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=NCp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3220 300 3220 320 {}
C {lab_pin.sym} 3220 300 0 1 {name=l73 sig_type=std_logic lab=any_2}
N 3220 380 3220 400 {}
C {lab_pin.sym} 3220 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 3160 350 3180 350 {}
C {lab_pin.sym} 3160 350 0 0 {name=l75 sig_type=std_logic lab=pair45}
N 3220 350 3290 350 {}
C {lab_pin.sym} 3290 350 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 350 0 0 {name=NC
l=12u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3500 200 3500 220 {}
C {lab_pin.sym} 3500 200 0 1 {name=l77 sig_type=std_logic lab=any}
N 3500 280 3500 300 {}
C {lab_pin.sym} 3500 300 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 250 0 0 {name=ZC
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
T {Buffer
black is high and black_b low
while every bit has been 0 for the filter time} 3800 -200 0 0 0.3 0.3 {}
N 3920 250 3920 270 {}
C {lab_pin.sym} 3920 250 0 1 {name=l79 sig_type=std_logic lab=black}
N 3920 330 3920 350 {}
C {lab_pin.sym} 3920 350 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 3860 300 3880 300 {}
C {lab_pin.sym} 3860 300 0 0 {name=l81 sig_type=std_logic lab=any}
N 3920 300 3990 300 {}
C {lab_pin.sym} 3990 300 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 300 0 0 {name=I1n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3920 50 3920 70 {}
C {lab_pin.sym} 3920 50 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 3920 130 3920 150 {}
C {lab_pin.sym} 3920 150 0 1 {name=l84 sig_type=std_logic lab=black}
N 3860 100 3880 100 {}
C {lab_pin.sym} 3860 100 0 0 {name=l85 sig_type=std_logic lab=any}
N 3920 100 3990 100 {}
C {lab_pin.sym} 3990 100 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 100 0 0 {name=I1p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4220 50 4220 70 {}
C {lab_pin.sym} 4220 50 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 4220 130 4220 150 {}
C {lab_pin.sym} 4220 150 0 1 {name=l88 sig_type=std_logic lab=black_b}
N 4160 100 4180 100 {}
C {lab_pin.sym} 4160 100 0 0 {name=l89 sig_type=std_logic lab=black}
N 4220 100 4290 100 {}
C {lab_pin.sym} 4290 100 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 100 0 0 {name=I2p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4220 250 4220 270 {}
C {lab_pin.sym} 4220 250 0 1 {name=l91 sig_type=std_logic lab=black_b}
N 4220 330 4220 350 {}
C {lab_pin.sym} 4220 350 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 4160 300 4180 300 {}
C {lab_pin.sym} 4160 300 0 0 {name=l93 sig_type=std_logic lab=black}
N 4220 300 4290 300 {}
C {lab_pin.sym} 4290 300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 300 0 0 {name=I2n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {Black pull-up
conducts while black and SCAND_N is low, so the selected pixel
writes N1 to VDD and P1 and P2 are cut off.
UA, US 0.5u/2u give a few uA, which lift DATA and N1 (5.1 pF)
to VDD within about 2 us, and put only a few mV on the line
if SCAND_N falls a few ns ahead of the code.
At code 0 every unit is steered to DUMP, so no current flows.} 300 560 0 0 0.3 0.3 {}
N 420 850 420 870 {}
C {lab_pin.sym} 420 850 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 420 930 420 950 {}
C {lab_pin.sym} 420 950 0 1 {name=l96 sig_type=std_logic lab=pull}
N 360 900 380 900 {}
C {lab_pin.sym} 360 900 0 0 {name=l97 sig_type=std_logic lab=black_b}
N 420 900 490 900 {}
C {lab_pin.sym} 490 900 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=UA
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 1050 420 1070 {}
C {lab_pin.sym} 420 1050 0 1 {name=l99 sig_type=std_logic lab=pull}
N 420 1130 420 1150 {}
C {lab_pin.sym} 420 1150 0 1 {name=l100 sig_type=std_logic lab=DATA}
N 360 1100 380 1100 {}
C {lab_pin.sym} 360 1100 0 0 {name=l101 sig_type=std_logic lab=SCAND_N}
N 420 1100 490 1100 {}
C {lab_pin.sym} 490 1100 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=US
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {Gap sink
conducts while black and SCAND_N is high, after a black line, and
brings DATA down from VDD within the 3.7 us gap, where M catches it.
KB 0.5u/0.5u on VBN, the live MN0 line, sinks 1.4 uA (tt, 70 C),
2.1 uA at ss and 4.2 uA at ff; 0.5 uA would do. KC on VCAS cuts it
while the channel is powered down, as the array cascodes do, because
VBN then only sags to about 0.3 V. KB and KC are small, because their
gates load VBN and VCAS: at 2u/2u they slowed the wake by 0.25 us.
KS, KZ 0.5u/0.45u switch it.} 1300 560 0 0 0.3 0.3 {}
N 1420 850 1420 870 {}
C {lab_pin.sym} 1420 850 0 1 {name=l103 sig_type=std_logic lab=DATA}
N 1420 930 1420 950 {}
C {lab_pin.sym} 1420 950 0 1 {name=l104 sig_type=std_logic lab=sink_s}
N 1360 900 1380 900 {}
C {lab_pin.sym} 1360 900 0 0 {name=l105 sig_type=std_logic lab=SCAND_N}
N 1420 900 1490 900 {}
C {lab_pin.sym} 1490 900 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=KS
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 1050 1420 1070 {}
C {lab_pin.sym} 1420 1050 0 1 {name=l107 sig_type=std_logic lab=sink_s}
N 1420 1130 1420 1150 {}
C {lab_pin.sym} 1420 1150 0 1 {name=l108 sig_type=std_logic lab=sink_c}
N 1360 1100 1380 1100 {}
C {lab_pin.sym} 1360 1100 0 0 {name=l109 sig_type=std_logic lab=black}
N 1420 1100 1490 1100 {}
C {lab_pin.sym} 1490 1100 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=KZ
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 1250 1420 1270 {}
C {lab_pin.sym} 1420 1250 0 1 {name=l111 sig_type=std_logic lab=sink_c}
N 1420 1330 1420 1350 {}
C {lab_pin.sym} 1420 1350 0 1 {name=l112 sig_type=std_logic lab=sink_b}
N 1360 1300 1380 1300 {}
C {lab_pin.sym} 1360 1300 0 0 {name=l113 sig_type=std_logic lab=VCAS}
N 1420 1300 1490 1300 {}
C {lab_pin.sym} 1490 1300 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=KC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 1450 1420 1470 {}
C {lab_pin.sym} 1420 1450 0 1 {name=l115 sig_type=std_logic lab=sink_b}
N 1420 1530 1420 1550 {}
C {lab_pin.sym} 1420 1550 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 1360 1500 1380 1500 {}
C {lab_pin.sym} 1360 1500 0 0 {name=l117 sig_type=std_logic lab=VBN}
N 1420 1500 1490 1500 {}
C {lab_pin.sym} 1490 1500 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=KB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
