Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix. Figures
come from ngspice runs at the corner named, of the cells as they stood then: hand-written
subcircuits for the first four entries, the netlists from xschem after that.

Pixel mirror ratio 76 instead of 100
------------------------------------

The first pixel had P1 at 0.4u/2u and P2 at 40u/2u in eight fingers of 5 um. At typical the
held code-63 current was 82.9 nA for 6.29 uA on the data line, a ratio of 76. The narrow P1 has
a lower threshold than P2's wide fingers, so it carried about 1.3 times its share. P2 is now
100 fingers of 0.5 um, the same finger as P1 (0.5u/2u), and the ratio is 102 with a held full
scale of 61.7 nA.

Release delay kicked NOD1
-------------------------

The first release delay charged its capacitor from a PMOS copy of Q2 with its gate on NOD1.
When the ramp reached VDD that PMOS left saturation and its channel charge pulled NOD1 up by
7 mV. Only Q1 at 10 nA restores NOD1, so full scale fell by 1.1 LSB about 40 us after the wake
and took tens of microseconds to recover (typical, 2 ms powered down). The delay now discharges
its capacitor with one array unit on VBNA behind its own cascode, and once the delay has run
out that unit is steered to VDD. It tracks the LSB current and never leaves saturation, and its
gate sits on the 5 pF held line instead of the sub-picofarad NOD1.

Floating delay node
-------------------

After that change the DC operating point failed at typical. Once released, the delay node was
held by nothing but off transistors. A weak keeper (0.3u/2u, gate on rel) now holds it at VSS
and loses to the reset PMOS when the channel powers down. The benches also give the solver the
powered-up state as a nodeset, because the reference loop has a zero-current solution too.

Power gate opened together with the hold switches
-------------------------------------------------

The hold switches must open before the Q2 branch is cut. The first slow chain had its long
device on the edge that does not matter, so the power gate and the clamp acted 0.2 ns after the
hold switches opened. The long pull-down (0.3u/20u) with 37 fF now delays them by about 20 ns.

Held lines drooped at 50 C and above
------------------------------------

In the first whole run VBNA and VBNT fell by about 10 mV/ms while powered down at the slow
corner, and the wake row failed there (4.2 uA against 5.2 uA at the end of the first line). No
single device leaked in isolation, and the droop appeared only at 50 C and above, exactly where
the DC operating point failed and ngspice fell back to its transient operating point. Two
things made the operating point fail. N1 of the pixel floats while no pixel is selected, so
every bench now starts with the strobes low, and the default gmin still left six benches on
the fallback. With the fallback the inl row read 1.29 LSB at slow, against 0.31 LSB once the
operating point converged. With `gmin=1e-13` in the sign-off options and the strobes low at the
start, the operating point converges in every bench at every corner and the droop is gone
(below 0.001 mV/ms). The droop was an artefact of the fallback, not of the circuit.

Spike when the hold switches closed
-----------------------------------

At the slow corner the hold switches closed 34 us after the enable and drew their channel charge
in about 10 ns, a dip of 0.7 LSB on the data current, so the wake figure became 33.8 us. The
hold gate now rises over about 0.3 us (0.3u/20u pull-ups into 37 fF), a half-size dummy driven
by hold_b gives the charge back on VBNA, and the release delay is shorter (0.73 pF, about 16 us
at typical). The worst wake over the four corners is now 6.5 us.

Code edge on the enable's edge
------------------------------

In the whole-channel bench at typical, the code returning to black exactly when the sequencer
dropped the enable stopped ngspice with "timestep too small". The code now returns to black
100 ns into the next period. The supply ramp of the start-up bench hit the same error at the
fast corner and now runs with a 0.1 us maximum step.

Pixel at VDD since power-up misses code 1
-----------------------------------------

The first pixel bench programmed code 1 into a pixel that had held black since the operating
point, and the held current after the line was 0.11 nA instead of 1.0 nA (typical). The case is
narrower than that run made it look. Runs of the same deck with other code orders held code 1 at
0.994, 0.987 and 0.981 nA at typical after one, two and three programmed black lines. A
programmed black leaves N1 at the code-0 level, from which 100 nA reaches the code-1 level in a
line. Only a pixel whose N1 still sits at VDD, as after power-up, fails, because Cstg (7.35 pF)
hangs on the data line through P3 and P4 during programming and 100 nA needs about 45 us to pull
it down. The pixel bench now programs code 1 after a black line and holds it to project row
pixel_code1_after_black (at most 0.5 LSB from code 1 programmed after code 63, 0.008 LSB at
typical). The power-up case stayed open until the pixel was rebuilt from one unit device with
a 2.4 pF Cstg. The pixel bench now starts with a code-1 line into a pixel whose N1 sits at VDD
(project row pixel_code1_after_powerup, at most 0.5 LSB from code 1 after code 63). N1 falls
from VDD to 2.278 V by the end of that line at slow_cold, on the schematic and on the extracted
pixel alike.

The first version of the row still failed on the extracted pixel at slow_cold, where the held
current read 2 pA against 1.10 nA (``signoff sim signoff/emedac.toml pixel --corner
slow_cold``, commit 0ae923b). N1 was right. The OLED, unlit since power-up, sits at the
cathode voltage, and at 1 nA P1 needs some 40 us to charge its own inner nodes and then about
130 us to lift the anode by 2.2 V. The bench's OLED current includes the current into the
diode's capacitance, so on the schematic the reading looked right while the anode was still
charging, and on the drawn pixel, whose inner nodes carry their drawn junctions, it was read
before P1's current had reached the anode at all. The held current of that line is now read in
the next line, in which another row is programmed, and the row reads 0.131 LSB at slow_cold on
the extracted pixel (0.045 LSB at fast, 0.048 LSB at slow). The light of a code-1 pixel in the
first frame after power-up therefore starts about 170 us late, 1% of a frame.

N-well taps of the pair inside the PMOS pSD
-------------------------------------------

The first drawn core put the n-tap of each pair device 0.36 um above its p+ diffusion. The
kit's PMOS generator extends pSD 0.4 um beyond the diffusion, so pSD covered the lower edge of
both taps, and the KLayout deck reported 222 Cnt.g1 errors (pSD within 0.09 um of a contact on
nSD) and one pSD.e and one pSD.f error per tap. The taps now sit 0.7 um above the diffusion,
and the n-wells and the tap row above the pair moved up with them.

VBN line short of its left track
--------------------------------

In the same layout the VBN line on Metal3 started at the edge of column 1 and missed the VBN
track in the channel to its left. The via there was left as a lone 0.09 um2 piece of Metal3
(M3.d, 0.144 um2 at least). LVS still matched, because VBN also reached the line through the
track beside N0c. The line now runs over every channel from column 0 to column 9.

Wire-load estimates far below the extraction
--------------------------------------------

The schematic of the core carried estimated wire loads of 50 fF on VBNA and 10 fF each on VBN
and NOD1. The extraction of the drawn core (capacitance only) gives 600 fF on VBNA, 112 fF on
VBN and 72 fF on NOD1, and 26 to 153 fF on the tails. On the scan that started with code 0 from
the operating point, INL at typical read 0.229 LSB with the core extracted against 0.217 LSB on
the schematic. With the leading code-63 line that the inl bench now has, both read 0.1188 LSB
and full scale is 6.3123 uA on both (``signoff sim signoff/emedac.toml inl --corner typical``,
with and without ``--schematic``). The estimates are gone from the core's schematic, because
every row now runs on the extracted core. The steering leaf keeps its estimates on VCAS and
DATA (30 fF each), since it stays a schematic.

Wake bench stopped at three crossings
-------------------------------------

In the first ``make crossings`` on the extracted core (2026-12-21, design ce8bc74) ngspice
stopped the wake bench with "timestep too small" at two crossings: fast_wcs (ff, 3.6 V, 0 C,
wcs passives) at 2.150 ms, as the enable falls, and sf_hot_wide (sf, 3.6 V from VDDL 1.08 V,
70 C) at 4.200 ms, as the code steps from 0 to 63. The rows wake, wake_first_line and
wake_short_off got no figure there. The same decks finished with a 0.1 us maximum step, which
the bench then took. The next run of the target stopped at fs_cold_narrow (fs, 3.0 V from VDDL
1.32 V, 0 C) at 4.250 ms, again at an enable edge, on the OLED diode. Two further settings
were run at fast_wcs, sf_hot_wide and fs_cold_narrow, each with the 0.1 us step. With 50 ns
edges on the enable and the code the bench stopped at fast_wcs again, and with trtol=1 it
finished at all three (a third try, a 0.05 us step alone, was stopped before it finished). The
wake bench now runs with the 0.1 us step and trtol=1, and takes about 100 s a corner. The
tighter truncation error moves the first-line error at the locked corners up by up to
0.05 LSB (0.301 LSB at fast, against 0.252 LSB before). The stops moved with the
netlist and the options and never pointed at one device, so we take them for ngspice's time-step
control at the edges rather than for the latch or the hold sequence.

Spike at the hold release at three hot crossings
------------------------------------------------

With trtol=1, ``make crossings`` (2026-12-21, commit 52fc294) found the wake rows missed at
fast_hot_low (ff, 3.0 V, 70 C, case 3: wake 15.92 us, first line 0.562 LSB), sf_hot_narrow (sf,
3.0 V from VDDL 1.32 V, 70 C, case 1: 17.76 us, 0.654 LSB) and fs_hot_narrow (fs, 3.0 V from
VDDL 1.32 V, 70 C, case 2: 19.24 us, 0.560 LSB). In each the data current left the 0.5 LSB band
once, for 0.16 to 0.42 ns, at the release 16 to 19 us after the enable, and rang back within
about 10 ns. A 100 ns average of the same current was within the band 4.5 to 5.3 us after the
enable. The earlier runs at these crossings, with the default truncation error, met the rows,
most likely because their steps went over the spike. The release buffer drove rel and rel_b
with sub-nanosecond edges. They steer the delay unit's current to VDD, and the edge on its
cascode DC, whose gate is VCAS, kicked VCAS and through the gate-drain capacitance of the data
cascodes put a current spike on DATA. D6 and D7 are now 0.5u/10u, which slows rel and rel_b to
a few nanoseconds. At the three crossings the wake bench then reads 4.58, 5.39 and 5.24 us, with
the first line within 0.29 LSB (``signoff sim sweeps/crossings.toml wake``, commit 9f7ba6a).
At the locked corners the first-line error rose from 0.203 to 0.260 LSB at slow and from 0.165
to 0.253 LSB at slow_cold, and moved by less than 0.002 LSB at typical and fast.

INL above 0.75 LSB under mismatch
---------------------------------

In ``make mismatch`` (2026-12-21, design a60aa35 with the core extracted, seeds 10001 to 10030
at typical) 2 of the 30 seeds read an INL above 0.75 LSB, the worst 0.995 LSB (seed 10022), with
a mean of 0.363 LSB. Without mismatch the same bench reads 0.119 LSB. An earlier run on the
schematic core gave 4 of 30 above, and 1.294 LSB at worst. The error is a smooth bow over the
lower half of the codes. In the two worst seeds the steps at the bit carries are 0.15 LSB at
most, and over all seeds the size of the bow follows the error of the held full scale
(correlation 0.77), which spreads 4.7% against 1.3% for the data-line full scale. The cause is
most likely the threshold mismatch between the pixel's P1 (0.5u/2u, one device) and P2, whose
gain then changes as the pixel moves from weak towards moderate inversion over the codes. A run
with mismatch in the pixel alone would confirm it and was not made. The specification holds INL
at the corners and not under mismatch, so no locked row fails. No fix yet, so it is listed. A
larger P1, with P2 and Cstg scaled to keep the 100:1 ratio and the sampling error, is the first
candidate.

``make columns`` (2026-12-21, commit c70e6c5) points the same way. Over 100 seeds of the
weights deck the pixel ratio (data current over held current at code 63) spreads by 4.86%
(sigma), against 1.33% for one array unit and 1.38% for the reference. The model's 10,000
columns, whose units are drawn from that run and whose pixel is a plain ratio, all stay within
0.75 LSB (worst 0.220 LSB), so the array's own mismatch does not explain the seeds above the
limit. The fix is costly in this pixel. P1's error falls with the square root of its area, but
P2 is 100 copies of P1 and Cstg must stay about 16 times P2's gate capacitance (R7), so halving
the spread takes four times the area of P2 and of Cstg (about 29 pF).

The pixel is now built from one 0.82u/3.27u unit, ten in series for P1 and ten in parallel for
P2, interleaved in one n-well. In ``make mismatch`` on the drawn pixel (2026-12-22, design
52e8268, seeds 10001 to 10100) no seed reads above 0.75 LSB, the worst 0.427 LSB, and the pixel
ratio spreads by 0.67% against 4.86% before (doc/mismatch.rst).

Full white sagging within a frame
---------------------------------

P3 of the first pixel (0.3u/0.45u) leaked into N1 through the frame, and the loss counts most at
code 63, where gm/Id of P1 is lowest. A copy of the hold deck at code 63 and 70 C fell from
51.81 to 45.08 nA over 16.7 ms at the fast process corner (8.19 LSB) and by 1.42 LSB at typical,
while the stretch row, which holds code 1 only, read 0.21 LSB. The rebuilt pixel has P3 at
0.3u/2u and Cstg at 2.4 pF, and the hold bench now also holds code 63 (project row
hold_drift_full_white). It reads 0.30 LSB at typical and 0.63 LSB at fast on the extracted pixel.
With a 1.9 pF Cstg the fast corner read 0.75 LSB, and the sampling error at code 1 went to
5.6%, over its 5% limit, because the long P3 puts more charge on N1 when SCAN_N rises. A 2.4 pF
Cstg keeps both rows met (4.0% sampling error at fast).

Pixel bench stopped at the fast corner
--------------------------------------

With the first stacked pixel, the pixel bench stopped at fast with "timestep too small" 0.5 us
after the first code edge, at VB1 and then at the OLED. A largest step of 0.1 us and trtol=1, as
in the wake deck, let it run, and the bench keeps both. Each alone still stopped.

Latch states at the operating point
-----------------------------------

With the start-up latch and its timer in the control, the operating point of some decks no
longer converged. In the first sign-off run of the new control (2026-12-22) three full_scale
mismatch seeds and the pixel bench at typical ended in NaN, and the model's weights deck
settled in a state with bit 0 reading 5% heavy, which failed model_agreement. Nodesets on every
node of the new latch did not help, nor did tying the pixel's floating substrate node. Forcing
the latch states with ``.ic`` at the operating point did, except for the start-up sense su,
whose forced value left the weights deck in NaN. benches/fixture.spice now holds these ``.ic``
lines over benches/setup.spice, and the startup bench, which starts from every node at zero,
includes setup.spice alone. In the mismatch run of design 52e8268, made before this change, 96
of the 100 weights samples converged only through ngspice's transient fallback and two ended in
NaN, so doc/mismatch.rst takes its weights from a later run.

Weights deck stopped at five mismatch seeds
-------------------------------------------

The first ``make columns`` (2026-12-21, commit df9f358) ran the weights deck at 100 seeds at
typical, and 5 of them stopped with "timestep too small" at the OLED diode, 5 ns after a bit
edge (at 42, 82, 102 and 122 us). The deck had neither the step limit nor the looser truncation
error of the wake deck. With ``trtol=1`` and a largest step of 0.1 us, as in the wake deck, the
first failed seed ran through, and so did all 100 in the next run.

Hold released below the settled line after a late enable
--------------------------------------------------------

When the enable rose after the supplies, the start-up device closed the hold switches only
while VBNA was below its trip point. At typical it let go at about 0.64 V, short of the settled
0.795 V, and the hold then froze VBNA and VBNT there. The release delay's unit had its gate on
the same frozen VBNA, so it ran about five times slow, and a power-down before the loop had
settled kept the low line into the next wake. With the control of commit f48c604 the startup
bench's late enable read 190.7 us and its early wake 192.3 us at typical, and after the second
enable the data current stayed below 1.23 uA for about 78 us (``signoff sim
signoff/emedac.toml startup --corner typical`` with the bench below, schematic).

A latch (started) is now set by the first pulse of su while on is high and keeps the hold
closed until the channel powers down. If the enable falls while started is set, the channel
stays on until a start-up timer has run, about 140 us after the enable at typical and 190 us
at slow. The timer is five 0.5u/20u NMOS in series on VBN, about a tenth of the live LSB
current, discharging 0.73 pF. It has to be that long because the start-up kick overshoots to about
twice full scale and the loop settles with a time constant of about 20 us. The release delay's
unit now has its gate on VBN, so it runs off the live MN0 line. Keeping the hold closed showed a
second path at slow_cold. While the supplies ramped with the enable low, the level shifter
could come up with on high, and su then charged VBNA to 0.78 V before the enable. That is above
the trip point, so the start-up never fired and the line was held off its settled value as
before. Two 37 fF MIM capacitors now set the level shifter low during the ramp, and a third
keeps started low.

The startup bench now has a late enable (50 us after the supplies) and an early power-down
(40 us after that enable, woken 400 us later), both judged against the full scale of a settled
run in the same deck. The runs with the control on its schematic and the core and pixel
extracted (``signoff sim signoff/emedac.toml startup``, the design of commit 832c814) give:

========== ============ ============= ===============
Corner     Supply ramp  Late enable   Early wake
========== ============ ============= ===============
typical    78.0 us      87.1 us       4.61 us
slow       115.0 us     114.5 us      6.41 us
fast       50.1 us      73.5 us       3.49 us
slow_cold  71.8 us      71.6 us       4.85 us
========== ============ ============= ===============

The first two columns are the startup row (at most 500 us) and the third the early_wake row
(at most 10 us). The early wake counts from the second enable, the others from the start of
the ramp and from the enable. The bench holds trtol=1 and reltol=1e-4, because without them
ngspice stopped with "timestep too small" at fast, late in the ramp and where the timer powers
the early case down. The settled reference's operating point did not converge with that
reltol, so its run sets reltol back to 1e-3.

The first timer was ten array units (1u/20u) in series, 200 um2 of gate on VBN. The wake bench
then read 5.47 us at typical and 8.15 us at slow, against 4.19 and 6.15 us in the last
sign-off run, because VBN has to recover with that load at every wake. Five 0.5u/20u devices
keep the timer's W/L at a quarter of the gate area. A single 0.5u/100u device did the same job,
but the supply bench's operating point no longer converged at typical. With the five devices
the wake bench reads 4.88 us at typical, 7.28 us at slow, 3.57 us at fast and 5.14 us at
slow_cold, with the first line within 0.321 LSB, and the supply bench reads 10.15 nA powered
down and 7.09 uA active at typical.

Power-down longer than the hold
-------------------------------

The first run of the sequencer bench (commit a30d615) failed 78,931 checks, all in its two cases
at the longest period of 65,535 clocks. With a group of zero or one clock the sequencer kept en
low for 65,285 clocks (2.61 ms), longer than the 2 ms that the channel holds its bias. The model
then woke from a cold start, and the data current at the group start was 0.58 uA against
6.3 uA. Almost every failed check was a clock where en was low and the reference already had it
high. The sequencer had left the 2 ms bound to whoever programs the period, but a 16-bit period
allows more than that. Every power-down now ends after at most MAX_OFF_CYCLES (49,500 cycles,
1.98 ms), and en rises early. The 500 cycles are kept in hand because the held line still
carries the array until the hold switches close, about 20 us after en rises. The bench then
reads failures = 0, with a longest power-down of 49,500 clocks.

Held code-1 current of the drawn pixel kicked by N2
---------------------------------------------------

The first drawn pixel (commit 216d300) passed DRC and LVS, but on the extracted pixel the pixel
bench read a sampling error of 13.6% at slow and 4.88% at typical, all at code 1, against 3.32%
at typical on the schematic. The held black current rose from 0.076 nA to 0.42 nA at typical.
Runs of the same deck with parts of the extraction removed showed that the capacitance on
P1's inner nodes did it, not the extra load on N1 or the floating substrate node. Each row's
link track for P1 ran on Metal2 beside the N2 track, 0.3 um away, and P1 climbed from row to
row on long tracks across the array. When SCAND_N rises, N2 goes up to VDD by more than a volt,
and through about 1 fF on each inner node the step pushed charge down the stack into the OLED
while its held current was read. P1 now snakes through the array, so that it climbs at the
ends of the rows, and the track order below each row is link, entry, N2 and VDD. The pixel
bench then read 2.62% at slow (``signoff sim signoff/emedac.toml pixel --corner slow``,
commit 1f9b333, extracted pixel).

The snaked pixel still held 0.256 nA at code 0 at typical, and the INL bench read 0.27 LSB. In
its extraction N2 still had 2.62 fF to S1 to S9 together, because every N2 stub on Metal1
crossed the link track of its row and the N2 riser on Metal3 crossed the links in the middle
rows. Each channel now has P1's links on Metal3 over a wide VDD track on Metal2, N2 on Metal2
between that track and a second VDD track, and the rows of N2 meet on Metal4 over the second
column, where no link or climb runs. A first attempt that only swapped the N2 and VDD tracks
cut the coupling to 0.88 fF but put N2 beside the gate strap of the next row. N1 to N2 rose to
7.7 fF and the sampling error to 5.25%, so N2 must keep a VDD track on both sides. The table
gives the extracted pixel at typical before and after commit c06513c
(``signoff sim signoff/emedac.toml pixel --corner typical`` and the same with ``inl``).

==============================  =========  =========
Figure                          Before     After
==============================  =========  =========
N2 to S1 ... S9 and ANODE       2.62 fF    0.94 fF
N1 to N2                        3.40 fF    2.85 fF
Held current at code 0 (held0)  0.256 nA   0.136 nA
Sampling error                  3.24%      3.11%
Code 1 after powerup            0.019 LSB  0.068 LSB
INL                             0.27 LSB   0.15 LSB
==============================  =========  =========

The held black current is still above the 0.1 nA we aim for. Most of what is left, about
0.07 fF on every node with a link, comes from the P2 drain next to the link's source and its
stub under the link, which the chessboard placement sets.

VDD via below the pixel's tap columns
-------------------------------------

Moving the VDD track to the bottom of each channel put the lowest one 0.3 um below the end of
the n-tap columns, and its Metal1 pad came 0.17 um from the tap's Metal1 (M1.b, two errors).
The tap columns now start 0.4 um below the lowest VDD track.

Six-high PMOS stack in the black flag
-------------------------------------

The first black flag was a six-input NOR, six PMOS in series from VDD. At code 63 every one of
them is off, and five of their inner nodes float. ngspice then found the operating point only
by source stepping, and the hold bench at typical and 70 C read the held code-63 light drifting
by 9.7 LSB over the frame (``signoff sim signoff/emedac.toml hold --corner typical``, first cut,
not committed). The drift was the simulator's: the same stack added to the committed channel
with its output unconnected gave the same failing operating point and the same drift. The flag
is now three NOR2 gates into a NAND3, no stack is more than two PMOS high, the operating point
converges without stepping at every corner, and the hold bench reads 0.288 LSB at code 63 at
typical.

Hold drift read before the light settled
----------------------------------------

With the light read through the bench OLED's DC diode alone, the hold bench's code-1 drift at
typical rose from 0.012 to 0.048 LSB. The old reading of the whole diode element hid it: at
code 1 the anode settles to the held current with a time constant of about 4 us after SCAND_N
rises, and the first reading at 40 us, 7 us after SCAND_N, caught the end of that. The bench now
reads at 60 us and at 16.76 ms, and the code-1 drift reads 0.014 LSB at typical.

Pixel bench operating point with a dark OLED
--------------------------------------------

The rewritten pixel bench starts from code 1 into a pixel with N1 at VDD, with the OLED dark.
With the OLED as a DC diode and a separate capacitor its anode has nothing but the diode's
reverse current and P1's leakage to fix it, and the operating point at typical did not
converge. The bench now gives the anode an initial condition of -1.4 V, near where it settles in
black, beside N1 at VDD. The operating point then converges at every corner.

Gap sink leaking while powered down
-----------------------------------

The first gap sink was one NMOS on VBN in series with its switches. Powered down, the channel
holds VBNA but lets VBN sag, and only to about 0.3 V, so at D = 0 with SCAND_N high the sink
still conducted and the supply bench read 0.18 nA more powered down at D = 0. A cascode KC on
VCAS now sits above KB. The latch clamps VCAS to VSS while powered down, as it does for the
array's cascodes, and the powered-down current reads 10.032 nA at D = 63 and 10.044 nA at
D = 0 at typical (``signoff run signoff/emedac.toml`` at commit ea7f42b), against 10.037 and
10.010 nA before the pull-up.

Gate loads of the gap sink slowed the wake
------------------------------------------

KB and KC were first 2u/2u. Their gates sit on VBN and VCAS, which have to recover at every
wake, and the wake bench at typical read 5.54 us and 4.83 us after the shortest power-down,
against 5.29 and 4.62 us with both at 0.5u/0.5u, which keeps the same W/L and a sixteenth of the
gate. The sink then carries 1.4 uA at typical and 70 C, 2.1 uA at slow and 4.2 uA at fast,
where 0.5 uA would bring 2.7 pF down by 0.7 V in the 3.7 us gap.

A black line kicks the array bias
---------------------------------

The wake row's worst case, woken at code 0 with the pixel selected, moved from 4.88 us to
5.29 us at typical and from 7.28 us to 8.29 us at slow, and the wake_first_line row from 0.321
to 0.447 LSB at slow (``signoff sim signoff/emedac.toml wake`` on commit ea7f42b and on commit 53b313e, before the
pull-up). An earlier cut of the precharge read 4.92 us at typical with its pull-up removed,
and the same with its gap sink removed as with it.

The wake is not what moved. The case takes its full-scale reference from the dump current of a
code-0 line that follows a code-63 line, 25 to 34 us after the code step. The pull-up now takes
DATA from its code-63 level to VDD within about 2 us of that step (1.92 V to 3.0 V at slow).
Through the gate-drain overlap of the six data cascodes the step lifts VCAS by 13 mV, and MC
passes that charge down to VBN and the held line, which rise by 2.3 mV and recover over some
25 us. The reference window catches the tail, 0.32 LSB above the settled current, while the
dump current after the wake settles within 0.05 LSB of the code-63 data current. The figure
is therefore mostly the reference's. The bench is unchanged, and the rows are met at every
corner and crossing (0.491 LSB at fs_hot_wide, the closest).

Part of the kick is real for a wake too. The first case powers down 35 us after the same step,
so the hold latch stores the array bias while the kick still decays, and the first line after
that wake starts from it: its error at slow rose from 0.266 to 0.381 LSB (wake bench at commit
b7206f0 against commit 53b313e, per case from the run folders with measure.timing).

In a display the same kick follows every black line. The gap sink gives most of it back when
it brings DATA down from VDD, but the charge it moves lands 3.7 us before the next line, which
then starts low. A one-off deck (the wake bench's fixture at slow, five lines with the normal
strobes at codes 63, 63, 0, 63 and 63, not committed) read the code-63 data current in the line
after the black line 0.255 LSB below the second line, and 0.052 LSB below in the line after
that. The same deck on commit 53b313e read 0.144 LSB, so a black line now costs the next line
0.11 LSB more. Every line's own swing of DATA, up to about 0.6 V between codes, makes the same
kind of error in proportion. A compensating charge or a second cascode in the data path would
cut it; neither was tried.

Wake bench stopped at slow_cold
-------------------------------

The first sign-off run with the pull-up (``signoff run signoff/emedac.toml``, commit ea7f42b)
met every row but the wake rows at slow_cold, where ngspice stopped with "timestep too small"
19 us after the first wake, naming VB1. The same deck with a 0.05 us step limit, with
reltol=1e-4, and with the gap sink at its first size each ran through, and the first two read
5.59 and 5.57 us, 0.359 and 0.376 LSB, and 4.81 and 4.80 us. The stop was numerical. The wake
bench now runs at reltol=1e-4, which cost no time in those runs, and reads 5.57 us, 0.376 LSB
and 4.80 us at slow_cold (``signoff sim signoff/emedac.toml wake --corner slow_cold``, commit
b7206f0). The tighter tolerance moved wake_first_line at typical from 0.336 to 0.372 LSB,
which is the size of the figure's numerical noise.

Drawn control: held lines coupled to the release delay
------------------------------------------------------

The first drawn control passed DRC and LVS, but its control bench read wake_us = 22.8 us at
typical on the extracted cell (``signoff sim signoff/emedac_control.toml control --corner
typical``), against 4.79 us on the schematic. Probing the run showed VBNT, the held trickle gate
on CT, jump by +6 mV when the channel powered down (0.8013 V held, 0.7938 V on the schematic)
and drift back by 2 mV while the release delay ramped. When the hold switches closed 21 us after
EN, VBNT, VBNA and VBN shared the difference, and the data current dipped by 0.8 LSB and
re-entered the 0.5 LSB band only 22.8 us after EN. The extracted cell had 1.4 fF from VBNT to
delay and 1.3 fF to timer, mostly through CT's TopMetal1 top plate 1.6 um from the plates of CD
and CTM, and 4 to 5 fF from VBNA to on_b and from VBN to timer along shared channels. A rail
step on 1.4 fF moves VBNT by about 8 mV on its 600 fF.

The control was drawn four times before the whole channel met its rows with it extracted.

1. The first cut (64 x 75 um) read the figures above.
2. CT stands alone beside the rows, more than 5 um from every other TopMetal1, and VBNT, VBNA,
   VBN and NOD1 run on their own tracks between VSS shield tracks, with VSS Metal3 columns
   beside their trunks (86 x 87 um). The control bench read 5.34, 7.23 and 5.21 us at typical,
   slow and slow_cold. With every leaf extracted (``signoff run signoff/emedac.toml --only
   spec``), early_wake read 18.3 to 29.9 us at the four corners and the wake bench ended "not
   settled" at slow. The release still kicked the bias: while the release delay's node fell,
   VBN dropped 4 mV and VCAS 2.5 mV before the hold switches closed, and VBNA took a share of it.
   The extracted netlist, rerun with chosen capacitors deleted, located it: without VCAS's ten
   capacitors to the release nets (rel_b 1.0 fF, delay 0.5 fF, delay_cas 0.4 fF, wake_b 0.38 fF
   and six smaller) the early case settled in 5.5 us, while deleting every capacitor of VBN
   changed nothing.
3. A wider rework kept trunks off the long VBN-gated devices and the switching plates and
   shielded VCAS too (86 x 94 um). It cut VCAS's coupling to the release nets to 0.6 fF, but
   the early case still read 22.9 us and the control bench 29.6 us at slow, and with every
   coupling of VBN and VCAS deleted its netlist read the same, so it had opened another path.
   It was dropped.
4. The second cut with VCAS as a shielded group of its own (86 x 93 um): VCAS's largest
   coupling to a release net is now 0.12 fF (rel_b). The control bench reads 5.61 us at typical
   and 7.58 us at slow, and early_wake 5.99 us at typical.

A first try of the shields in the second cut put NOD1's pin beside wake_b (3.2 fF): each fall
of wake_b pulled NOD1 down by 17 mV, and the bench ended "not settled" 1.2 LSB high. NOD1 got
its own shields. The coupling left on VBN (timer 0.68 fF, under CTM's plate) does not move the
benches.

Drawn steering: DATA beside VCAS
--------------------------------

With the whole channel extracted and the control's fourth cut, three rows still missed at slow:
wake (30.5 us in its case 2, woken at code 0), wake_first_line (0.573 LSB) and
pixel_code1_after_powerup (0.676 LSB after a wake with D = 0). The first cut of the steering ran
VCAS, DATA and DUMP side by side along the row, and the extracted cell had 14.8 fF from DATA to
VCAS. A black line lifts DATA by about a volt, so the kick that the pull-up already gave VCAS
through the cascodes' overlap (described above) grew several times. DUMP, which stays
at VDD, now runs between VCAS and DATA, and DATA to VCAS is 4.1 fF. The DATA and DUMP pins
traded places for it, and the macro with them.

Drawn leaves: generator offsets and small rules
-----------------------------------------------

With gate contacts on one side only (``topc 1 botc 0`` or the reverse) the kit's MOS generator
shifts the device 0.095 um off its origin, away from the contacts. In the control this sent
gate stubs to the wrong device (11 M1.b errors) and in the steering it misplaced the switch
pairs. Both scripts place such devices through a procedure that corrects the offset. The
steering's first cut also had its p-tap row 0.37 um from the driver NMOS gates (pSD.j1, 0.40 um)
and 0.063 um2 of Metal1 on the drains of its 0.3 um wide drivers (M1.d, 0.09 um2). In the
precharge, pin boxes of 0.6 um on 0.3 um tracks left four pins off their nets in LVS until the
boxes were painted in full, and the thick-oxide layer grown round its bottom tap row crossed the
outline until the row moved up.

Assembled macro: a supply stub across the control
-------------------------------------------------

The first assembled macro failed LVS with VDD, VSS, VDDL and EN on one net. The stubs from the
control's left-edge VDD and VSS pins to the supply spines were drawn from the strap channel on
the right, across the whole control on Metal3, where they touched its tracks. They now start at
the control's left edge. The macro also read the control's pins while the control was being
redrawn, so its script takes every pin and the outline from the cells with ``findlabel``.

Drawn channel: code 1 after a wake at code 0, at slow
-----------------------------------------------------

With every leaf drawn, pixel_code1_after_powerup reads 0.641 LSB at slow (limit 0.5 LSB) in its
case woken with D = 0 10 us before the first line, against 0.144 LSB with the three leaves as
schematics. The held code-1 light of that line is 0.33 nA against 0.81 nA after code 63 (pixel
bench at slow, ``signoff sim signoff/emedac.toml pixel --corner slow``), so the line ends well
short of code 1. The three whole-channel runs of the drawn leaves read 0.465 LSB (control with
its held lines shielded, first steering), 0.676 LSB (VCAS shielded as well) and 0.641 LSB (DUMP
between VCAS and DATA). The same runs read the wake at slow as not settled, 30.5 us and 9.3 us, against 8.3 us
on schematics.

A probe of that bench at slow on commit d25b0d9 (DATA, VBN, VBNA, VCAS and N1 written out, in a
copy of the bench) found the cause. The wake at 408.64 us brings VBN back only slowly (0.38 V
1.4 us after EN, 0.62 V when SCAND_N rises at 414.92 us, against 0.78 V settled), and the gap
sink, biased off VBN, pulls 0.2 to 0.55 uA in the gap instead of about 2 uA. DATA enters line
12 at 2.58 V against 2.30 V after a black line in an awake channel, and 100 nA cannot bring
DATA and N1 down within the line. With the VCAS follower (Wake after a black last line, below)
VBN is back at 0.781 V when the gap starts, DATA enters the line at 1.97 V, and the row reads
0.098 LSB at slow in the same probe on commit 2e017a5, and 0.074 to 0.098 LSB over the corners in the sign-off
run of commit b8cdebb.

Gap-sink fault missed once the precharge was drawn
--------------------------------------------------

The first CI run with every leaf drawn (commit b920a4e) failed its faults check: the planted
gap-sink fault (KB's gate on VSS) patched only the precharge's schematic, and the rows now
simulate the extracted precharge, which still had its sink, so pixel_code1_after_black passed.
The patch now moves KB's gate in the layout script too, and the patched copy reads 1.009 LSB
at slow_cold. Q1's well fault already patched both views, and the steering's bit swap patches
the channel's SPICE level, which every run reads.

Reference start-up held back by a feed-forward capacitor
--------------------------------------------------------

The first servo of the shared reference had 5 pF from the replica's sense pin VB1S to its
NOD1R, so that NOD1R followed VB1 above its own slow pole, and it gave 81 degrees of phase
margin. From a supply ramp, though, that capacitor carried NOD1R up with VB1 to about 0.6 V
above VB1, where only the replica's 40 nA trickle could pull it down. The servo meanwhile drove
VB1 down to 1.76 V, and the replica's current was still not settled 100 us after the ramp
(typical, cores of eight channels on VB1). The capacitor is gone, and a 300 kohm resistor in
series with the 5 pF on ERR puts a zero on the NOD1R pole instead. The phase margin is 81 to 86
degrees over the corners, and the start-up about 53 us at typical.

Operating point of the group
----------------------------

With the bandgap in place, the operating point of the reference and eight channels failed at
slow_cold with two or more channel cores on VB1, although it converged with one. It converges
when every node of the bandgap has a hint within a few tens of mV, which the benches now give.
Under mismatch seed 26 at typical it still failed, and with an ideal 407 nA source in place of
the bandgap as well, so the servo and the channel loops share the blame. The full-scale bench
of the reference, which runs the 30 mismatch seeds, therefore starts every run from zero supply
and reads full scale after the channel's own start-up. Switching each white-level bit's units
to VSS while the bit is 0, so that no unit is left floating at VDD, did not mend it, but it
stays, because the units no longer leave saturation when W changes.

Full scale 1.8% low through the reference
-----------------------------------------

With 400 nA from the bandgap the data-line full scale read 6.19 uA at typical. The replica
sets the LSB current of the channel's Q2 branch, and the array gives 0.983 of 63 times that
current, a gain that the external Vset of 0.292 V had absorbed. The bandgap's resistors were
shortened by 1.8% for 407 nA, and full scale reads 6.30 uA.

White-level load bench too slow with eight channels
---------------------------------------------------

The first white-level load bench ran all eight channels on transistors for 300 us. It took
about 5 minutes at typical and more than 12 minutes at slow_cold. The woken channel and one
awake neighbour are now whole channels, and the other six are reduced to what of a channel
loads VB1, with their trickles on the neighbour's VBN. It takes about 4 minutes over the four
corners on four cores.

Wake after a black last line
----------------------------

A group that ends on code 0 ends with a black line, and the sequencer drops EN at the end of
that line, 3.7 us after SCAND_N rises. No case of the wake bench did that: its one power-down
after a black line kept the strobes low throughout, so the pull-up stayed on and the gap sink
never acted, and its case woken at code 0 read its reference in a black line's tail. Case 4
now runs lines at codes 63, 1 and 0 with the strobes as in every line, powers down at the end
of the black line for 2 ms and wakes at code 0, and every code-0 case reads its reference 140
us after that wake. With every leaf extracted it read 30.35, 42.98, 22.53 and 28.80 us at
typical, slow, fast and slow_cold, and its first line 0.937 to 1.059 LSB (``signoff sim
signoff/emedac.toml wake`` at each corner, with the bench of commit d25b0d9). Case 2
moved from 6.18 to 5.55 us at typical with the clean reference.

A short deck on the schematic leaves at typical (the same three lines, 200 us powered down, not
committed) shows the cause. The pull-up takes DATA to VDD, the data cascodes' overlap lifts
VCAS, and MC passes that charge into VBN, which stands 1.47 mV high 5 us into the line. When
SCAND_N rises the gap sink pulls DATA back down, and VBN is 2.3 mV low when EN falls. The hold
freezes VBNA there, the array runs on it until the hold switches close about 20 us after EN,
1.13 LSB low, and the loop then takes some 20 us more. The same deck with a code-1 last line
wakes in 5.6 us.

The cascodes now take VCAS from a source follower, so that the charge a DATA step couples into
them returns to a rail. MF (4u/1u) hangs from VDD with its gate on VCASD, the top of a long
diode (MCA and MCB, 0.3u/20u each in series) that carries Q2's LSB current into MN0, and MB
(0.5u/20u on VBN, about 50 nA) biases it. An up step of VCAS is taken by MB to VSS and a down
step by MF from VDD, and only the follower's bootstrapped gate charge passes into VBN and back.
While the channel is off CL clamps VCASD and a new CV clamps VCAS, so that MF cannot draw from
VDD into the clamp. Two sizings failed first, in operating points of the schematic channel:

- A second 1u/2u diode in series with MC put VCASD at 2.73 to 2.79 V at slow_cold, which took Q2
  out of saturation (full scale 6.32 uA against 6.90 uA).
- One long diode of 0.3u/20u with MF at 4u/1u left VCAS at 1.17 to 1.29 V and the array's tails
  at 0.43 to 0.47 V, and full scale fell by 0.4% at typical. At 0.3u/40u the tails sit at 0.54
  to 0.60 V, 0.2 V under VBN, full scale is 0.3% below the old 6.312 uA, and Q2 keeps 0.6 V at
  slow_cold, where VCASD is 2.38 V.

In the short deck the black line now moves VBN by 0.002 mV (1.47 mV before), and the wake
after it takes 0.47 us. With every leaf drawn (``signoff run signoff/emedac.toml`` on commit
b8cdebb) case 4 reads 1.46, 2.40, 0.80 and 1.68 us at typical, slow, fast and slow_cold, and
the wake row, worst of the four cases, 1.46, 2.41, 0.95 and 1.68 us. The follower also charges
VCAS within about a microsecond of EN, where Q2's 100 nA had to do it before, so the other
cases fell from 5.4 to 9.3 us to 0.5 to 2.4 us. At the twelve crossings of 3.0 and 3.6 V with 0
and 70 C at tt, ss and ff the wake bench reads at most 2.40 us (README). The first line after a
wake reads 0.08 to 0.20 LSB, against 0.24 to 0.42 LSB, and early_wake 1.18 to 1.63 us, against
4.6 to 8.0 us. The active current rose by 35 nA to 7.054 uA at typical, the powered-down
current reads 10.08 nA (10.07 nA), and the control grew from 86 by 93 um to 86 by 96 um for the
shielded tracks of VCASD.

Control bench without a black case
----------------------------------

The first cut of the measurement for case 4 required every wake deck to name its black case.
The control bench has none, so its row control_wake lost its figure and emedac_control.toml
failed, which the redraw of the control showed. The line is now printed only for a deck that
names the case, and a test holds the deck without it to its old figures.

