* hold: drift of the held code-1 OLED current over one 60 Hz frame

.include fixture.spice

* Code 1 programmed from the start to 32 us, then held for 16.7 ms
vcode0 code0 0 {vdd}
vzero zero 0 0
rcode0 code0 d0 1k
rcode1 zero d1 1k
rcode2 zero d2 1k
rcode3 zero d3 1k
rcode4 zero d4 1k
rcode5 zero d5 1k
ven enable 0 {vddl}
ren enable en 1k
vscan scan 0 pwl(0 0 32u 0 32.005u {vdd})
vscand scand 0 pwl(0 0 33u 0 33.005u {vdd})

.control
save i(vcathode)
tran 10u 16.75m
meas tran held_start find i(vcathode) at=40u
meas tran held_end find i(vcathode) at=16.74m
let drift_lsb = abs(held_end - held_start)/held_start
echo "drift_lsb = $&drift_lsb"
.endc
.end
