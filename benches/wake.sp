* wake: full scale after 2 ms powered down, after a black last line, and after the shortest power-down

.include fixture.spice

* Sequence
*   0 to 40 us        code 63, reference for cases 1 and 3
*   40 to 75 us       code 0 line
*   case 1            off 75 us to 2.075 ms after the code-0 line, woken at code 63
*   case 2            code-63 line, off 2.15 ms to 4.15 ms, woken at code 0
*   case 3            off 4.25 ms to 4.26 ms (250 clocks), woken at code 63
*   4.305 ms          lines at codes 63, 1 and 0 with the strobes running
*   case 4            off at the end of the black line, 4.40916 ms to 6.40916 ms,
*                     woken at code 0 with the strobes high
*   6.55 to 6.56 ms   code 0, reference for cases 2 and 4
* Every window runs over the whole first line after the wake: the group starts
* 10 us after the enable (tgroup) and its first line ends 34.72 us later (tobs).
* Case 3 is the shortest power-down that the sequencer allows. In case 4 the
* black line's pull-up and gap sink move DATA just before the power-down, as
* they do whenever a group ends on code 0. The code-0 reference lies 140 us
* after that wake, away from any black line.
.param ncase=4 short_case=3 black_case=4
.param ten1=2.075m tgroup1=2.085m tobs1=2.11972m tref1=30u tref1_end=38u
.param ten2=4.15m tgroup2=4.16m tobs2=4.19472m tref2=6.55m tref2_end=6.56m
.param ten3=4.26m tgroup3=4.27m tobs3=4.30472m tref3=30u tref3_end=38u
.param ten4=6.40916m tgroup4=6.41916m tobs4=6.45388m tref4=6.55m tref4_end=6.56m

* Enable through 1 kohm with 5 ns edges
ven enable 0 pwl(0 {vddl} 75u {vddl} 75.005u 0 2.075m 0 2.075005m {vddl}
+ 2.15m {vddl} 2.150005m 0 4.15m 0 4.150005m {vddl}
+ 4.25m {vddl} 4.250005m 0 4.26m 0 4.260005m {vddl}
+ 4.40916m {vddl} 4.409165m 0 6.40916m 0 6.409165m {vddl})
ren enable en 1k

* Code: bit 0 apart, for the code-1 line of case 4
vbit0 bit0 0 pwl(0 {vdd} 40u {vdd} 40.005u 0 2.074m 0 2.074005m {vdd}
+ 4.149m {vdd} 4.149005m 0 4.2m 0 4.200005m {vdd} 4.37444m {vdd} 4.374445m 0)
vrest rest 0 pwl(0 {vdd} 40u {vdd} 40.005u 0 2.074m 0 2.074005m {vdd}
+ 4.149m {vdd} 4.149005m 0 4.2m 0 4.200005m {vdd} 4.33972m {vdd} 4.339725m 0)
rcode0 bit0 d0 1k
rcode1 rest d1 1k
rcode2 rest d2 1k
rcode3 rest d3 1k
rcode4 rest d4 1k
rcode5 rest d5 1k

* Pixel selected until case 4, so the line has its load and the precharge's
* NMOS is off. At code 0 its black pull-up holds DATA at VDD. From 4.305 ms
* the strobes run as in every line (SCAN_N up 30 us and SCAND_N 31 us into
* each 34.72 us line) and stay high after the black line.
vscan scan 0 pwl(0 0 4.335m 0 4.335005m {vdd} 4.33972m {vdd} 4.339725m 0
+ 4.36972m 0 4.369725m {vdd} 4.37444m {vdd} 4.374445m 0 4.40444m 0 4.404445m {vdd})
vscand scand 0 pwl(0 0 4.336m 0 4.336005m {vdd} 4.33972m {vdd} 4.339725m 0
+ 4.37072m 0 4.370725m {vdd} 4.37444m {vdd} 4.374445m 0 4.40544m 0 4.405445m {vdd})

* The step is held to 0.1 us and the truncation error to trtol=1. Without them
* ngspice stopped with "timestep too small" at an enable or code edge at the
* fast_wcs and sf_hot_wide crossings, and with the step limit alone at
* fs_cold_narrow. With the black pull-up it stopped so at slow_cold, 19 us after
* the first wake, and reltol=1e-4 mends it (a 0.05 us step did too, and both
* gave the same figures within 0.02 us and 0.02 LSB).
.options trtol=1 reltol=1e-4
.control
save i(vdac) i(vdump) v(xchannel.nod1) v(xchannel.vbn) v(xchannel.vbna)
tran 0.2u 6.56m 0 0.1u
let i_data = i(vdac)
set wr_singlescale
set wr_vecnames
wrdata wake1.dat i_data v(xchannel.nod1) v(xchannel.vbn) v(xchannel.vbna)
wrdata wake3.dat i_data
let i_data = i(vdump)
wrdata wake2.dat i_data
wrdata wake4.dat i_data
.endc
.end
