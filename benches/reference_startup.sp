* reference_startup: supply ramp from zero to the reference's output within 0.5 LSB of a settled run

.include group_cores.spice
vsense vb1 vb1s 0

* The output is the replica's Q2 current, which sets the LSB of every channel
* whose own reference loop has settled. A channel's own start-up after its
* enable is the startup row of the channel, so the channels here are their
* cores. The settled run is the operating point with the supply up, and the
* ramp runs from zero over 10 us from 5 us, at W = 10 and code 63.
.param tramp=5u trise=10u

.control
set wr_singlescale

op
let supply = v(vdd)
let replica = @n.xreference.xq2a.nsg13_hv_pmos[ids] + @n.xreference.xq2b.nsg13_hv_pmos[ids]
+ + @n.xreference.xq2c.nsg13_hv_pmos[ids] + @n.xreference.xq2d.nsg13_hv_pmos[ids]
wrdata settled.dat supply replica

alterparam supply_start=0
reset
save @n.xreference.xq2a.nsg13_hv_pmos[ids] @n.xreference.xq2b.nsg13_hv_pmos[ids]
+ @n.xreference.xq2c.nsg13_hv_pmos[ids] @n.xreference.xq2d.nsg13_hv_pmos[ids] v(vb1) v(vdd)
tran 0.2u 100u 0 0.1u uic
set wr_vecnames
let replica = @n.xreference.xq2a.nsg13_hv_pmos[ids] + @n.xreference.xq2b.nsg13_hv_pmos[ids]
+ + @n.xreference.xq2c.nsg13_hv_pmos[ids] + @n.xreference.xq2d.nsg13_hv_pmos[ids]
wrdata startup.dat replica v(vb1) v(vdd)
.endc
.end
