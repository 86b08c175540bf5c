* macro: data-line current of the drawn channel at code 63 after EN rises

* Vset is the full-scale setting, as in the channel fixture
.param vset=0.292
.param tramp=5u trise=10u ten=40u

* Supplies, VB1 and the code ramp up together from zero, and EN rises 25 us
* after them, as in the start-up bench's late-enable case
vdd vdd 0 pwl(0 0 {tramp} 0 {tramp + trise} {vdd})
vddl vddl 0 pwl(0 0 {tramp} 0 {tramp + trise} {vddl})
vbias vb1_source 0 pwl(0 0 {tramp} 0 {tramp + trise} {vdd - vset})
rbias vb1_source vb1 10k
vcode code 0 pwl(0 0 {tramp} 0 {tramp + trise} {vdd})
ven enable 0 pwl(0 0 {ten} 0 {ten + 5n} {vddl})
ren enable en 1k
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k

* Macro with the pixel selected, so the precharge is off
* vdac reads the current it sinks from a data line held where the pixel holds
* it at full scale, and DUMP returns to VDD at the macro's edge.
xmacro vdd vddl 0 vb1 en d0 d1 d2 d3 d4 d5 data dump scand_n emedac_channel
vscand scand_n 0 0
vdump vdd dump 0
vline line 0 2.5
vdac line data 0

* Read 200 us after EN, past the slowest start-up of the start-up bench
.options trtol=1 reltol=1e-4
.control
save i(vdac)
tran 0.5u 260u 0 0.1u uic
meas tran full_scale avg i(vdac) from=240u to=260u
let full_scale_ua = full_scale*1e6
echo "full_scale_ua = $&full_scale_ua"
.endc
.end
