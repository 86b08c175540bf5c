# Emedac

Emedac is one column channel of an OLED-on-silicon microdisplay, as a hard macro in IHP SG13G2.
A 6-bit, threshold-compensated current DAC sinks 100 nA per LSB (6.3 uA at code 63) from the
column data line, and that current programs a de-amplifying current-mirror pixel, which keeps
one hundredth of it in its OLED once the scan strobes have closed (63 nA full white). The
channel powers down between its column groups, keeps its array bias in a hold latch meanwhile,
and is woken by a SystemVerilog enable sequencer. Every device is an sg13_hv transistor, a
cap_cmim or a kit wire load, and the channel runs from 3.0 to 3.6 V at 0 to 70 C.

```
 VDDL  EN               VDD                  VB1 = VDD - Vset (10 kohm)
  |    |                 |                    |
 +-----v-----------------v--+            +-----v----------------------------+  DUMP (VDD)
 | emedac_control           |  Q2 drain  | emedac_dac                       |------------
 |  level-shifting latch    |<-----------|  Q1 (at VB1) and Q2 (at VDD)     |
 |  power gate, VCAS clamp  |----------->|  MN0 with the VCAS diode on it   |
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

The matched core (emedac_dac) is drawn in Magic by layout/emedac_dac.tcl: the 63 array units,
MN0's four units, the ten trickle units and the reference pair, in a grid of 1u/20u NMOS units
(270 by 48 um) ringed by dummies. Q1 and Q2 sit in the middle row, each in its own n-well, and
every bit but the single bit-0 unit is point-symmetric about the centre. The switches,
cascodes, drivers and the VCAS diode stay a schematic (emedac_steer).

![Layout of the matched core](doc/emedac_dac_layout.png)

The pixel (emedac_pixel) is drawn by layout/emedac_pixel.tcl in a cell of 45 by 45 um. It is
built from one 0.82u/3.27u PMOS unit: P2 is ten units in parallel and P1 ten in series, so the
100:1 ratio is a count of units, and both interleave like a chessboard in one n-well with eight
dummies. Cstg (2.4 pF) is MIM over the whole cell. The channel configuration runs every row with
the core and the pixel extracted.

<img src="doc/emedac_pixel_layout.png" alt="Layout of the pixel" width="300">

## Results

The datasheet, doc/datasheet.rst, describes the channel as an integrator uses it, with its
curves. Figures here are from `signoff run signoff/emedac.toml` at commit ea7f42b
(2026-12-22, on this machine, not in CI), with emedac_dac and emedac_pixel extracted from their
layouts (capacitance only) and the other cells netlisted from their xschem schematics. In that
run the wake bench stopped at slow_cold with "timestep too small", 19 us after its first wake.
The wake bench now runs at reltol=1e-4, and its three rows come from `signoff sim
signoff/emedac.toml wake --corner CORNER` at commit b7206f0, at each corner. signoff labels the
transistor rows "met on the schematic", although its netlists hold the extracted core and
pixel. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 70 C), fast (ff, 3.6 V, 0 C)
and slow_cold (ss, 3.0 V, 0 C).

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| held_full_scale_typical (OLED light at code 63, woken by the sequencer) | 56.7 to 69.3 nA | 61.91 nA | typical only |
| deamplification (data-line over held current, code 63) | 90 to 110 | 101.6 | 102.1 at fast |
| inl (endpoint, held light, 64 codes) | at most 0.75 LSB | 0.104 LSB | 0.156 LSB at slow |
| full_scale_typical | 5.985 to 6.615 uA | 6.312 uA | typical only |
| full_scale_slow (27 C, 3.3 V) | 5.04 to 7.56 uA |  | 5.985 uA |
| full_scale_fast (27 C, 3.3 V) | 5.04 to 7.56 uA |  | 6.638 uA |
| full_scale_sigma (30 fixed seeds) | at most 2% | 1.07% | typical only |
| settle (63 to 1 into the loaded line) | at most 30 us | 1.94 us | 2.90 us at slow |
| wake (after 2 ms and after 10 us off) | at most 10 us | 5.33 us | 8.31 us at slow |
| powered_down_current (D = 63 and D = 0, VB1 included) | at most 20 nA | 10.04 nA | typical only |
| active_current (code 63, VB1 included) | at most 15 uA | 7.02 uA | typical only |
| startup (supply ramp, and enable 50 us after the supplies) | at most 500 us | 87.1 us | 115.0 us at slow |
| ground_bounce (stretch, local ground up 60 mV) | at most 0.5 LSB | 0.006 LSB | 0.012 LSB at fast |
| hold_drift (stretch, code 1, 16.7 ms at 70 C) | at most 1 LSB | 0.014 LSB | 0.034 LSB at fast |
| model_agreement (model against transistors, 64 codes) | at most 0.2 LSB | 0.111 LSB | typical only |
| sequencer_bench (failed checks) | 0 | 0 | no corners |
| sequencer_reset (unknown outputs after reset) | 0 | 0 | no corners |
| sequencer_setup_slack (5% derate) | at least 0 ns |  | 22.24 ns |
| sequencer_hold_slack (5% derate) | at least 0 ns |  | 0.182 ns |
| sequencer_route (detailed-route violations) | 0 | 0 | no corners |
| pixel_sampling (project row, codes 1, 16, 63) | at most 5% | 3.18% | 4.03% at slow_cold |
| pixel_code1_after_black (project row) | at most 0.5 LSB | 0.008 LSB | 0.057 LSB at slow |
| pixel_code1_after_powerup (project row, after power-up and after a wake at code 0) | at most 0.5 LSB | 0.082 LSB | 0.144 LSB at slow |
| pixel_skewed_step (project row, code 1 to 2 with the bits 2 ns apart) | at most 0.5 LSB | 0.004 LSB | 0.007 LSB at slow |
| pixel_headroom (project row, DATA at code 63) | at least 1.7 V | 2.21 V | 1.80 V at slow_cold |
| black_level (project row, steady black, last ms of 16.7 ms at 70 C) | at most 6.3 pA | 0.409 pA | 2.401 pA at fast |
| hold_drift_full_white (project row, code 63, 16.7 ms at 70 C) | at most 1 LSB | 0.29 LSB | 0.62 LSB at fast |
| wake_first_line (project row, first line after a wake) | at most 0.5 LSB | 0.372 LSB | 0.458 LSB at slow |
| wake_short_off (project row, wake after 250 clocks off) | at most 10 us | 4.65 us | 6.92 us at slow |
| early_wake (project row, wake after a power-down 40 us after the first enable) | at most 10 us | 4.63 us | 6.43 us at slow |

Black is dark. The black pull-up writes the selected pixel's N1 to VDD at code 0, so the
steady black light is P1's leakage alone, and the contrast against 63 nA is 26,000:1 at fast
(the worst, 2.4 pA at 70 C) and 154,000:1 at typical, against 456:1 at typical before the
pull-up, when the held current at code 0 was 0.136 nA.

| Corner | Steady black at 70 C | Held full white | Contrast | First black frame after white, average |
|---|---|---|---|---|
| typical | 0.409 pA | 62.13 nA | 152,000:1 | 4.73 pA |
| slow | 0.085 pA | 47.01 nA | 554,000:1 | 4.70 pA |
| fast | 2.401 pA | 75.00 nA | 31,200:1 | 6.25 pA |
| slow_cold | 0.085 pA | 68.11 nA | 802,000:1 | 4.70 pA |

The black light and the first frame are the black bench's, and the held full white the pixel
bench's at the corner's own temperature, both from the run above. The black bench runs every
corner at 70 C, so slow and slow_cold read the same black. The first black frame after a
white line is lit by the OLED's own 20 fF discharging through it, not by the pixel.

Against the last run before the pull-up (CI at commit 53b313e), the pull-up took INL from
0.149 to 0.104 LSB at typical and from 0.201 to 0.156 LSB at slow, and the model's worst code
from 0.138 to 0.111 LSB. It moved the wake row from 4.88 to 5.33 us at typical and from 7.28
to 8.31 us at slow, and wake_first_line from 0.268 to 0.372 LSB at typical and from 0.321 to
0.458 LSB at slow: a black line lifts the array bias by a few millivolts for some 25 us, and
the wake bench's full-scale reference for its code-0 case lies inside that tail
(doc/failures.rst). The powered-down current moved by -0.005 nA at D = 63 and +0.034 nA at
D = 0 (10.032 and 10.044 nA), and the active current by -0.005 uA (7.016 uA).

The drawn pixel is signed off on its own by `signoff run signoff/emedac_pixel.toml`: no DRC
error, an LVS match of 31 devices, and row pixel_deamplification (90 to 110) on the extracted
pixel at every corner. The drawn core is signed off by `signoff run signoff/emedac_dac.toml`,
which ended SIGNOFF PASS at commit 87b99b3 (the core has not changed since): no DRC error in the kit's
KLayout deck, an LVS match of 128 devices, and row dac_full_scale on the extracted core of
6.314, 5.986, 6.639 and 5.986 uA at typical, slow, fast and slow_cold (27 C and 3.3 V, 5.04 to
7.56 uA).

signoff/pending holds no unmet figure. It lists the configurations that are locked but not
built yet: the drawn steering, control and precharge, the assembled macro and the shared
reference.

### Model

rtl/emedac_channel_model.sv is a real-number model of the channel and its pixel: the LSB times
the weighted sum of the bits, one settling time constant, a wake-up time after EN, and the
held current as the data current over the pixel's ratio. The bench `model` (measure/model.py)
runs the weights, settle, wake and inl decks on transistors at its corner, sets the model's
parameters from them, runs the model over the same 64 codes in Icarus and prints the largest
difference of the held currents. In the run above, at typical, the model reads LSB 100.08 nA,
weights 0.9864 to 32.007, a time constant of 0.402 us, a wake-up time of 5.29 us and a pixel
ratio of 101.61, and agrees within 0.111 LSB, worst at code 0, where the transistors' read
window still holds 0.109 nA of the OLED's own discharge after a code-63 line.

### Sequencer

rtl/emedac_sequencer.sv raises EN 250 clocks before each column group and drops it after the
group, keeps it high across gaps that leave less than 250 clocks off, ends every power-down
after 49,500 clocks (inside the channel's 2 ms hold), and keeps EN high after reset until the
first SYNC. benches/sequencer_tb.sv drives it together with the channel model and compares EN
at every clock with a schedule that it computes on its own, over 21 cases and 460,905 clocks,
and checks the model's data current at 55 group starts. benches/sequencer_reset.sv drives every
input unknown until reset and counts unknown outputs over 6,000 clocks after it. Both run in
the bench `sequencer`, and the counts are those of the sign-off run above.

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
| setup slack, worst of slow and fast | at least 0 ns | 22.24 ns (slow, length[0] to off_count[0]) |
| hold slack, worst of slow and fast | at least 0 ns | 0.182 ns (fast, off_count[7] to itself) |
| detailed-route violations | 0 | 0 |
| cells, fillers left out | | 1142 |
| cell area | | 10825 um2 |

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
| The sequencer's wake window one clock short (`<=` for `<`) | emedac.toml | sequencer_bench (88 failed checks) |
| The gap sink's bias KB with its gate on VSS, so DATA stays at VDD after a black line | emedac.toml | pixel_code1_after_black (0.976 LSB at typical, 0.986 LSB at slow) |
| One bit-5 unit of the layout mapped to bit 4 | emedac_dac.toml | LVS (17 and 31 units against 16 and 32) |

### Sweeps outside CI

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature,
process and passive ranges that the locked corners leave out (doc/crossings.rst), the black
bench among them. At commit ea7f42b, the first with the black pull-up, it took about 33 minutes
on three cores, and every row was met at every crossing; the closest is wake_first_line, 0.491
LSB at fs_hot_wide.

`make mismatch` runs full_scale at 200 seeds, and the inl bench and the weights deck at the same
100 seeds at typical (doc/mismatch.rst). It counts the seeds whose INL is above 0.75 LSB, and
gives the sigmas of the held full scale and of the pixel ratio with their 95% intervals. At
commit ea7f42b, with the pull-up, no seed is above 0.75 LSB (worst 0.392 LSB), the held full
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

`make` netlists the five leaf cells from xschem into build/xschem, draws the matched core
into build/layout, builds the sequencer for d_cosim into build/cosim, and runs the
whole-channel bench at typical.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | the leaf cells, netlisted by `make` |
| Magic, Netgen and KLayout | the drawn core, its extraction, LVS and DRC (through `signoff`) |
| Icarus Verilog 13 | the sequencer inside the whole-channel bench (d_cosim), the channel model, the sequencer's testbench and reset test |
| ORFS under `$FLOW_HOME`, with Yosys 0.69 and OpenROAD 26Q2 | the sequencer from RTL to routed layout, its parasitics and its timing |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, models and xschem symbols |
| Python 3.11 with numpy, scipy, pytest and matplotlib | measurements and their tests (requirements.txt) |

## Test

```
make test
```

This runs the measurement tests with pytest and then `signoff run` on every configuration in
signoff/. In CI at commit 9cdda21 the rows of emedac.toml took 1,234 s and its planted faults
500 s on 8 cores, while a 100-seed weights run shared three of them. The rebuilt pixel bench,
the startup bench with its four runs and the extracted pixel make the run about three times
longer than at commit c70e6c5 (6 min 22 s).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each leaf cell: emedac_dac, emedac_steer, emedac_control, emedac_precharge, emedac_pixel |
| layout/ | the Magic scripts that draw emedac_dac and emedac_pixel |
| spice/ | the channel above the leaf cells, and the sequencer's d_cosim subcircuit |
| rtl/ | the enable sequencer, its d_cosim wrapper and the real-number channel model |
| flow/ | the sequencer's ORFS configuration, constraints, flow script and timing scripts |
| benches/ | ngspice decks, one for each figure family, and the shared fixture; the SystemVerilog benches of the model and the sequencer |
| measure/ | Python measurements run after the decks (INL, settling, wake and start-up times), the model bench and its many-column run, and the flow's slack and violations |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases, and the planted faults in tests/faults |
| sweeps/ | the configurations of the crossing and mismatch runs outside CI |
| signoff/ | the sign-off configurations of the channel, the drawn core and the drawn pixel, the locked limits of every planned configuration and the pending list |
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
