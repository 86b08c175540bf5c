* startup: supply ramp with enable high, code 63, pixel selected

.include fixture.spice

* VDD, VDDL and VB1 ramp from zero over 10 us from 5 us, and the code inputs and
* the enable follow them. The run starts from every node at zero (uic), so that
* no operating point, and no fallback of ngspice's, sets the state.
.param supply_start=0 tramp=5u trise=10u
.param tobs=600u tref=550u tref_end=600u

vcode code 0 pwl(0 0 {tramp} 0 {tramp + trise} {vdd})
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k
ven enable 0 pwl(0 0 {tramp} 0 {tramp + trise} {vddl})
ren enable en 1k
vscan scan 0 0
vscand scand 0 0

.control
save i(vdac) v(xchannel.vbna)
tran 0.5u 600u 0 0.1u uic
let i_data = i(vdac)
set wr_singlescale
set wr_vecnames
wrdata startup.dat i_data v(xchannel.vbna)
.endc
.end
