* hold: drift of the held OLED current over one 60 Hz frame, at code 1 and code 63

.include fixture.spice

* The code is programmed from the start to 32 us and then held for 16.7 ms.
* Bit 0 is always set, and high_bits sets the others for the code-63 run.
.param high_bits=0
vcode0 code0 0 {vdd}
vhigh code_high 0 {vdd*high_bits}
rcode0 code0 d0 1k
rcode1 code_high d1 1k
rcode2 code_high d2 1k
rcode3 code_high d3 1k
rcode4 code_high d4 1k
rcode5 code_high d5 1k
ven enable 0 {vddl}
ren enable en 1k
vscan scan 0 pwl(0 0 32u 0 32.005u {vdd})
vscand scand 0 pwl(0 0 33u 0 33.005u {vdd})

* Full white loses the most to leakage into N1, because gm/Id of P1 is lowest there.
* The light is read from 60 us, because at code 1 the anode settles to the held
* current over about 4 us time constants after SCAND_N rises, and over 16.7 ms.
.control
save i(vlight)
tran 10u 16.77m
meas tran held_start find i(vlight) at=60u
meas tran held_end find i(vlight) at=16.76m
let drift_lsb = abs(held_end - held_start)/held_start
echo "drift_lsb = $&drift_lsb"

alterparam high_bits=1
reset
tran 10u 16.77m
meas tran white_start find i(vlight) at=60u
meas tran white_end find i(vlight) at=16.76m
let full_white_drift_lsb = 63*abs(white_end - white_start)/white_start
echo "full_white_drift_lsb = $&full_white_drift_lsb"
.endc
.end
