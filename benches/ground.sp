* ground: full-scale shift with the channel's local ground raised 60 mV

.include fixture.spice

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
meas tran flat avg i(vdac) from=15u to=20u
alter vlocal dc=0.06
tran 0.2u 20u
meas tran raised avg i(vdac) from=15u to=20u
let full_scale_shift_lsb = abs(raised - tran1.flat)/(tran1.flat/63)
echo "full_scale_shift_lsb = $&full_scale_shift_lsb"
.endc
.end
