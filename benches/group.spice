* Group bench set-up: eight channels on the reference's VB1 line, data lines held

.include ../spice/emedac_channel.spice
.include ../spice/emedac_group.spice

* Supplies
* Both start at supply_start times their value and ramp up from tramp over
* trise. The defaults keep them constant; the start-up bench ramps them.
.param supply_start=1 tramp=1u trise=10u
vdd vdd 0 pwl(0 {vdd*supply_start} {tramp} {vdd*supply_start} {tramp + trise} {vdd})
vddl vddl 0 pwl(0 {vddl*supply_start} {tramp} {vddl*supply_start} {tramp + trise} {vddl})

* Group
* Every channel takes the code from node code and the white level from w0 to w3,
* which each bench drives. Channel 0 has its own enable en0, the other seven
* share en_rest. The pixel strobe is held low.
vscand scand 0 0
xgroup vdd vddl 0 scand w0 w1 w2 w3
+ en0 code code code code code code data0 vdd
+ en_rest code code code code code code data1 vdd
+ en_rest code code code code code code data2 vdd
+ en_rest code code code code code code data3 vdd
+ en_rest code code code code code code data4 vdd
+ en_rest code code code code code code data5 vdd
+ en_rest code code code code code code data6 vdd
+ en_rest code code code code code code data7 vdd
+ emedac_group

* Data lines held where a selected pixel holds them at full scale
* vdata0 to vdata7 read the current that each channel sinks.
vline line 0 2.5
vdata0 line data0 0
vdata1 line data1 0
vdata2 line data2 0
vdata3 line data3 0
vdata4 line data4 0
vdata5 line data5 0
vdata6 line data6 0
vdata7 line data7 0

* Operating point hints
* The reference loops of the channels have a second, zero-current solution,
* and so does the bandgap core, so the solver gets the powered-up state. The
* bandgap's amplifier needs every one of its nodes within a few tens of mV, or
* gmin stepping fails at slow_cold with two or more channels on VB1.
.nodeset v(xgroup.vb1)={vdd - 0.29} v(xgroup.xreference.err)={vdd - 1.35} v(xgroup.xreference.nod1r)={vdd - 1.08}
.nodeset v(xgroup.xreference.vbnr)=0.79 v(xgroup.xreference.sum)=1.61
.nodeset v(xgroup.iref)={vdd - 0.87} v(xgroup.xbandgap.load)={vdd - 0.9} v(xgroup.xbandgap.pbias)={vdd - 0.87}
.nodeset v(xgroup.xbandgap.a)=0.7 v(xgroup.xbandgap.b)=0.7 v(xgroup.xbandgap.gate)=1.8 v(xgroup.xbandgap.q2_e)=0.62
.nodeset v(xgroup.xbandgap.kick)=0.66 v(xgroup.xbandgap.stack)=0.65 v(xgroup.xbandgap.nbias)=0.68 v(xgroup.xbandgap.tail)=0.1
.nodeset v(xgroup.xchannel0.vbn)=0.79 v(xgroup.xchannel0.vbna)=0.79 v(xgroup.xchannel0.vbnt)=0.79 v(xgroup.xchannel0.nod1)={vdd - 1.08} v(xgroup.xchannel0.vcas)=1.61
.nodeset v(xgroup.xchannel1.vbn)=0.79 v(xgroup.xchannel1.vbna)=0.79 v(xgroup.xchannel1.vbnt)=0.79 v(xgroup.xchannel1.nod1)={vdd - 1.08} v(xgroup.xchannel1.vcas)=1.61
.nodeset v(xgroup.xchannel2.vbn)=0.79 v(xgroup.xchannel2.vbna)=0.79 v(xgroup.xchannel2.vbnt)=0.79 v(xgroup.xchannel2.nod1)={vdd - 1.08} v(xgroup.xchannel2.vcas)=1.61
.nodeset v(xgroup.xchannel3.vbn)=0.79 v(xgroup.xchannel3.vbna)=0.79 v(xgroup.xchannel3.vbnt)=0.79 v(xgroup.xchannel3.nod1)={vdd - 1.08} v(xgroup.xchannel3.vcas)=1.61
.nodeset v(xgroup.xchannel4.vbn)=0.79 v(xgroup.xchannel4.vbna)=0.79 v(xgroup.xchannel4.vbnt)=0.79 v(xgroup.xchannel4.nod1)={vdd - 1.08} v(xgroup.xchannel4.vcas)=1.61
.nodeset v(xgroup.xchannel5.vbn)=0.79 v(xgroup.xchannel5.vbna)=0.79 v(xgroup.xchannel5.vbnt)=0.79 v(xgroup.xchannel5.nod1)={vdd - 1.08} v(xgroup.xchannel5.vcas)=1.61
.nodeset v(xgroup.xchannel6.vbn)=0.79 v(xgroup.xchannel6.vbna)=0.79 v(xgroup.xchannel6.vbnt)=0.79 v(xgroup.xchannel6.nod1)={vdd - 1.08} v(xgroup.xchannel6.vcas)=1.61
.nodeset v(xgroup.xchannel7.vbn)=0.79 v(xgroup.xchannel7.vbna)=0.79 v(xgroup.xchannel7.vbnt)=0.79 v(xgroup.xchannel7.nod1)={vdd - 1.08} v(xgroup.xchannel7.vcas)=1.61
