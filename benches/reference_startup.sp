* reference_startup: supply ramp from zero to the reference's output within 0.5 LSB of its settled value

.include group_cores.spice
vsense vb1 vb1s 0

* The supply ramps from zero over 10 us from 5 us, at W = 10 and code 63. The
* output is the replica's Q2 current, which sets the LSB of every channel whose
* own reference loop has settled; a channel's own start-up after its enable is
* the startup row of the channel, so the eight channels are their cores here.
* The settled value is the mean over tsettled to tsettled_end. The cores have no
* start-up of their own and are still coming up at the end, so their trickles
* load VB1 less than in operation.
* A transient of the whole group from zero supply stopped with "timestep too
* small" at half of the corners.
.param supply_start=0 tramp=5u trise=10u tsettled=140u tsettled_end=150u

.control
save @n.xreference.xq2a.nsg13_hv_pmos[ids] @n.xreference.xq2b.nsg13_hv_pmos[ids]
+ @n.xreference.xq2c.nsg13_hv_pmos[ids] @n.xreference.xq2d.nsg13_hv_pmos[ids] v(vb1) v(vbn_7)
tran 0.2u 150u 0 0.1u uic
let replica = @n.xreference.xq2a.nsg13_hv_pmos[ids] + @n.xreference.xq2b.nsg13_hv_pmos[ids]
+ + @n.xreference.xq2c.nsg13_hv_pmos[ids] + @n.xreference.xq2d.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat replica v(vb1) v(vbn_7)
.endc
.end
