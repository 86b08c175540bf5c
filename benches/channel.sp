* channel: the whole channel woken by the enable sequencer, two groups of two lines

.include fixture.spice
.include ../spice/emedac_sequencer_cosim.spice

* Sequencer: period of four lines, group of two from the third line.
* The first sync comes at 2 us, and the counter starts on the next clock.
.param tline=34.72u tperiod=138.88u tsync=2u tedge=5n
vreset reset 0 pwl(0 0 0.2u 0 0.205u {vddl})
vsync sync 0 pulse(0 {vddl} {tsync} {tedge} {tedge} 100n {tperiod})
xsequencer reset sync en vddl 0 emedac_sequencer_cosim

* Lines of each group start at 69.48 us and 104.2 us into the period (one
* clock of sync latency included): code 0, then code 63. Other lines are black.
* The code returns to black 100 ns after the group ends, because a code edge
* on the enable's falling edge stops ngspice's time step.
vcode code 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 106.2u 0 106.205u {vdd} 141.02u {vdd} 141.025u 0
+ 245.08u 0 245.085u {vdd} 279.9u {vdd} 279.905u 0)
rcode0 code d0 1k
rcode1 code d1 1k
rcode2 code d2 1k
rcode3 code d3 1k
rcode4 code d4 1k
rcode5 code d5 1k

* Strobes in the group's lines, and for the first microsecond so that N1 is
* not left floating at the operating point. The code is 63 in that microsecond,
* because at code 0 the selected pixel is held by leakage alone and the
* operating point ended in NaN.
vscan scan 0 pwl(0 0 1u 0 1.005u {vdd} 71.48u {vdd} 71.485u 0 101.48u 0 101.485u {vdd}
+ 106.2u {vdd} 106.205u 0 136.2u 0 136.205u {vdd}
+ 210.36u {vdd} 210.365u 0 240.36u 0 240.365u {vdd}
+ 245.08u {vdd} 245.085u 0 275.08u 0 275.085u {vdd})
vscand scand 0 pwl(0 0 1.5u 0 1.505u {vdd} 71.48u {vdd} 71.485u 0 102.48u 0 102.485u {vdd}
+ 106.2u {vdd} 106.205u 0 137.2u 0 137.205u {vdd}
+ 210.36u {vdd} 210.365u 0 241.36u 0 241.365u {vdd}
+ 245.08u {vdd} 245.085u 0 276.08u 0 276.085u {vdd})

* The step is held to 0.1 us and the truncation error to trtol=1, as in the
* wake deck, because ngspice stopped at the code edge after the first microsecond.
.options trtol=1
.control
set xtrtol=7
save i(vdac) i(vlight) v(en)
tran 0.2u 282u 0 0.1u
meas tran programmed avg i(vdac) from=273u to=275u
meas tran held avg i(vlight) from=277u to=279.5u
let held_full_scale_na = held*1e9
let deamplification = programmed/held
echo "held_full_scale_na = $&held_full_scale_na"
echo "deamplification = $&deamplification"
.endc
.end
