* Group bench set-up, every channel powered up at the operating point

.include group.spice

* Latch states, forced at the operating point and released at the first step,
* as in the channel fixture
.ic v(xgroup.xchannel0.xcontrol.on)={vdd} v(xgroup.xchannel0.xcontrol.on_b)=0 v(xgroup.xchannel0.xcontrol.latch_b)=0 v(xgroup.xchannel0.xcontrol.off)=0 v(xgroup.xchannel0.xcontrol.delay)=0 v(xgroup.xchannel0.xcontrol.rel)={vdd}
+ v(xgroup.xchannel0.xcontrol.rel_b)=0 v(xgroup.xchannel0.xcontrol.hold)={vdd} v(xgroup.xchannel0.xcontrol.started)=0 v(xgroup.xchannel0.xcontrol.started_b)={vdd} v(xgroup.xchannel0.xcontrol.run_timer)=0
+ v(xgroup.xchannel0.xcontrol.done)=0 v(xgroup.xchannel0.xcontrol.wake_b)=0 v(xgroup.xchannel0.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel0.xcontrol.su)=0
.ic v(xgroup.xchannel1.xcontrol.on)={vdd} v(xgroup.xchannel1.xcontrol.on_b)=0 v(xgroup.xchannel1.xcontrol.latch_b)=0 v(xgroup.xchannel1.xcontrol.off)=0 v(xgroup.xchannel1.xcontrol.delay)=0 v(xgroup.xchannel1.xcontrol.rel)={vdd}
+ v(xgroup.xchannel1.xcontrol.rel_b)=0 v(xgroup.xchannel1.xcontrol.hold)={vdd} v(xgroup.xchannel1.xcontrol.started)=0 v(xgroup.xchannel1.xcontrol.started_b)={vdd} v(xgroup.xchannel1.xcontrol.run_timer)=0
+ v(xgroup.xchannel1.xcontrol.done)=0 v(xgroup.xchannel1.xcontrol.wake_b)=0 v(xgroup.xchannel1.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel1.xcontrol.su)=0
.ic v(xgroup.xchannel2.xcontrol.on)={vdd} v(xgroup.xchannel2.xcontrol.on_b)=0 v(xgroup.xchannel2.xcontrol.latch_b)=0 v(xgroup.xchannel2.xcontrol.off)=0 v(xgroup.xchannel2.xcontrol.delay)=0 v(xgroup.xchannel2.xcontrol.rel)={vdd}
+ v(xgroup.xchannel2.xcontrol.rel_b)=0 v(xgroup.xchannel2.xcontrol.hold)={vdd} v(xgroup.xchannel2.xcontrol.started)=0 v(xgroup.xchannel2.xcontrol.started_b)={vdd} v(xgroup.xchannel2.xcontrol.run_timer)=0
+ v(xgroup.xchannel2.xcontrol.done)=0 v(xgroup.xchannel2.xcontrol.wake_b)=0 v(xgroup.xchannel2.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel2.xcontrol.su)=0
.ic v(xgroup.xchannel3.xcontrol.on)={vdd} v(xgroup.xchannel3.xcontrol.on_b)=0 v(xgroup.xchannel3.xcontrol.latch_b)=0 v(xgroup.xchannel3.xcontrol.off)=0 v(xgroup.xchannel3.xcontrol.delay)=0 v(xgroup.xchannel3.xcontrol.rel)={vdd}
+ v(xgroup.xchannel3.xcontrol.rel_b)=0 v(xgroup.xchannel3.xcontrol.hold)={vdd} v(xgroup.xchannel3.xcontrol.started)=0 v(xgroup.xchannel3.xcontrol.started_b)={vdd} v(xgroup.xchannel3.xcontrol.run_timer)=0
+ v(xgroup.xchannel3.xcontrol.done)=0 v(xgroup.xchannel3.xcontrol.wake_b)=0 v(xgroup.xchannel3.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel3.xcontrol.su)=0
.ic v(xgroup.xchannel4.xcontrol.on)={vdd} v(xgroup.xchannel4.xcontrol.on_b)=0 v(xgroup.xchannel4.xcontrol.latch_b)=0 v(xgroup.xchannel4.xcontrol.off)=0 v(xgroup.xchannel4.xcontrol.delay)=0 v(xgroup.xchannel4.xcontrol.rel)={vdd}
+ v(xgroup.xchannel4.xcontrol.rel_b)=0 v(xgroup.xchannel4.xcontrol.hold)={vdd} v(xgroup.xchannel4.xcontrol.started)=0 v(xgroup.xchannel4.xcontrol.started_b)={vdd} v(xgroup.xchannel4.xcontrol.run_timer)=0
+ v(xgroup.xchannel4.xcontrol.done)=0 v(xgroup.xchannel4.xcontrol.wake_b)=0 v(xgroup.xchannel4.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel4.xcontrol.su)=0
.ic v(xgroup.xchannel5.xcontrol.on)={vdd} v(xgroup.xchannel5.xcontrol.on_b)=0 v(xgroup.xchannel5.xcontrol.latch_b)=0 v(xgroup.xchannel5.xcontrol.off)=0 v(xgroup.xchannel5.xcontrol.delay)=0 v(xgroup.xchannel5.xcontrol.rel)={vdd}
+ v(xgroup.xchannel5.xcontrol.rel_b)=0 v(xgroup.xchannel5.xcontrol.hold)={vdd} v(xgroup.xchannel5.xcontrol.started)=0 v(xgroup.xchannel5.xcontrol.started_b)={vdd} v(xgroup.xchannel5.xcontrol.run_timer)=0
+ v(xgroup.xchannel5.xcontrol.done)=0 v(xgroup.xchannel5.xcontrol.wake_b)=0 v(xgroup.xchannel5.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel5.xcontrol.su)=0
.ic v(xgroup.xchannel6.xcontrol.on)={vdd} v(xgroup.xchannel6.xcontrol.on_b)=0 v(xgroup.xchannel6.xcontrol.latch_b)=0 v(xgroup.xchannel6.xcontrol.off)=0 v(xgroup.xchannel6.xcontrol.delay)=0 v(xgroup.xchannel6.xcontrol.rel)={vdd}
+ v(xgroup.xchannel6.xcontrol.rel_b)=0 v(xgroup.xchannel6.xcontrol.hold)={vdd} v(xgroup.xchannel6.xcontrol.started)=0 v(xgroup.xchannel6.xcontrol.started_b)={vdd} v(xgroup.xchannel6.xcontrol.run_timer)=0
+ v(xgroup.xchannel6.xcontrol.done)=0 v(xgroup.xchannel6.xcontrol.wake_b)=0 v(xgroup.xchannel6.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel6.xcontrol.su)=0
.ic v(xgroup.xchannel7.xcontrol.on)={vdd} v(xgroup.xchannel7.xcontrol.on_b)=0 v(xgroup.xchannel7.xcontrol.latch_b)=0 v(xgroup.xchannel7.xcontrol.off)=0 v(xgroup.xchannel7.xcontrol.delay)=0 v(xgroup.xchannel7.xcontrol.rel)={vdd}
+ v(xgroup.xchannel7.xcontrol.rel_b)=0 v(xgroup.xchannel7.xcontrol.hold)={vdd} v(xgroup.xchannel7.xcontrol.started)=0 v(xgroup.xchannel7.xcontrol.started_b)={vdd} v(xgroup.xchannel7.xcontrol.run_timer)=0
+ v(xgroup.xchannel7.xcontrol.done)=0 v(xgroup.xchannel7.xcontrol.wake_b)=0 v(xgroup.xchannel7.xcontrol.timer)={vdd}
.nodeset v(xgroup.xchannel7.xcontrol.su)=0
