* A channel reduced to what of it loads VB1: Q1 and Q2 with the trickle, sized as
* in the channel. The bench gives the trickle's gate and Q2's drain.

.subckt channel_load vdd vss vb1 vbn q2d
xq1 nod1 nod1 vb1 vb1 sg13_hv_pmos w=2u l=40u
xq2 q2d nod1 vdd vdd sg13_hv_pmos w=2u l=40u
xt1 nod1 vbn t1 vss sg13_hv_nmos w=1u l=20u
xt2 t1 vbn t2 vss sg13_hv_nmos w=1u l=20u
xt3 t2 vbn t3 vss sg13_hv_nmos w=1u l=20u
xt4 t3 vbn t4 vss sg13_hv_nmos w=1u l=20u
xt5 t4 vbn t5 vss sg13_hv_nmos w=1u l=20u
xt6 t5 vbn t6 vss sg13_hv_nmos w=1u l=20u
xt7 t6 vbn t7 vss sg13_hv_nmos w=1u l=20u
xt8 t7 vbn t8 vss sg13_hv_nmos w=1u l=20u
xt9 t8 vbn t9 vss sg13_hv_nmos w=1u l=20u
xt10 t9 vbn vss vss sg13_hv_nmos w=1u l=20u
.ends channel_load
