* Channel bench set-up, powered up at the operating point

.include setup.spice

* Latch states
* With the start-up latch and its timer the operating point became a matter of
* chance under some mismatch seeds, which ended in NaN or in the start-up state
* even with every latch node given as a nodeset. The states are therefore forced
* at the operating point and released at the first time step. The start-up
* sense su stays a nodeset, because forcing it left the weights deck's
* operating point in NaN.
.ic v(xchannel.xcontrol.on)={vdd} v(xchannel.xcontrol.on_b)=0 v(xchannel.xcontrol.latch_b)=0 v(xchannel.xcontrol.off)=0
.ic v(xchannel.xcontrol.delay)=0 v(xchannel.xcontrol.rel)={vdd} v(xchannel.xcontrol.rel_b)=0 v(xchannel.xcontrol.hold)={vdd}
.ic v(xchannel.xcontrol.started)=0 v(xchannel.xcontrol.started_b)={vdd}
.ic v(xchannel.xcontrol.run_timer)=0 v(xchannel.xcontrol.done)=0 v(xchannel.xcontrol.wake_b)=0 v(xchannel.xcontrol.timer)={vdd}
