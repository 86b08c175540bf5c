* dac: data-line current of the drawn core at code 63, loaded by its steering

.include ../build/xschem/emedac_steer.spice

* Vset is the full-scale setting, as in the channel fixture
.param vset=0.292

* Supply and the full-scale bias through its source resistance
vdd vdd 0 {vdd}
vbias vb1_source 0 {vdd - vset}
rbias vb1_source vb1 10k

* Core and its steering at code 63
* The hold switches are closed, so VBN, VBNA and VBNT are one node, and the
* power gate is closed, so Q2 feeds the VCAS follower's diode through vgate.
xdac vdd 0 vb1 nod1 q2d vbn vbn vbn tail0 tail1 tail2 tail3 tail4 tail5 emedac_dac
xsteer vdd 0 vdd vdd vdd vdd vdd vdd data vdd vcas vcasd vbn tail0 tail1 tail2 tail3 tail4 tail5 emedac_steer
vgate q2d vcasd 0

* Data line held where the pixel holds it at full scale
* vdac reads the current the core sinks.
vline line 0 2.5
vdac line data 0

* The reference loop also has a zero-current solution
.nodeset v(vbn)=0.79 v(nod1)=2.26 v(vcasd)=2.18 v(vcas)=1.35

.control
save i(vdac)
tran 0.2u 20u
meas tran full_scale avg i(vdac) from=15u to=20u
let full_scale_ua = full_scale*1e6
echo "full_scale_ua = $&full_scale_ua"
.endc
.end
