* white_load: a channel powered down across a white-level load, then its wake and first line

.include ../spice/emedac_channel.spice
.include channel_load.spice

* Sequence, every channel at code 63
*   0 to 10 us              W = 0, every channel awake
*   10 us                   channel 0 powered down
*   tload                   W loaded from 0 to 15 at a sync, and channel 0 woken by
*                           the sequencer for the settling window
*   tload + window          channel 0 powered down again for 250 clocks
*   twake                   channel 0 woken for its group, which starts 10 us later
*                           (tgroup) and whose first line ends at tobs
*   tref to tref_end        channel 0's new full scale
* Channel 1 and the six others stay awake throughout. The window equals the
* sequencer's W_SETTLE_CYCLES at 25 MHz. twake is tload + window + 10 us, and the
* transient runs to tref_end; the measurement reads the times below.
.param window=200u tload=30u twake=240u tgroup=250u tobs=284.72u
.param tref=289.72u tref_end=299.72u tbefore=235u

* Supplies and inputs
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcode code 0 {vdd}
ven0 en0 0 pwl(0 {vddl} 10u {vddl} 10.005u 0 {tload} 0 {tload + 5n} {vddl}
+ {tload + window} {vddl} {tload + window + 5n} 0 {twake} 0 {twake + 5n} {vddl})
vw0 w0 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})
vw1 w1 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})
vw2 w2 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})
vw3 w3 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})

* Reference, the woken channel 0 and its awake neighbour channel 1, their data
* lines held at 2.5 V; vdata0 and vdata1 read the current each sinks
xbandgap vdd 0 iref emedac_bandgap
xreference vdd 0 iref vb1 vb1 w0 w1 w2 w3 emedac_reference
xchannel0 vdd vddl 0 vb1 en0 code code code code code code data0 vdd 0 emedac_channel
xchannel1 vdd vddl 0 vb1 vddl code code code code code code data1 vdd 0 emedac_channel
vline line 0 2.5
vdata0 line data0 0
vdata1 line data1 0

* The other six channels, each reduced to what of it loads VB1, with their
* trickles on channel 1's VBN, which every awake channel shares at DC
bshared vbn_shared 0 v=v(xchannel1.vbn)
vq2d q2d_shared 0 2.2
xload2 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload3 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload4 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload5 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload6 vdd 0 vb1 vbn_shared q2d_shared channel_load
xload7 vdd 0 vb1 vbn_shared q2d_shared channel_load

* Operating point hints
* The loops of the channels have zero-current solutions, so the solver gets the
* powered-up state.
.include reference_hints.spice
.nodeset v(xchannel0.vbn)=0.79 v(xchannel0.vbna)=0.79 v(xchannel0.vbnt)=0.79 v(xchannel0.nod1)={vdd - 1.08} v(xchannel0.vcasd)=2.18 v(xchannel0.vcas)=1.35
.nodeset v(xchannel1.vbn)=0.79 v(xchannel1.vbna)=0.79 v(xchannel1.vbnt)=0.79 v(xchannel1.nod1)={vdd - 1.08} v(xchannel1.vcasd)=2.18 v(xchannel1.vcas)=1.35

* Latch states, forced at the operating point and released at the first step,
* as in the channel fixture
.ic v(xchannel0.xcontrol.on)={vdd} v(xchannel0.xcontrol.on_b)=0 v(xchannel0.xcontrol.latch_b)=0 v(xchannel0.xcontrol.off)=0 v(xchannel0.xcontrol.delay)=0 v(xchannel0.xcontrol.rel)={vdd}
+ v(xchannel0.xcontrol.rel_b)=0 v(xchannel0.xcontrol.hold)={vdd} v(xchannel0.xcontrol.started)=0 v(xchannel0.xcontrol.started_b)={vdd} v(xchannel0.xcontrol.run_timer)=0
+ v(xchannel0.xcontrol.done)=0 v(xchannel0.xcontrol.wake_b)=0 v(xchannel0.xcontrol.timer)={vdd}
.nodeset v(xchannel0.xcontrol.su)=0
.ic v(xchannel1.xcontrol.on)={vdd} v(xchannel1.xcontrol.on_b)=0 v(xchannel1.xcontrol.latch_b)=0 v(xchannel1.xcontrol.off)=0 v(xchannel1.xcontrol.delay)=0 v(xchannel1.xcontrol.rel)={vdd}
+ v(xchannel1.xcontrol.rel_b)=0 v(xchannel1.xcontrol.hold)={vdd} v(xchannel1.xcontrol.started)=0 v(xchannel1.xcontrol.started_b)={vdd} v(xchannel1.xcontrol.run_timer)=0
+ v(xchannel1.xcontrol.done)=0 v(xchannel1.xcontrol.wake_b)=0 v(xchannel1.xcontrol.timer)={vdd}
.nodeset v(xchannel1.xcontrol.su)=0

.options trtol=1 reltol=1e-4
.control
save i(vdata0) i(vdata1) v(vb1)
tran 0.2u 299.72u 0 0.1u
let i_data0 = i(vdata0)
let i_data1 = i(vdata1)
set wr_singlescale
set wr_vecnames
wrdata white_load.dat i_data0 i_data1 v(vb1)
.endc
.end
