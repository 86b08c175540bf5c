* white_load: a channel powered down across a white-level load, then its wake and first line

.include group_fixture.spice

* Sequence, every channel at code 63
*   0 to 10 us              W = 0, every channel awake
*   10 us                   channel 0 powered down
*   tload                   W loaded from 0 to 15 at a sync, and channel 0 woken by
*                           the sequencer for the settling window
*   tload + window          channel 0 powered down again for 250 clocks
*   twake                   channel 0 woken for its group, which starts 10 us later
*                           (tgroup) and whose first line ends at tobs
*   tref to tref_end        channel 0's new full scale
* The other seven stay awake throughout. The window equals the sequencer's
* W_SETTLE_CYCLES at 25 MHz. twake is tload + window + 10 us, and the
* transient runs to tref_end; the measurement reads the times below.
.param window=200u tload=30u twake=240u tgroup=250u tobs=284.72u
.param tref=289.72u tref_end=299.72u tbefore=235u

vcode code 0 {vdd}
ven_rest en_rest 0 {vddl}
ven0 en0 0 pwl(0 {vddl} 10u {vddl} 10.005u 0 {tload} 0 {tload + 5n} {vddl}
+ {tload + window} {vddl} {tload + window + 5n} 0 {twake} 0 {twake + 5n} {vddl})
vw0 w0 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})
vw1 w1 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})
vw2 w2 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})
vw3 w3 0 pwl(0 0 {tload} 0 {tload + 5n} {vdd})

.options trtol=1 reltol=1e-4
.control
save i(vdata0) i(vdata1) i(vdata2) i(vdata3) i(vdata4) i(vdata5) i(vdata6) i(vdata7) v(xgroup.vb1)
tran 0.2u 299.72u 0 0.1u
let i_data0 = i(vdata0)
let i_data1 = i(vdata1)
let i_data2 = i(vdata2)
let i_data3 = i(vdata3)
let i_data4 = i(vdata4)
let i_data5 = i(vdata5)
let i_data6 = i(vdata6)
let i_data7 = i(vdata7)
set wr_singlescale
set wr_vecnames
wrdata white_load.dat i_data0 i_data1 i_data2 i_data3 i_data4 i_data5 i_data6 i_data7 v(xgroup.vb1)
.endc
.end
