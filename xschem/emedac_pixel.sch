v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac pixel} 0 -240 0 0 0.8 0.8 {}
T {Mirror
P2 50u/2u in 100 fingers of 0.5 um, the same finger as P1 0.5u/2u,
gives 1:100 with equal narrow-width effects
L = 2 um keeps clear of the short-channel roll-off} 300 -130 0 0 0.3 0.3 {}
T {Storage
CS 70u x 70u (7.35 pF), at least 15 times
the P2 gate (100 um2, about 0.45 pF)} 900 190 0 0 0.3 0.3 {}
T {Switches
P3 0.3u/0.45u, minimum for small injection
P4 1u/0.45u} 300 190 0 0 0.3 0.3 {}
N 420 50 420 70 {}
N 420 130 420 150 {}
N 360 100 380 100 {}
N 420 100 490 100 {}
N 720 50 720 70 {}
N 720 130 720 150 {}
N 660 100 680 100 {}
N 720 100 790 100 {}
N 1000 50 1000 70 {}
N 1000 130 1000 150 {}
N 420 350 420 370 {}
N 420 430 420 450 {}
N 360 400 380 400 {}
N 420 400 490 400 {}
N 720 350 720 370 {}
N 720 430 720 450 {}
N 660 400 680 400 {}
N 720 400 790 400 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=DATA sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=SCAN_N sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=SCAND_N sim_pinnumber=4}
C {opin.sym} 0 160 0 0 {name=p5 lab=ANODE sim_pinnumber=5}
C {lab_pin.sym} 420 50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 150 0 1 {name=l2 sig_type=std_logic lab=N2}
C {lab_pin.sym} 360 100 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 490 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 50 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 150 0 1 {name=l6 sig_type=std_logic lab=ANODE}
C {lab_pin.sym} 660 100 0 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 790 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 50 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1000 150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 350 0 1 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 450 0 1 {name=l12 sig_type=std_logic lab=N2}
C {lab_pin.sym} 360 400 0 0 {name=l13 sig_type=std_logic lab=SCAN_N}
C {lab_pin.sym} 490 400 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 350 0 1 {name=l15 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 450 0 1 {name=l16 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 660 400 0 0 {name=l17 sig_type=std_logic lab=SCAND_N}
C {lab_pin.sym} 790 400 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=P1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=P2
l=2u
w=50u
ng=100
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=P3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=P4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CS
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X}
