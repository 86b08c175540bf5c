# Emedac

Emedac is one column channel of an OLED-on-silicon microdisplay, as a hard macro in IHP SG13G2.
A 6-bit, threshold-compensated current DAC sinks 100 nA per LSB (6.3 uA at code 63) from the
column data line, and that current programs a de-amplifying current-mirror pixel, which keeps
one hundredth of it in its OLED once the scan strobes have closed (63 nA full white). The
channel powers down between its column groups, keeps its array bias in a hold latch meanwhile,
and is woken by a SystemVerilog enable sequencer. Every device is an sg13_hv transistor or a
cap_cmim, and the channel runs from 3.0 to 3.6 V at 0 to 70 C.

```
 VDDL  EN               VDD                  VB1 = VDD - Vset (10 kohm)
  |    |                 |                    |
 +-----v-----------------v--+            +-----v----------------------------+  DUMP (VDD)
 | emedac_control           |  Q2 drain  | emedac_dac                       |------------
 |  level-shifting latch    |<-----------|  Q1 (at VB1) and Q2 (at VDD)     |
 |  power gate, VCAS clamps |----------->|  MN0 with the VCAS follower on it|
 |  hold switches and their |  NOD1 VBN  |  trickle sink on its own gate    |
 |  release delay           |<---------->|  63 units, steered per bit       |
 |  start-up                | VBNA VCAS  |  between DATA and DUMP, cascoded |
 +--------------------------+            +---------^------------------------+---+
                                                   | D0 to D5 (VDD levels)      |
            emedac_precharge (DATA to VDD - Vtn while SCAND_N is high, ---------+ DATA
                              to VDD at code 0 while SCAND_N is low)
                                                                                | 2.7 pF line
            emedac_pixel  P2 : P1 = 10 units : 10 in series, P3, P4, Cstg ------+
                                 |
                               ANODE --> OLED --> cathode
```

The threshold compensation works like this. Q1 and Q2 are equal long PMOS side by side. Q1
runs from VB1 at a trickle of one tenth of the LSB, and Q2 from VDD shares its gate, so the
LSB current follows the difference of their gate-source voltages (Vset = VDD - VB1 = 0.292 V)
and their common threshold cancels. Full scale moves by about 5% between the slow and fast
process corners.

The cascodes of the array take their gate bias VCAS from a source follower. Q2's LSB current
flows through a long diode (MCA and MCB, 0.3u/20u each in series) into MN0, so the diode's top
VCASD sits about 1.37 V above VBN, and the follower MF, biased at about 50 nA by MB on VBN, puts
VCAS about 0.83 V below that. A black line moves DATA by about a volt, and the charge that this
couples through the cascodes' overlap goes to VDD or VSS through MF and MB instead of into the
array bias, which the hold latch would otherwise freeze at the next power-down. While the
channel is off, the control clamps VCASD and VCAS to VSS.

The matched core (emedac_dac) is drawn in Magic by layout/emedac_dac.tcl: the 63 array units,
MN0's four units, the ten trickle units and the reference pair, in a grid of 1u/20u NMOS units
(270 by 48 um) ringed by dummies. Q1 and Q2 sit in the middle row, each in its own n-well, and
every bit but the single bit-0 unit is point-symmetric about the centre. The switches,
cascodes, drivers and the VCAS follower (emedac_steer) are drawn by layout/emedac_steer.tcl in
a strip of 270 by 19 um right above the core: six bit slices in bit order on the core's 27 um
column pitch, each tail rising from its bus straight into its slice, and the follower at the
left end beside MN0. The control (emedac_control, layout/emedac_control.tcl, 86 by 96 um) holds
the latch, the power gate, the clamps, the release delay, the hold switches with their dummy
side by side and the start-up, with its MIM capacitors over the devices. Its held lines VBNT,
VBNA and VBN, the diode node VCASD and the cascode bias VCAS run between VSS shields, and CT
stands apart from the plates of the switching capacitors (doc/failures.rst). The precharge (emedac_precharge, layout/emedac_precharge.tcl)
is 13.8 by 15.8 um with its flag filter's MIM over the devices.

![Layout of the matched core](doc/emedac_dac_layout.png)

layout/emedac_channel.tcl assembles the macro emedac_channel from the four drawn cells: the
control left of the core behind a channel of vertical straps, the steering over the core and the
precharge on the steering's DATA pin. It draws the straps and the pins and writes the macro's
LEF abstract (build/layout/emedac_channel.lef) for placement in OpenROAD.

![Layout of the assembled channel](doc/emedac_channel_layout.png)

![Layout of the steering](doc/emedac_steer_layout.png)

<img src="doc/emedac_control_layout.png" alt="Layout of the control" width="300"> <img src="doc/emedac_precharge_layout.png" alt="Layout of the precharge" width="150">

The pixel (emedac_pixel) is drawn by layout/emedac_pixel.tcl in a cell of 45 by 45 um. It is
built from one 0.82u/3.27u PMOS unit: P2 is ten units in parallel and P1 ten in series, so the
100:1 ratio is a count of units, and both interleave like a chessboard in one n-well with eight
dummies. Cstg (2.4 pF) is MIM over the whole cell. The channel configuration runs every row with
every leaf and the pixel extracted.

<img src="doc/emedac_pixel_layout.png" alt="Layout of the pixel" width="300">

## Results

The datasheet, doc/datasheet.rst, describes the channel as an integrator uses it, with its
curves. Figures here are from `signoff run signoff/emedac.toml` on the sources of commit
b8cdebb (2026-12-23, on this machine, not in CI), with every leaf (emedac_dac, emedac_steer,
emedac_control, emedac_precharge) and the pixel extracted from their layouts (capacitance
only). signoff labels these rows "configured", because the schematic of no leaf is simulated.
The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 70 C), fast (ff, 3.6 V, 0 C) and
slow_cold (ss, 3.0 V, 0 C). Every row is met.

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| held_full_scale_typical (OLED light at code 63, woken by the sequencer) | 56.7 to 69.3 nA | 61.93 nA | typical only |
| deamplification (data-line over held current, code 63) | 90 to 110 | 101.6 | 102.2 at fast |
| inl (endpoint, held light, 64 codes) | at most 0.75 LSB | 0.136 LSB | 0.144 LSB at fast |
| full_scale_typical | 5.985 to 6.615 uA | 6.292 uA | typical only |
| full_scale_slow (27 C, 3.3 V) | 5.04 to 7.56 uA |  | 5.963 uA |
| full_scale_fast (27 C, 3.3 V) | 5.04 to 7.56 uA |  | 6.621 uA |
| full_scale_sigma (30 fixed seeds) | at most 2% | 1.07% | typical only |
| settle (63 to 1 into the loaded line) | at most 30 us | 1.914 us | 2.864 us at slow |
| wake (after 2 ms, after a black last line and after 10 us off) | at most 10 us | 1.463 us | 2.414 us at slow |
| powered_down_current (D = 63 and D = 0, VB1 included) | at most 20 nA | 10.08 nA | typical only |
| active_current (code 63, VB1 included) | at most 15 uA | 7.054 uA | typical only |
| startup (supply ramp, and enable 50 us after the supplies) | at most 500 us | 83.27 us | 118.3 us at slow |
| ground_bounce (stretch, local ground up 60 mV) | at most 0.5 LSB | 0.005 LSB | 0.012 LSB at fast |
| hold_drift (stretch, code 1, 16.7 ms at 70 C) | at most 1 LSB | 0.016 LSB | 0.036 LSB at fast |
| model_agreement (model against transistors, 64 codes) | at most 0.2 LSB | 0.111 LSB | typical only |
| sequencer_bench (failed checks) | 0 | 0 | no corners |
| sequencer_reset (unknown outputs after reset) | 0 | 0 | no corners |
| sequencer_setup_slack (5% derate) | at least 0 ns |  | 21.12 ns |
| sequencer_hold_slack (5% derate) | at least 0 ns |  | 0.180 ns |
| sequencer_route (detailed-route violations) | 0 | 0 | no corners |
| pixel_sampling (project row, codes 1, 16, 63) | at most 5% | 3.38% | 4.09% at slow_cold |
| pixel_code1_after_black (project row) | at most 0.5 LSB | 0.004 LSB | 0.053 LSB at slow |
| pixel_code1_after_powerup (project row, after power-up and after a wake at code 0) | at most 0.5 LSB | 0.077 LSB | 0.098 LSB at slow |
| pixel_skewed_step (project row, code 1 to 2 with the bits 2 ns apart) | at most 0.5 LSB | 0.0002 LSB | 0.0009 LSB at slow_cold |
| pixel_headroom (project row, DATA at code 63) | at least 1.7 V | 2.212 V | 1.803 V at slow_cold |
| black_level (project row, steady black, last ms of 16.7 ms at 70 C) | at most 6.3 pA | 0.409 pA | 2.401 pA at fast |
| hold_drift_full_white (project row, code 63, 16.7 ms at 70 C) | at most 1 LSB | 0.290 LSB | 0.624 LSB at fast |
| wake_first_line (project row, first line after a wake) | at most 0.5 LSB | 0.141 LSB | 0.203 LSB at fast |
| wake_short_off (project row, wake after 250 clocks off) | at most 10 us | 0.736 us | 1.173 us at slow |
| early_wake (project row, wake after a power-down 40 us after the first enable) | at most 10 us | 1.595 us | 1.626 us at slow |

The wake bench's case 4 powers the channel down at the end of a black line, as the sequencer
does whenever a group ends on code 0, and wakes it at code 0 after 2 ms. Its other cases power
down after a code-0 line and after a code-63 line for 2 ms, and for 250 clocks. The table gives
the wake at the corners and at the twelve crossings of 3.0 and 3.6 V with 0 and 70 C at tt, ss
and ff, from the sign-off run above for the four corners and from `signoff sim
signoff/emedac.toml wake --corner CORNER --at vdd=V --at temp=T` on commit 2e017a5 for the
rest (VDDL as at the corner named, 1.2 V at tt), every leaf extracted.

| Process, VDD, temperature | Wake after a black last line | Worst other case | First line after a wake |
|---|---|---|---|
| typical (tt, 3.3 V, 27 C) | 1.46 us | 1.46 us | 0.141 LSB |
| tt, 3.0 V, 0 C | 1.49 us | 1.50 us | 0.101 LSB |
| tt, 3.0 V, 70 C | 2.14 us | 2.16 us | 0.124 LSB |
| tt, 3.6 V, 0 C | 0.91 us | 1.12 us | 0.164 LSB |
| tt, 3.6 V, 70 C | 1.36 us | 1.73 us | 0.192 LSB |
| slow_cold (ss, 3.0 V, 0 C) | 1.68 us | 1.68 us | 0.085 LSB |
| slow (ss, 3.0 V, 70 C) | 2.40 us | 2.41 us | 0.092 LSB |
| ss, 3.6 V, 0 C | 1.02 us | 1.33 us | 0.143 LSB |
| ss, 3.6 V, 70 C | 1.52 us | 1.86 us | 0.161 LSB |
| ff, 3.0 V, 0 C | 1.32 us | 1.34 us | 0.136 LSB |
| ff, 3.0 V, 70 C | 1.91 us | 2.15 us | 0.168 LSB |
| fast (ff, 3.6 V, 0 C) | 0.80 us | 0.95 us | 0.203 LSB |
| ff, 3.6 V, 70 C | 1.25 us | 1.75 us | 0.233 LSB |

The VCAS follower made the wake this short. Before it, the black line's pull-up and gap sink
moved VBN through the data cascodes' overlap, the hold latch froze that bias at the power-down,
and case 4 read 22.5 to 43.0 us at the corners (doc/failures.rst). It also lowered the array's
tails from about VBN to about 0.2 V under it, and full scale is 0.3% lower than with the old
VCAS diode (6.312 uA at typical). INL at typical reads 0.136 LSB, against 0.101 LSB with the old
diode. The weights deck reads every bit within 1.1% of its binary weight, so the bow is in the
held current of the pixel, and it has not been probed further.

Black is dark. The black pull-up writes the selected pixel's N1 to VDD at code 0, so the
steady black light is P1's leakage alone, and the contrast against 63 nA is 26,000:1 at fast
(the worst, 2.4 pA at 70 C) and 154,000:1 at typical, against 456:1 at typical before the
pull-up, when the held current at code 0 was 0.136 nA.

| Corner | Steady black at 70 C | Held full white | Contrast | First black frame after white, average |
|---|---|---|---|---|
| typical | 0.409 pA | 61.93 nA | 151,000:1 | 4.74 pA |
| slow | 0.085 pA | 46.83 nA | 552,000:1 | 4.70 pA |
| fast | 2.401 pA | 74.79 nA | 31,100:1 | 6.26 pA |
| slow_cold | 0.085 pA | 67.82 nA | 799,000:1 | 4.70 pA |

The black light and the first frame are the black bench's, and the held full white the pixel
bench's at the corner's own temperature, both from the sign-off run above. The black bench runs
every corner at 70 C, so slow and slow_cold read the same black. The first black frame after a
white line is lit by the OLED's own 20 fF discharging through it, not by the pixel.

The drawn pixel is signed off on its own by `signoff run signoff/emedac_pixel.toml`: no DRC
error, an LVS match of 31 devices, and row pixel_deamplification (90 to 110) on the extracted
pixel at every corner. The drawn core is signed off by `signoff run signoff/emedac_dac.toml`:
no DRC error in the kit's KLayout deck, an LVS match of 128 devices, and row dac_full_scale on
the extracted core, loaded by the steering's schematic (27 C and 3.3 V, 5.04 to 7.56 uA).

The drawn steering, control and precharge and the assembled macro are signed off on their own
by `signoff run` of signoff/emedac_steer.toml, emedac_control.toml, emedac_precharge.toml and
emedac_channel.toml. Each ended SIGNOFF PASS on the sources of commit b8cdebb, as did
emedac_dac.toml and emedac_pixel.toml: no DRC error, an LVS match of each cell against its
netlist and of the macro against spice/emedac_channel.spice with its four leaves, a LEF
abstract that agrees with the macro, and their rows at every corner with the block extracted
and the rest as schematics.

| Row | Limit | Typical | Slow | Fast | Slow_cold |
|---|---|---|---|---|---|
| steer_settle (steering drawn) | at most 30 us | 1.910 us | 2.862 us | 1.392 us | 1.029 us |
| control_wake (control drawn) | at most 10 us | 1.391 us | 2.034 us | 1.053 us | 1.499 us |
| precharge_settle (precharge drawn) | at most 30 us | 1.904 us | 2.852 us | 1.398 us | 1.026 us |
| dac_full_scale (core drawn, 27 C, 3.3 V) | 5.04 to 7.56 uA | 6.294 uA | 5.963 uA | 6.621 uA | 5.963 uA |
| pixel_deamplification (pixel drawn) | 90 to 110 | 101.6 | 101.1 | 102.2 | 101.4 |
| macro_full_scale (whole macro drawn, 27 C, 3.3 V) | 5.04 to 7.56 uA | 6.292 uA | 5.962 uA | 6.621 uA | 5.962 uA |

signoff/pending lists no row of the channel. It lists the two configurations of the drawn
bandgap and reference cell, whose locked limits are copied but which are not drawn yet.

### Shared reference

A group of eight channels shares one reference (emedac_bandgap and emedac_reference in xschem,
the group in spice/emedac_group.spice), which drives their VB1 line from the group's VDD. A
bandgap current of 407 nA, scaled by the white level W to (10 + W)/20 of it, is forced into a
replica of the channel's Q1, Q2, trickle and MN0 at four times their size, and a servo sets VB1
so that the replica carries it. Full scale then follows the bandgap instead of the mobility.
doc/datasheet.rst gives the design, its ports, the white-level table and the rail rule.
`signoff run signoff/emedac_reference.toml` judges it with eight channels on VB1, every cell
on its schematic, the measured channels whole and the others reduced to what of them loads
VB1 (SIGNOFF PASS on the sources of commit b8cdebb, with the VCAS follower in the channels):

| Row | Limit | Typical | Slow | Fast | Slow_cold |
|---|---|---|---|---|---|
| reference_full_scale (W = 10) | 5.04 to 7.56 uA, 5.985 to 6.615 at typical | 6.284 uA | 5.701 uA | 6.986 uA | 5.672 uA |
| reference_full_scale_sigma (30 seeds) | at most 2% | 1.77% | | | |
| reference_startup | at most 100 us | 52.7 us | 64.0 us | 43.8 us | 57.6 us |
| reference_phase_margin | at least 60 deg | 82.7 | 83.3 | 81.2 | 85.9 |
| reference_temperature (0 and 70 C against 27 C) | at most 2% | 0.27% | | | |
| white_level_monotonic (smallest step) | above 0 | 0.312 uA | 0.283 uA | 0.347 uA | 0.281 uA |
| white_level_error | at most 1% | 0.18% | | | |
| reference_supply_step | at most 0.5 LSB | 0.038 | 0.040 | 0.043 | 0.042 |
| white_load_wake | at most 10 us | 0.34 us | 0.40 us | 0.30 us | 0.39 us |
| white_load_first_line | at most 0.5 LSB | 0.20 | 0.13 | 0.29 | 0.12 |
| neighbour_wake (100 ns running mean) | at most 0.5 LSB | 0.027 | 0.028 | 0.026 | 0.027 |

The operating point of the servo and eight whole channels did not converge under some mismatch
seeds, so the full-scale bench starts every run from zero supply (doc/failures.rst). The
reference draws 4.8 to 6.2 uA over the corners, bandgap included, whether or not its channels
are powered down.

### Model

rtl/emedac_channel_model.sv is a real-number model of the channel and its pixel: the LSB, scaled
by (10 + W)/20 for the white level W, times the weighted sum of the bits, one settling time
constant, a wake-up time after EN, and the held current as the data current over the pixel's
ratio. The bench `model` (measure/model.py) runs the weights, settle, wake and inl decks on transistors at its corner, sets the model's
parameters from them, runs the model over the same 64 codes in Icarus and prints the largest
difference of the held currents. In the sign-off run above, at typical, the model reads LSB
99.87 nA, weights 0.9895 to 32.004, a time constant of 0.397 us, a wake-up time of 1.46 us and
a pixel ratio of 101.61, and agrees within 0.111 LSB, worst at code 0, where the transistors' read
window still holds 0.109 nA of the OLED's own discharge after a code-63 line.

### Sequencer

rtl/emedac_sequencer.sv raises EN 250 clocks before each column group and drops it after the
group, keeps it high across gaps that leave less than 250 clocks off, ends every power-down
after 49,500 clocks (inside the channel's 2 ms hold), and keeps EN high after reset until the
first SYNC. It also holds the group's white level W: w_write stores w_next in a pending
register, SYNC loads it into w, and a SYNC that changes w keeps EN high for W_SETTLE_CYCLES
(5,000 clocks, 200 us), about twice the longest settling of a channel after a load from W = 0
to 15 (row white_load_wake's bench, below). Reset sets both registers to 10. A load that comes
less than 250 clocks after EN fell waits for the 250 clocks first, as any wake does.
benches/sequencer_tb.sv drives it together with the channel model and compares EN and w at
every clock with a schedule that it computes on its own, over 27 cases and 517,114 clocks,
among them a load with the group powered down, a load of an unchanged W and a reset between a
write and its SYNC, and checks the model's data current at 70 group starts.
benches/sequencer_reset.sv drives every input unknown until reset and counts unknown outputs
(en and w) over 6,000 clocks after it. Both run in the bench `sequencer`.

flow/run.sh takes the sequencer through the stock ORFS flow for ihp-sg13g2: Yosys with its slang
frontend, floorplan, placement, clock tree and detailed routing. flow/config.mk holds the
settings and flow/constraint.sdc the 40 ns clock, with input and output delays of at most 20%
and at least 5% of the period. The flow repairs at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell corners. The script then extracts the routed parasitics with
OpenRCX and times the design with the same two Liberty views, one corner per OpenROAD session,
with a 5% derate (early 0.95, late 1.05). It is the command of the bench `flow`, and took
127 s in the sign-off run at commit c70e6c5.

| Figure | Limit | Routed |
|---|---|---|
| setup slack, worst of slow and fast | at least 0 ns | 21.12 ns |
| hold slack, worst of slow and fast | at least 0 ns | 0.180 ns |
| detailed-route violations | 0 | 0 |
| cells, fillers left out | | 1223 |
| cell area | | 12614 um2 |

The table is from the flow bench on the sequencer with its white-level registers (commit
adc9094); before them it routed 1,142 cells (10,825 um2) with 22.24 ns of setup slack.

The die is 197 um square. Synthesis maps for area (ABC_AREA), because the longest path at the
slow corner, input delay included, fills less than half of the period. Against the default
mapping for speed, this took Yosys from 1900 cells to 1044 and shortened detailed routing
from about three minutes to under one, in runs of flow/run.sh on 2026-12-21 while the flow was
set up, before the sequencer got its limit on the power-down.

### Planted faults

| Fault | Configuration | Caught by |
|---|---|---|
| Q1's n-well on VDD instead of VB1, in the schematic and the layout script | emedac.toml | full_scale_typical (15.04 uA) |
| D3 and D4 swapped into the steering cell, so the model's weights of bits 3 and 4 trade places | emedac.toml | inl (8.05 to 8.11 LSB) |
| The sequencer's wake window one clock short (`<=` for `<`) | emedac.toml | sequencer_bench (121 failed checks) |
| The gap sink's bias KB with its gate on VSS, in the schematic and the precharge's layout script, so DATA stays at VDD after a black line | emedac.toml | pixel_code1_after_black (1.009 LSB at slow_cold in `signoff sim signoff/emedac.toml pixel --corner slow_cold` on a patched copy at commit b920a4e) |
| The wells of the replica's Q1 on VDD instead of VB1S in the reference's schematic | emedac_reference.toml | reference_full_scale_typical |
| One bit-5 unit of the layout mapped to bit 4 | emedac_dac.toml | LVS (17 and 31 units against 16 and 32) |
| The release delay's cascode DC with its gate strapped to the VBN track in the control's layout script | emedac_control.toml | LVS (VCAS lacks one gate, VBN has one more) |

### Sweeps outside CI

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature,
process and passive ranges that the locked corners leave out (doc/crossings.rst), the black
bench among them, and the reference's full-scale bench at every one of those crossings
(sweeps/reference_crossings.toml). It has not been run since the reference was added, nor
since the VCAS follower; of the crossings, only the wake bench at the twelve above has been
run on the present design. At commit ea7f42b, the first with the black pull-up, it took about
33 minutes on three cores, and every row was met at every crossing; the closest was
wake_first_line, 0.491 LSB at fs_hot_wide.

`make mismatch` runs full_scale at 200 seeds, and the inl bench and the weights deck at the same
100 seeds at typical (doc/mismatch.rst). It counts the seeds whose INL is above 0.75 LSB, and
gives the sigmas of the held full scale and of the pixel ratio with their 95% intervals. It has
not been run since the VCAS follower. At commit ea7f42b, with the pull-up, no seed is above 0.75 LSB (worst 0.392 LSB), the held full
scale spreads by 1.51% and the pixel ratio by 0.589%. It took 88 minutes with three runs at a
time.

`make columns` takes the spread of one array unit, of the reference and of the pixel ratio
from the weights samples of the last `make mismatch`, and runs the model for 10,000 columns.
It writes the histograms doc/column_inl.png and doc/column_full_scale.png, and the datasheet
gives its figures. It takes under a minute.

`make plots` sweeps full scale from 0 to 70 C and against Vset at typical and 3.3 V, and draws
the datasheet curves (doc/datasheet_*.png) from the temperature sweep and the last `make
signoff` run. It takes about a minute on two cores once the sign-off run exists.

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` netlists the five leaf cells from xschem into build/xschem, draws every leaf, the pixel
and the assembled macro with its LEF into build/layout, builds the sequencer for d_cosim into build/cosim, and runs the
whole-channel bench at typical.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | the leaf cells, netlisted by `make` |
| Magic, Netgen and KLayout | the drawn cells and the macro, their extraction, LVS and DRC (through `signoff`), the macro's LEF |
| Icarus Verilog 13 | the sequencer inside the whole-channel bench (d_cosim), the channel model, the sequencer's testbench and reset test |
| ORFS under `$FLOW_HOME`, with Yosys 0.69 and OpenROAD 26Q2 | the sequencer from RTL to routed layout, its parasitics and its timing |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, models and xschem symbols |
| Python 3.11 with numpy, scipy, pytest and matplotlib | measurements and their tests (requirements.txt) |

## Test

```
make test
```

This runs the measurement tests with pytest and then `signoff run` on every configuration in
signoff/. The whole of CI took 3,378 s on 8 cores on a clean clone of commit 2a144cc, against
1,390 s before the VCAS follower and the wake bench's fourth case. In that run the rows of
emedac.toml took 1,423 s, with the wake bench at slow_cold (1,007 s) and the model (604 s,
started last) the longest, and the reference's rows 1,136 s, with reference_dc at slow_cold
(830 s) the longest, whose 21 operating points of eight channel cores converge about twice as
slowly with the follower. Both configurations have listed their longest benches first since.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each leaf cell: emedac_dac, emedac_steer, emedac_control, emedac_precharge, emedac_pixel, emedac_bandgap, emedac_reference |
| layout/ | the Magic scripts that draw every leaf and the pixel, and the one that assembles the channel macro |
| spice/ | the channel above the leaf cells, the group of eight channels with their reference, and the sequencer's d_cosim subcircuit |
| rtl/ | the enable sequencer, its d_cosim wrapper and the real-number channel model |
| flow/ | the sequencer's ORFS configuration, constraints, flow script and timing scripts |
| benches/ | ngspice decks, one for each figure family, and the shared fixture; the SystemVerilog benches of the model and the sequencer |
| measure/ | Python measurements run after the decks (INL, settling, wake and start-up times, the reference's white levels, start-up and white-level load), the model bench and its many-column run, and the flow's slack and violations |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases, and the planted faults in tests/faults |
| sweeps/ | the configurations of the crossing and mismatch runs outside CI |
| signoff/ | the sign-off configurations of the channel, of each drawn leaf, of the pixel, of the assembled macro and of the shared reference, the locked limits of every planned configuration and the pending list |
| doc/ | datasheet and its curves with their script, design review, design failures, crossings, mismatch and the layout picture |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | input side of the hold latch |
| VSS | supply | 0 V | local ground of reference and array |
| VB1 | in | VDD - 0.292 V | full-scale bias, from a 10 kohm source |
| EN | in | VDDL | 1 = powered up |
| D0 to D5 | in | VDD | grey level in binary, D5 is the MSB; code 0 turns on the black pull-up |
| DATA | inout | 1.7 V to VDD | data line; the DAC sinks into the channel; VDD during a black line |
| DUMP | inout | VDD | return of the steered-off current, tied to VDD at the macro edge |
| SCAND_N | in | VDD | delayed scan strobe, active low, gates the precharge, the black pull-up and the gap sink |

The pixel is a cell of its own (VDD, DATA, SCAN_N, SCAND_N, ANODE), because the data line
lies between it and the channel.
