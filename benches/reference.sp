* reference: data-line full scale through the shared reference at the nominal white level

.include group_fixture.spice

* Code 63 and W = 10 on every channel, all enabled
vcode code 0 {vdd}
ven0 en0 0 {vddl}
ven_rest en_rest 0 {vddl}
vw0 w0 0 0
vw1 w1 0 {vdd}
vw2 w2 0 0
vw3 w3 0 {vdd}

.control
save i(vdata0) v(xgroup.vb1) v(vdd)
tran 0.2u 20u
meas tran full_scale avg i(vdata0) from=15u to=20u
meas tran vb1 avg v(xgroup.vb1) from=15u to=20u
let full_scale_ua = full_scale*1e6
meas tran vdd_level avg v(vdd) from=15u to=20u
let vset_mv = (vdd_level - vb1)*1e3
echo "full_scale_ua = $&full_scale_ua"
echo "vset_mv = $&vset_mv"
.endc
.end
