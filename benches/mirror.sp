* mirror: data-line current over held OLED current at code 63, on the drawn pixel

* The pixel comes extracted from signoff, the rest of the channel as schematics
.include ../build/xschem/emedac_dac.spice
.include ../build/xschem/emedac_steer.spice
.include ../build/xschem/emedac_control.spice
.include ../build/xschem/emedac_precharge.spice
.include fixture.spice

* A code-1 line from the operating point, then a code-63 line from 34.72 us.
* The strobes are low from the start, so N1 never floats at the operating point.
vbit0 bit0 0 {vdd}
vrest rest 0 pwl(0 0 34.72u 0 34.725u {vdd})
rcode0 bit0 d0 1k
rcode1 rest d1 1k
rcode2 rest d2 1k
rcode3 rest d3 1k
rcode4 rest d4 1k
rcode5 rest d5 1k
ven enable 0 {vddl}
ren enable en 1k

vscan scan 0 pwl(0 0 30u 0 30.005u {vdd} 34.72u {vdd} 34.725u 0 64.72u 0 64.725u {vdd})
vscand scand 0 pwl(0 0 31u 0 31.005u {vdd} 34.72u {vdd} 34.725u 0 65.72u 0 65.725u {vdd})

* Programmed: just before SCAN_N rises. Held: after SCAND_N rises.
* Without trtol=1 and the 0.1 us step ngspice stopped at the fast corner.
.options trtol=1
.control
save i(vlight) i(vpixel_data)
tran 0.2u 69.4u 0 0.1u
meas tran data63 avg i(vpixel_data) from=63.22u to=64.62u
meas tran held63 avg i(vlight) from=66.72u to=69.22u
let deamplification = data63/held63
echo "deamplification = $&deamplification"
.endc
.end
