* wake: full scale after 2 ms powered down, and after the shortest power-down

.include fixture.spice

* Sequence
*   0 to 40 us        code 63, reference for case 1 and 3
*   40 to 75 us       code 0 line, reference for case 2 (full scale in the dump)
*   case 1            off 75 us to 2.075 ms after the code-0 line, woken at code 63
*   case 2            code-63 line, off 2.15 ms to 4.15 ms, woken at code 0
*   case 3            off 4.25 ms to 4.26 ms (250 clocks), woken at code 63
* Every window runs over the whole first line after the wake: the group starts
* 10 us after the enable (tgroup) and its first line ends 34.72 us later (tobs).
* Case 3 is the shortest power-down that the sequencer allows.
.param ncase=3 short_case=3
.param ten1=2.075m tgroup1=2.085m tobs1=2.11972m tref1=30u tref1_end=38u
.param ten2=4.15m tgroup2=4.16m tobs2=4.19472m tref2=65u tref2_end=74u
.param ten3=4.26m tgroup3=4.27m tobs3=4.30472m tref3=30u tref3_end=38u

* Enable through 1 kohm with 5 ns edges
ven enable 0 pwl(0 {vddl} 75u {vddl} 75.005u 0 2.075m 0 2.075005m {vddl}
+ 2.15m {vddl} 2.150005m 0 4.15m 0 4.150005m {vddl}
+ 4.25m {vddl} 4.250005m 0 4.26m 0 4.260005m {vddl})
ren enable en 1k

* All code bits together: 63 or 0
vcode code 0 pwl(0 {vdd} 40u {vdd} 40.005u 0 2.074m 0 2.074005m {vdd}
+ 4.149m {vdd} 4.149005m 0 4.2m 0 4.200005m {vdd})
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k

* Pixel selected throughout, so the line has its load and the precharge's NMOS
* is off. At code 0 its black pull-up holds DATA at VDD.
vscan scan 0 0
vscand scand 0 0

* The step is held to 0.1 us and the truncation error to trtol=1. Without them
* ngspice stopped with "timestep too small" at an enable or code edge at the
* fast_wcs and sf_hot_wide crossings, and with the step limit alone at
* fs_cold_narrow. With the black pull-up it stopped so at slow_cold, 19 us after
* the first wake, and reltol=1e-4 mends it (a 0.05 us step did too, and both
* gave the same figures within 0.02 us and 0.02 LSB).
.options trtol=1 reltol=1e-4
.control
save i(vdac) i(vdump) v(xchannel.nod1) v(xchannel.vbn) v(xchannel.vbna)
tran 0.2u 4.305m 0 0.1u
let i_data = i(vdac)
set wr_singlescale
set wr_vecnames
wrdata wake1.dat i_data v(xchannel.nod1) v(xchannel.vbn) v(xchannel.vbna)
wrdata wake3.dat i_data
let i_data = i(vdump)
wrdata wake2.dat i_data
.endc
.end
