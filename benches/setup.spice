* Supplies, bias, data line, pixel and OLED shared by the channel benches

.include ../spice/emedac_channel.spice

* Vset is the full-scale setting, chosen for 6.3 uA at typical
.param vset=0.292

* Supplies
* Every supply and VB1 starts at supply_start times its value and ramps up from
* tramp over trise. The defaults keep them constant; the start-up bench ramps them.
* The pixel has its own source, so that the channel's supply current is read alone.
.param supply_start=1 tramp=1u trise=10u
vdd vdd 0 pwl(0 {vdd*supply_start} {tramp} {vdd*supply_start} {tramp + trise} {vdd})
vpixel vdd_pixel 0 pwl(0 {vdd*supply_start} {tramp} {vdd*supply_start} {tramp + trise} {vdd})
vddl vddl 0 pwl(0 {vddl*supply_start} {tramp} {vddl*supply_start} {tramp + trise} {vddl})

* Full-scale bias through its source resistance
vbias vb1_source 0 pwl(0 {(vdd - vset)*supply_start} {tramp} {(vdd - vset)*supply_start} {tramp + trise} {vdd - vset})
rbias vb1_source vb1 10k

* Channel
* vdac reads the current the DAC sinks, vdump the steered-off current.
* vlocal lifts the channel's local ground for the ground-bounce bench.
xchannel vdd vddl vss_local vb1 en d0 d1 d2 d3 d4 d5 data_dac dump scand_n emedac_channel
vlocal vss_local 0 0
vdac line data_dac 0
vdump vdd dump 0

* Strobes through their source resistance; each bench drives scan and scand
rscan scan scan_n 1k
rscand scand scand_n 1k

* Data line and pixel
* vpixel_data reads the current the pixel sources into the line.
xline line 0 cparasitic c=2.7p
vpixel_data data_pixel line 0
xpixel vdd_pixel data_pixel scan_n scand_n anode emedac_pixel

* Bench OLED: 3.0 V at 63 nA, about six diodes in series
* The light is the current of the DC diode alone, read by vlight. Its 20 fF
* sits beside it, because charge leaving that capacitance is P1's current or
* the OLED's own discharge and not light. vcathode reads the whole OLED.
doled anode light oled
vlight light cathode 0
coled anode cathode 20f
vcathode cathode 0 -1.5
.model oled d(is=2.5e-16 n=6)

* Operating point hints
* The reference loop has a second, zero-current solution and the control has
* latches, so the solver gets the powered-up state as a starting guess.
* Benches that start powered up include fixture.spice, which also holds the
* latches there.
.nodeset v(xchannel.vbn)=0.79 v(xchannel.vbna)=0.79 v(xchannel.vbnt)=0.79 v(xchannel.nod1)=2.26 v(xchannel.vcasd)=2.18 v(xchannel.vcas)=1.35
.nodeset v(xchannel.xcontrol.on)={vdd} v(xchannel.xcontrol.on_b)=0 v(xchannel.xcontrol.latch_b)=0 v(xchannel.xcontrol.off)=0
.nodeset v(xchannel.xcontrol.delay)=0 v(xchannel.xcontrol.rel)={vdd} v(xchannel.xcontrol.rel_b)=0 v(xchannel.xcontrol.hold)={vdd} v(xchannel.xcontrol.su)=0
.nodeset v(xchannel.xcontrol.started)=0 v(xchannel.xcontrol.started_b)={vdd} v(xchannel.xcontrol.timer)={vdd}
.nodeset v(xchannel.xcontrol.run_timer)=0 v(xchannel.xcontrol.done)=0 v(xchannel.xcontrol.wake_b)=0
