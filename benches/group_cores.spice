* Group bench set-up at DC: the shared reference and the cores of eight channels

* Each channel is reduced to its matched core and steering, with the hold
* switches closed (VBN, VBNA and VBNT one node) and the power gate on (Q2 feeding
* the VCAS follower's diode through vgate), which is an awake channel at DC and every part of
* it that loads VB1. Its control holds latches, whose operating point a DC or AC
* analysis cannot set.

* Supply, and the white level from params w0 to w3
* The supply starts at supply_start times its value and ramps up from tramp over
* trise; the defaults keep it constant. supply_step moves it towards 3.3 V, so
* that it stays within 3.0 to 3.6 V. The white-level bits follow the supply.
.param w0=0 w1=1 w2=0 w3=1 supply_step=0 supply_start=1 tramp=1u trise=10u
.param vdd_group={vdd + supply_step*(2*(vdd < 3.3) - 1)}
vdd vdd 0 pwl(0 {vdd_group*supply_start} {tramp} {vdd_group*supply_start} {tramp + trise} {vdd_group})
ew0 w0 0 vdd 0 {w0}
ew1 w1 0 vdd 0 {w1}
ew2 w2 0 vdd 0 {w2}
ew3 w3 0 vdd 0 {w3}

* Reference
* The bench ties the replica's sense pin vb1s to vb1, or breaks the loop there.
* vreference reads the supply current of the bandgap and the reference.
vreference vdd vdd_reference 0
xbandgap vdd_reference 0 iref emedac_bandgap
xreference vdd_reference 0 iref vb1 vb1s w0 w1 w2 w3 emedac_reference

* Channel cores at code 63, data lines held at 2.5 V
* vdata0 to vdata7 read the current that each channel sinks.
vline line 0 2.5
xdac0 vdd 0 vb1 nod1_0 q2d_0 vbn_0 vbn_0 vbn_0 tail0_0 tail1_0 tail2_0 tail3_0 tail4_0 tail5_0 emedac_dac
xsteer0 vdd 0 vdd vdd vdd vdd vdd vdd data0 vdd vcas_0 vcasd_0 vbn_0 tail0_0 tail1_0 tail2_0 tail3_0 tail4_0 tail5_0 emedac_steer
vgate0 q2d_0 vcasd_0 0
vdata0 line data0 0
xdac1 vdd 0 vb1 nod1_1 q2d_1 vbn_1 vbn_1 vbn_1 tail0_1 tail1_1 tail2_1 tail3_1 tail4_1 tail5_1 emedac_dac
xsteer1 vdd 0 vdd vdd vdd vdd vdd vdd data1 vdd vcas_1 vcasd_1 vbn_1 tail0_1 tail1_1 tail2_1 tail3_1 tail4_1 tail5_1 emedac_steer
vgate1 q2d_1 vcasd_1 0
vdata1 line data1 0
xdac2 vdd 0 vb1 nod1_2 q2d_2 vbn_2 vbn_2 vbn_2 tail0_2 tail1_2 tail2_2 tail3_2 tail4_2 tail5_2 emedac_dac
xsteer2 vdd 0 vdd vdd vdd vdd vdd vdd data2 vdd vcas_2 vcasd_2 vbn_2 tail0_2 tail1_2 tail2_2 tail3_2 tail4_2 tail5_2 emedac_steer
vgate2 q2d_2 vcasd_2 0
vdata2 line data2 0
xdac3 vdd 0 vb1 nod1_3 q2d_3 vbn_3 vbn_3 vbn_3 tail0_3 tail1_3 tail2_3 tail3_3 tail4_3 tail5_3 emedac_dac
xsteer3 vdd 0 vdd vdd vdd vdd vdd vdd data3 vdd vcas_3 vcasd_3 vbn_3 tail0_3 tail1_3 tail2_3 tail3_3 tail4_3 tail5_3 emedac_steer
vgate3 q2d_3 vcasd_3 0
vdata3 line data3 0
xdac4 vdd 0 vb1 nod1_4 q2d_4 vbn_4 vbn_4 vbn_4 tail0_4 tail1_4 tail2_4 tail3_4 tail4_4 tail5_4 emedac_dac
xsteer4 vdd 0 vdd vdd vdd vdd vdd vdd data4 vdd vcas_4 vcasd_4 vbn_4 tail0_4 tail1_4 tail2_4 tail3_4 tail4_4 tail5_4 emedac_steer
vgate4 q2d_4 vcasd_4 0
vdata4 line data4 0
xdac5 vdd 0 vb1 nod1_5 q2d_5 vbn_5 vbn_5 vbn_5 tail0_5 tail1_5 tail2_5 tail3_5 tail4_5 tail5_5 emedac_dac
xsteer5 vdd 0 vdd vdd vdd vdd vdd vdd data5 vdd vcas_5 vcasd_5 vbn_5 tail0_5 tail1_5 tail2_5 tail3_5 tail4_5 tail5_5 emedac_steer
vgate5 q2d_5 vcasd_5 0
vdata5 line data5 0
xdac6 vdd 0 vb1 nod1_6 q2d_6 vbn_6 vbn_6 vbn_6 tail0_6 tail1_6 tail2_6 tail3_6 tail4_6 tail5_6 emedac_dac
xsteer6 vdd 0 vdd vdd vdd vdd vdd vdd data6 vdd vcas_6 vcasd_6 vbn_6 tail0_6 tail1_6 tail2_6 tail3_6 tail4_6 tail5_6 emedac_steer
vgate6 q2d_6 vcasd_6 0
vdata6 line data6 0
xdac7 vdd 0 vb1 nod1_7 q2d_7 vbn_7 vbn_7 vbn_7 tail0_7 tail1_7 tail2_7 tail3_7 tail4_7 tail5_7 emedac_dac
xsteer7 vdd 0 vdd vdd vdd vdd vdd vdd data7 vdd vcas_7 vcasd_7 vbn_7 tail0_7 tail1_7 tail2_7 tail3_7 tail4_7 tail5_7 emedac_steer
vgate7 q2d_7 vcasd_7 0
vdata7 line data7 0

* Operating point hints
.include reference_hints.spice
.nodeset v(vbn_0)=0.79 v(nod1_0)={vdd - 1.08} v(vcasd_0)=2.18 v(vcas_0)=1.35
.nodeset v(vbn_1)=0.79 v(nod1_1)={vdd - 1.08} v(vcasd_1)=2.18 v(vcas_1)=1.35
.nodeset v(vbn_2)=0.79 v(nod1_2)={vdd - 1.08} v(vcasd_2)=2.18 v(vcas_2)=1.35
.nodeset v(vbn_3)=0.79 v(nod1_3)={vdd - 1.08} v(vcasd_3)=2.18 v(vcas_3)=1.35
.nodeset v(vbn_4)=0.79 v(nod1_4)={vdd - 1.08} v(vcasd_4)=2.18 v(vcas_4)=1.35
.nodeset v(vbn_5)=0.79 v(nod1_5)={vdd - 1.08} v(vcasd_5)=2.18 v(vcas_5)=1.35
.nodeset v(vbn_6)=0.79 v(nod1_6)={vdd - 1.08} v(vcasd_6)=2.18 v(vcas_6)=1.35
.nodeset v(vbn_7)=0.79 v(nod1_7)={vdd - 1.08} v(vcasd_7)=2.18 v(vcas_7)=1.35
