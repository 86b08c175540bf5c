* reference_startup: supply ramp from zero to the reference's output within 0.5 LSB of its settled value

.include group.spice

* The whole group starts from zero supply: the supplies ramp over 10 us from 5
* us, and every enable, code bit and white-level bit follows its supply, at W = 10
* and code 63. The output is the replica's Q2 current, which sets the LSB of
* every channel whose own reference loop has settled; a channel's own start-up
* after its enable is the startup row of the channel. The settled value is the
* mean over tsettled to tsettled_end, long after every start-up has finished.
.param supply_start=0 tramp=5u trise=10u tsettled=240u tsettled_end=250u
vcode code vdd 0
ven0 en0 vddl 0
ven_rest en_rest vddl 0
vw0 w0 0 0
vw1 w1 vdd 0
vw2 w2 0 0
vw3 w3 vdd 0

.control
save @n.xgroup.xreference.xq2a.nsg13_hv_pmos[ids] @n.xgroup.xreference.xq2b.nsg13_hv_pmos[ids]
+ @n.xgroup.xreference.xq2c.nsg13_hv_pmos[ids] @n.xgroup.xreference.xq2d.nsg13_hv_pmos[ids]
+ v(xgroup.vb1) i(vdata0)
tran 0.2u 250u 0 0.1u uic
let replica = @n.xgroup.xreference.xq2a.nsg13_hv_pmos[ids] + @n.xgroup.xreference.xq2b.nsg13_hv_pmos[ids]
+ + @n.xgroup.xreference.xq2c.nsg13_hv_pmos[ids] + @n.xgroup.xreference.xq2d.nsg13_hv_pmos[ids]
let i_data0 = i(vdata0)
set wr_singlescale
set wr_vecnames
wrdata startup.dat replica v(xgroup.vb1) i_data0
.endc
.end
