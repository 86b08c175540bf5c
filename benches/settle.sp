* settle, steer and precharge: a code-63 line, then a code-1 line into the loaded data line

.include leaves.spice
.include fixture.spice

.param tline=34.72u t0=2u tedge=5n
* Windows read by the measurement: the code-63 current before SCAN_N rises,
* the step, and the code-1 current at the end of the second line's programming
.param tfs=30u tfs_end=31.9u tstep=36.72u tobs=66.72u tfinal=65.72u tfinal_end=66.62u

* Code 63 from t0, then code 1 (D0 stays high)
vhigh high 0 {vdd}
vstep step 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd} {tstep} {vdd} {tstep + tedge} 0)
rcode0 high d0 1k
rcode1 step d1 1k
rcode2 step d2 1k
rcode3 step d3 1k
rcode4 step d4 1k
rcode5 step d5 1k
ven enable 0 {vddl}
ren enable en 1k

* Strobes, every line
* They start low, so that N1 is not left floating at the operating point.
vscan scan 0 pulse(0 {vdd} {t0 + 30u} {tedge} {tedge} {tline - 30u - tedge} {tline})
vscand scand 0 pulse(0 {vdd} {t0 + 31u} {tedge} {tedge} {tline - 31u - tedge} {tline})

.control
save i(vpixel_data)
tran 0.1u 72u
let i_line = i(vpixel_data)
set wr_singlescale
set wr_vecnames
wrdata settle.dat i_line
.endc
.end
