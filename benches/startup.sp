* startup: supply ramp, late enable and early power-down, against a settled full scale

.include setup.spice

* Cases, one transient each, from every node at zero (uic) so that no operating
* point, and no fallback of ngspice's, sets the state
*   0  VDD, VDDL and VB1 ramp over 10 us from 5 us, the enable follows them
*   1  the same ramp, enable 50 us after the supplies are up
*   2  as case 1, powered down 40 us after the enable and woken 400 us later,
*      past the start-up timer at every corner
*   3  supplies and enable constant from the operating point, the settled reference
* Every case holds code 63 with the pixel selected.
.param run_case=0
.param tramp=5u trise=10u
.param ten_late=65u toff_early=105u ten_early=505u
.param tobs=800u tref=60u tref_end=100u

.param supply_start={run_case == 3 ? 1 : 0}
.param en_start={run_case == 3 ? 1 : 0}
.param ton1={run_case == 0 ? tramp : ten_late}
.param en_rise={run_case == 0 ? trise : 5n}
.param toff1={run_case == 2 ? toff_early : 1}
.param ton2={run_case == 2 ? ten_early : 2}

vcode code 0 pwl(0 {vdd*supply_start} {tramp} {vdd*supply_start} {tramp + trise} {vdd})
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k
ven enable 0 pwl(0 {vddl*en_start} {ton1} {vddl*en_start} {ton1 + en_rise} {vddl}
+ {toff1} {vddl} {toff1 + 5n} 0 {ton2} 0 {ton2 + 5n} {vddl})
ren enable en 1k
vscan scan 0 0
vscand scand 0 0

* ngspice stopped with "timestep too small" at VB1 at fast, late in the supply
* ramp with the enable low, and with trtol=1 alone where the start-up timer
* powers the early case down. trtol=1 with reltol=1e-4 ran through both.
.options trtol=1 reltol=1e-4

.control
save i(vdac) v(xchannel.vbna)
set wr_singlescale
set wr_vecnames

tran 0.5u 800u 0 0.1u uic
let i_data = i(vdac)
wrdata startup.dat i_data v(xchannel.vbna)

alterparam run_case=1
reset
tran 0.5u 800u 0 0.1u uic
let i_data = i(vdac)
wrdata startup_late.dat i_data v(xchannel.vbna)

alterparam run_case=2
reset
tran 0.5u 800u 0 0.1u uic
let i_data = i(vdac)
wrdata startup_early.dat i_data v(xchannel.vbna)

* The reference's operating point did not converge with reltol=1e-4 at typical
alterparam run_case=3
reset
option reltol=1e-3
tran 0.5u 100u 0 0.1u
let i_data = i(vdac)
wrdata startup_reference.dat i_data
.endc
.end
