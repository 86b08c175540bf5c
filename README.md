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
            emedac_precharge (VDD to DATA while SCAND_N is high) ---------------+ DATA
                                                                                | 2.7 pF line
            emedac_pixel  P2 : P1 = 100 : 1, P3 on SCAN_N, P4 on SCAND_N, Cstg -+
                                 |
                               ANODE --> OLED --> cathode
```

The threshold compensation works like this. Q1 and Q2 are equal long PMOS side by side. Q1
runs from VB1 at a trickle of one tenth of the LSB, and Q2 from VDD shares its gate, so the
LSB current follows the difference of their gate-source voltages (Vset = VDD - VB1 = 0.292 V)
and their common threshold cancels. Full scale moves by about 5% between the slow and fast
process corners.

## Results

Figures from `signoff run signoff/emedac.toml` on 2026-12-21, on the schematic netlists
netlisted from xschem (no layout is drawn yet). The corners are typical (tt, 3.3 V, 27 C),
slow (ss, 3.0 V, 70 C), fast (ff, 3.6 V, 0 C) and slow_cold (ss, 3.0 V, 0 C).

| Row | Limit | Typical | Worst corner | From |
|---|---|---|---|---|
| held_full_scale_typical (OLED current at code 63, sequencer in d_cosim) | 56.7 to 69.3 nA | 61.67 nA | (typical only) | schematic |
| deamplification (data-line over held OLED current, code 63) | 90 to 110 | 102.2 | 102.6 at fast | schematic |
| inl (endpoint, held OLED current, 64 codes) | at most 0.75 LSB | 0.218 LSB | 0.314 LSB at slow | schematic (array not extracted) |
| full_scale_typical | 5.985 to 6.615 uA | 6.312 uA | (typical only) | schematic |
| full_scale_slow (27 C, 3.3 V) | 5.04 to 7.56 uA | | 5.985 uA | schematic |
| full_scale_fast (27 C, 3.3 V) | 5.04 to 7.56 uA | | 6.639 uA | schematic |
| full_scale_sigma (30 fixed seeds) | at most 2% | 1.15% | (typical only) | schematic |
| settle (63 to 1 into the loaded line) | at most 30 us | 1.91 us | 3.14 us at slow | schematic |
| wake (after 2 ms and after 10 us off) | at most 10 us | 4.73 us | 6.53 us at slow | schematic |
| powered_down_current (D = 63 and D = 0) | at most 20 nA | 0.080 nA | (typical only) | schematic |
| active_current (code 63) | at most 15 uA | 6.99 uA | (typical only) | schematic |
| startup (supply ramp, enable high) | at most 500 us | 40.4 us | 78.3 us at slow | schematic |
| ground_bounce (stretch, 60 mV) | at most 0.5 LSB | 0.009 LSB | 0.016 LSB at fast | schematic |
| hold_drift (stretch, code 1, 16.7 ms at 70 C) | at most 1 LSB | 0.037 LSB | 0.207 LSB at fast | schematic |
| pixel_sampling (project row, codes 1, 16, 63) | at most 5% | 2.82% | 3.41% at fast | schematic |
| wake_first_line (project row, error over the first line after a wake) | at most 0.5 LSB | 0.258 LSB | 0.311 LSB at fast | schematic |
| wake_short_off (project row, wake after 250 clocks off) | at most 10 us | 4.73 us | 6.53 us at slow | schematic |

The model, the sequencer's own bench and flow, the layout and the planted faults are not
built yet. signoff/pending lists them, with every row that is not met.

## Set-up

```
python3 -m pip install -r requirements.txt
make
```

`make` netlists the four leaf cells from xschem into build/xschem, builds the sequencer for
d_cosim into build/cosim, and runs the whole-channel bench at typical.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | the leaf cells, netlisted by `make` |
| Icarus Verilog 13 | the sequencer inside the whole-channel bench (d_cosim) |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | devices, models and xschem symbols |
| Python 3.11 with numpy, scipy, pytest and matplotlib | measurements and their tests (requirements.txt) |

## Test

```
make test
```

This runs the measurement tests with pytest and then `signoff run` on every configuration in
signoff/. A whole run takes about three minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each leaf cell: emedac_dac, emedac_control, emedac_precharge, emedac_pixel |
| spice/ | the channel above the leaf cells, and the sequencer's d_cosim subcircuit |
| rtl/ | the enable sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, one for each figure family, and the shared fixture |
| measure/ | Python measurements run after the decks (INL, settling, wake and start-up times) |
| tests/ | pytest tests of the measurements, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | input side of the hold latch |
| VSS | supply | 0 V | local ground of reference and array |
| VB1 | in | VDD - 0.292 V | full-scale bias, from a 10 kohm source |
| EN | in | VDDL | 1 = powered up |
| D0 to D5 | in | VDD | grey level in binary, D5 is the MSB |
| DATA | inout | 1.7 to 2.9 V | data line; the DAC sinks into the channel |
| DUMP | inout | VDD | return of the steered-off current, tied to VDD at the macro edge |
| SCAND_N | in | VDD | delayed scan strobe, active low, gates the precharge |

The pixel is a cell of its own (VDD, DATA, SCAN_N, SCAND_N, ANODE), because the data line
lies between it and the channel.
