* supply: channel supply current powered down at code 63 and at code 0, and active at code 63

.include fixture.spice

* Sequence
*   0 to 34.72 us     code 0 line programs the pixel black, after 1 us of code 63
*                     that keeps the operating point off a pixel held by leakage
*   35 to 75 us       code 63, pixel not selected, active current read at 65 to 74 us
*   75 us             enable falls at code 63, read 1 ms later
*   1.1 ms            enable rises, code 0
*   1.15 ms          enable falls at code 0, read 1 ms later
vcode code 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 35u 0 35.005u {vdd} 1.1m {vdd} 1.100005m 0)
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k
ven enable 0 pwl(0 {vddl} 75u {vddl} 75.005u 0 1.1m 0 1.100005m {vddl} 1.15m {vddl} 1.150005m 0)
ren enable en 1k

* One programming line at the start, then no pixel selected
vscan scan 0 pwl(0 0 30u 0 30.005u {vdd})
vscand scand 0 pwl(0 0 31u 0 31.005u {vdd})

* The supply current is that of every supply of the macro: VDD (dump
* included), VDDL and VB1, which keeps the trickle running while powered down
* The step is held to 0.1 us and the truncation error to trtol=1, as in the
* wake deck, because ngspice stopped at the code edge after the first microsecond.
.options trtol=1
.control
save i(vdd) i(vddl) i(vbias)
tran 0.5u 2.16m 0 0.1u
meas tran active_vdd avg i(vdd) from=65u to=74u
meas tran active_vddl avg i(vddl) from=65u to=74u
meas tran active_vb1 avg i(vbias) from=65u to=74u
meas tran down63_vdd avg i(vdd) from=1.07m to=1.08m
meas tran down63_vddl avg i(vddl) from=1.07m to=1.08m
meas tran down63_vb1 avg i(vbias) from=1.07m to=1.08m
meas tran down0_vdd avg i(vdd) from=2.145m to=2.155m
meas tran down0_vddl avg i(vddl) from=2.145m to=2.155m
meas tran down0_vb1 avg i(vbias) from=2.145m to=2.155m
let active_ua = -(active_vdd + active_vddl + active_vb1)*1e6
let powered_down_na = -(down63_vdd + down63_vddl + down63_vb1)*1e9
echo "active_ua = $&active_ua"
echo "powered_down_na = $&powered_down_na"
let powered_down_na = -(down0_vdd + down0_vddl + down0_vb1)*1e9
echo "powered_down_na = $&powered_down_na"
.endc
.end
