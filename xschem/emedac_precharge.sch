v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac data-line precharge} 0 -240 0 0 0.8 0.8 {}
T {M 2u/0.5u holds DATA near VDD - Vtn and carries
full scale while no pixel is selected} 200 -130 0 0 0.3 0.3 {}
N 320 10 320 30 {}
N 320 90 320 110 {}
N 260 60 280 60 {}
N 320 60 390 60 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=DATA sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=SCAND_N sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {lab_pin.sym} 320 10 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 110 0 1 {name=l2 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 260 60 0 0 {name=l3 sig_type=std_logic lab=SCAND_N}
C {lab_pin.sym} 390 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
