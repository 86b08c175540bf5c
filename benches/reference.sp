* reference: data-line full scale through the shared reference at the nominal white level

* Under some mismatch seeds the operating point of the servo and the eight
* channel loops did not converge, so every run starts from zero supply, as at
* power-up, and full scale is read after the channel's own start-up (at most
* 123 us, row startup of the channel). The supplies ramp over 10 us from 5 us.

.include ../spice/emedac_channel.spice
.include channel_load.spice

* Supplies, code 63 and W = 10, every input following its supply
vdd vdd 0 pwl(0 0 5u 0 15u {vdd})
vddl vddl 0 pwl(0 0 5u 0 15u {vddl})
vcode code vdd 0
vw1 w1 vdd 0

* Reference and the measured channel, its data line held at 2.5 V
* vdata reads the current that channel 0 sinks.
xbandgap vdd 0 iref emedac_bandgap
xreference vdd 0 iref vb1 vb1 0 w1 0 w1 emedac_reference
xchannel vdd vddl 0 vb1 vddl code code code code code code data vdd 0 emedac_channel
vline line 0 2.5
vdata line data 0

* The other seven channels, each reduced to what of it loads VB1. Their
* trickles take their gate from channel 0's VBN, which every awake channel of the
* group shares at DC, and their Q2s feed a fixed level in place of VCASD.
bshared vbn_shared 0 v=v(xchannel.vbn)
vq2d q2d_shared 0 2.2
xload1 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload2 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload3 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload4 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload5 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload6 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload7 vdd 0 vb1 vbn_shared q2d_shared channel_load


.options trtol=1 reltol=1e-4
.control
save i(vdata) v(vb1) v(vdd) @n.xload7.xq1.nsg13_hv_pmos[ids]
tran 0.5u 200u 0 0.2u uic
meas tran full_scale avg i(vdata) from=190u to=200u
meas tran earlier avg i(vdata) from=170u to=180u
meas tran vb1 avg v(vb1) from=190u to=200u
meas tran vdd_level avg v(vdd) from=190u to=200u
meas tran load_trickle avg @n.xload7.xq1.nsg13_hv_pmos[ids] from=190u to=200u
let full_scale_ua = full_scale*1e6
let drift_lsb = (full_scale - earlier)/(full_scale/63)
let vset_mv = (vdd_level - vb1)*1e3
echo "full_scale_ua = $&full_scale_ua"
echo "late_drift_lsb = $&drift_lsb"
echo "vset_mv = $&vset_mv"
let load_trickle_na = abs(load_trickle)*1e9
echo "load_trickle_na = $&load_trickle_na"
.endc
.end
