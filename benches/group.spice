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
