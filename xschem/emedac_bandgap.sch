v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emedac bias current reference} 0 -240 0 0 0.8 0.8 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=IREF sim_pinnumber=3}
T {Core
MA and MB share GATE and hold a and b together, so MB passes I0
from IREF straight into the core and no mirror sits in the output.
A current mismatch between MA and MB moves I0 by less than its own size,
and doubling MA and MB to 8u/80u left the I0 spread unchanged.
PD (5u/5u) puts the drain of MA near IREF, so a supply step moves
MA and MB alike.
Q2 is 24 units against one in Q1 (a 5 x 5 array), for 83 mV of dVbe.
Q1 runs at about 110 nA/um2 and each Q2 unit at 4 nA/um2 (typical).} 300 -160 0 0 0.3 0.3 {}
N 420 110 420 130 {}
C {lab_pin.sym} 420 110 0 1 {name=l1 sig_type=std_logic lab=pbias}
N 420 190 420 210 {}
C {lab_pin.sym} 420 210 0 1 {name=l2 sig_type=std_logic lab=a}
N 360 160 380 160 {}
C {lab_pin.sym} 360 160 0 0 {name=l3 sig_type=std_logic lab=gate}
N 420 160 490 160 {}
C {lab_pin.sym} 490 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MA
l=40u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 670 110 670 130 {}
C {lab_pin.sym} 670 110 0 1 {name=l5 sig_type=std_logic lab=IREF}
N 670 190 670 210 {}
C {lab_pin.sym} 670 210 0 1 {name=l6 sig_type=std_logic lab=b}
N 610 160 630 160 {}
C {lab_pin.sym} 610 160 0 0 {name=l7 sig_type=std_logic lab=gate}
N 670 160 740 160 {}
C {lab_pin.sym} 740 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 160 0 0 {name=MB
l=40u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 110 920 130 {}
C {lab_pin.sym} 920 110 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 920 190 920 210 {}
C {lab_pin.sym} 920 210 0 1 {name=l10 sig_type=std_logic lab=pbias}
N 860 160 880 160 {}
C {lab_pin.sym} 860 160 0 0 {name=l11 sig_type=std_logic lab=pbias}
N 920 160 990 160 {}
C {lab_pin.sym} 990 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 160 0 0 {name=PD
l=5u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 370 420 390 {}
C {lab_pin.sym} 420 370 0 1 {name=l13 sig_type=std_logic lab=a}
N 420 450 420 470 {}
C {lab_pin.sym} 420 470 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 360 420 380 420 {}
C {lab_pin.sym} 360 420 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 400 420 0 0 {name=Q1
model=pnpMPA
spiceprefix=X
w=1e-6
l=2e-6
m=1
}
N 670 370 670 390 {}
C {lab_pin.sym} 670 370 0 1 {name=l16 sig_type=std_logic lab=q2_e}
N 670 450 670 470 {}
C {lab_pin.sym} 670 470 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 610 420 630 420 {}
C {lab_pin.sym} 610 420 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 650 420 0 0 {name=Q2
model=pnpMPA
spiceprefix=X
w=1e-6
l=2e-6
m=24
}
T {Resistors
R1 (4 legs of 225u, 458 kohm) and R2A (16 legs of 468.6u, 3.83 Mohm) set I0
to 407 nA, which gives 6.3 uA of data-line full scale at typical, and cancel its slope near 35 C, including the +170 ppm/K of rppd.
Move the slope with the ratio of R1 to R2A and the level with both together.
R2B is 15% shorter than R2A. Below the pnp turn-on a then sits above b,
and the amplifier lifts GATE instead of resting at a low current where
a and b would be equal.} 300 560 0 0 0.3 0.3 {}
N 650 810 650 830 {}
C {lab_pin.sym} 650 810 0 1 {name=l19 sig_type=std_logic lab=b}
N 650 890 650 910 {}
C {lab_pin.sym} 650 910 0 1 {name=l20 sig_type=std_logic lab=q2_e}
C {sg13g2_pr/rppd.sym} 650 860 0 0 {name=R1
w=0.5u
l=225u
model=rppd
body=VSS
spiceprefix=X
b=3
m=1
}
N 400 810 400 830 {}
C {lab_pin.sym} 400 810 0 1 {name=l21 sig_type=std_logic lab=a}
N 400 890 400 910 {}
C {lab_pin.sym} 400 910 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 860 0 0 {name=R2A
w=0.5u
l=468.6u
model=rppd
body=VSS
spiceprefix=X
b=15
m=1
}
N 900 810 900 830 {}
C {lab_pin.sym} 900 810 0 1 {name=l23 sig_type=std_logic lab=b}
N 900 890 900 910 {}
C {lab_pin.sym} 900 910 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 860 0 0 {name=R2B
w=0.5u
l=398.3u
model=rppd
body=VSS
spiceprefix=X
b=15
m=1
}
T {Amplifier
N1 and N2 (60u/20u, weak inversion) and P1, P2 (10u/20u) keep the input
offset near 0.3 mV sigma. It still sets most of the I0 spread, because
an offset of 1 mV moves I0 by about 0.6%. Larger P1 and P2 gave less
spread but left LOAD too slow to follow at start-up (ss, 0 C).
PT feeds the tail twice the core current from PD (0.8 uA), which lets
GATE slew to its final value within 10 us of the supply ramp.
CG (40u x 40u, 2.4 pF) sets the dominant pole for at least 70 deg of
phase margin. The next poles sit at a and b.} 1300 -160 0 0 0.3 0.3 {}
N 1420 110 1420 130 {}
C {lab_pin.sym} 1420 110 0 1 {name=l25 sig_type=std_logic lab=load}
N 1420 190 1420 210 {}
C {lab_pin.sym} 1420 210 0 1 {name=l26 sig_type=std_logic lab=tail}
N 1360 160 1380 160 {}
C {lab_pin.sym} 1360 160 0 0 {name=l27 sig_type=std_logic lab=a}
N 1420 160 1490 160 {}
C {lab_pin.sym} 1490 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=N1
l=20u
w=60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1670 110 1670 130 {}
C {lab_pin.sym} 1670 110 0 1 {name=l29 sig_type=std_logic lab=gate}
N 1670 190 1670 210 {}
C {lab_pin.sym} 1670 210 0 1 {name=l30 sig_type=std_logic lab=tail}
N 1610 160 1630 160 {}
C {lab_pin.sym} 1610 160 0 0 {name=l31 sig_type=std_logic lab=b}
N 1670 160 1740 160 {}
C {lab_pin.sym} 1740 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 160 0 0 {name=N2
l=20u
w=60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 370 1420 390 {}
C {lab_pin.sym} 1420 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1420 450 1420 470 {}
C {lab_pin.sym} 1420 470 0 1 {name=l34 sig_type=std_logic lab=load}
N 1360 420 1380 420 {}
C {lab_pin.sym} 1360 420 0 0 {name=l35 sig_type=std_logic lab=load}
N 1420 420 1490 420 {}
C {lab_pin.sym} 1490 420 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 420 0 0 {name=P1
l=20u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1670 370 1670 390 {}
C {lab_pin.sym} 1670 370 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1670 450 1670 470 {}
C {lab_pin.sym} 1670 470 0 1 {name=l38 sig_type=std_logic lab=gate}
N 1610 420 1630 420 {}
C {lab_pin.sym} 1610 420 0 0 {name=l39 sig_type=std_logic lab=load}
N 1670 420 1740 420 {}
C {lab_pin.sym} 1740 420 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 420 0 0 {name=P2
l=20u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1920 110 1920 130 {}
C {lab_pin.sym} 1920 110 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1920 190 1920 210 {}
C {lab_pin.sym} 1920 210 0 1 {name=l42 sig_type=std_logic lab=nbias}
N 1860 160 1880 160 {}
C {lab_pin.sym} 1860 160 0 0 {name=l43 sig_type=std_logic lab=pbias}
N 1920 160 1990 160 {}
C {lab_pin.sym} 1990 160 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 160 0 0 {name=PT
l=5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1920 370 1920 390 {}
C {lab_pin.sym} 1920 370 0 1 {name=l45 sig_type=std_logic lab=nbias}
N 1920 450 1920 470 {}
C {lab_pin.sym} 1920 470 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1860 420 1880 420 {}
C {lab_pin.sym} 1860 420 0 0 {name=l47 sig_type=std_logic lab=nbias}
N 1920 420 1990 420 {}
C {lab_pin.sym} 1990 420 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 420 0 0 {name=NB
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2170 370 2170 390 {}
C {lab_pin.sym} 2170 370 0 1 {name=l49 sig_type=std_logic lab=tail}
N 2170 450 2170 470 {}
C {lab_pin.sym} 2170 470 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2110 420 2130 420 {}
C {lab_pin.sym} 2110 420 0 0 {name=l51 sig_type=std_logic lab=nbias}
N 2170 420 2240 420 {}
C {lab_pin.sym} 2240 420 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 420 0 0 {name=NT
l=5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2150 110 2150 130 {}
C {lab_pin.sym} 2150 110 0 1 {name=l53 sig_type=std_logic lab=gate}
N 2150 190 2150 210 {}
C {lab_pin.sym} 2150 210 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2150 160 0 0 {name=CG
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
T {Start-up
While GATE is low, S1 lifts KICK, S3 pulls GATE up and S4 pulls LOAD
down, so P2 helps to lift GATE.
Once GATE passes about 1.6 V, S2 and S2B pull KICK down and S3 and S4
turn off. S4 returns to STACK rather than VSS because KICK only falls
to about 0.7 V, which would leave S4 conducting from LOAD.
S1 (0.5u/100u) then draws about 50 nA through S2 and S2B. Its gate sits
on GATE to keep that current small at 3.6 V.
S3 (0.5u/10u) and S4 (0.5u/200u) are weak, because stronger ones
overshot I0 by more than twice at the fast corner.} 1300 560 0 0 0.3 0.3 {}
N 1420 810 1420 830 {}
C {lab_pin.sym} 1420 810 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 1420 890 1420 910 {}
C {lab_pin.sym} 1420 910 0 1 {name=l56 sig_type=std_logic lab=kick}
N 1360 860 1380 860 {}
C {lab_pin.sym} 1360 860 0 0 {name=l57 sig_type=std_logic lab=gate}
N 1420 860 1490 860 {}
C {lab_pin.sym} 1490 860 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 860 0 0 {name=S1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1670 810 1670 830 {}
C {lab_pin.sym} 1670 810 0 1 {name=l59 sig_type=std_logic lab=kick}
N 1670 890 1670 910 {}
C {lab_pin.sym} 1670 910 0 1 {name=l60 sig_type=std_logic lab=stack}
N 1610 860 1630 860 {}
C {lab_pin.sym} 1610 860 0 0 {name=l61 sig_type=std_logic lab=gate}
N 1670 860 1740 860 {}
C {lab_pin.sym} 1740 860 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 860 0 0 {name=S2
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1920 810 1920 830 {}
C {lab_pin.sym} 1920 810 0 1 {name=l63 sig_type=std_logic lab=stack}
N 1920 890 1920 910 {}
C {lab_pin.sym} 1920 910 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 1860 860 1880 860 {}
C {lab_pin.sym} 1860 860 0 0 {name=l65 sig_type=std_logic lab=stack}
N 1920 860 1990 860 {}
C {lab_pin.sym} 1990 860 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 860 0 0 {name=S2B
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2170 810 2170 830 {}
C {lab_pin.sym} 2170 810 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 2170 890 2170 910 {}
C {lab_pin.sym} 2170 910 0 1 {name=l68 sig_type=std_logic lab=gate}
N 2110 860 2130 860 {}
C {lab_pin.sym} 2110 860 0 0 {name=l69 sig_type=std_logic lab=kick}
N 2170 860 2240 860 {}
C {lab_pin.sym} 2240 860 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 860 0 0 {name=S3
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2420 810 2420 830 {}
C {lab_pin.sym} 2420 810 0 1 {name=l71 sig_type=std_logic lab=load}
N 2420 890 2420 910 {}
C {lab_pin.sym} 2420 910 0 1 {name=l72 sig_type=std_logic lab=stack}
N 2360 860 2380 860 {}
C {lab_pin.sym} 2360 860 0 0 {name=l73 sig_type=std_logic lab=kick}
N 2420 860 2490 860 {}
C {lab_pin.sym} 2490 860 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 860 0 0 {name=S4
l=200u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
