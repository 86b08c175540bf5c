* full_scale: data-line current at code 63, pixel selected

.include fixture.spice

* Code 63, enable high, pixel strobes low
vcode code 0 {vdd}
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k
ven enable 0 {vddl}
ren enable en 1k
vscan scan 0 0
vscand scand 0 0

.control
save i(vdac)
tran 0.2u 20u
meas tran full_scale avg i(vdac) from=15u to=20u
let full_scale_ua = full_scale*1e6
echo "full_scale_ua = $&full_scale_ua"
.endc
.end
