Emedac column channel
=====================

Emedac drives one column of an OLED-on-silicon microdisplay in IHP SG13G2. A 6-bit current DAC
sinks 100 nA per LSB from the column data line (6.3 uA at code 63), and that current programs a
de-amplifying current-mirror pixel, which keeps one hundredth of it in its OLED after the scan
strobes close (63 nA at full white). Full scale is set by one bias voltage, VB1, and follows the
difference of the gate-source voltages of two matched PMOS, so that their shared threshold
cancels. The channel powers down between its column groups. While it is off, a hold latch keeps
the array bias, and an enable sequencer in the 1.2 V core domain wakes it one wake-up time
before its next group. Every device is an sg13_hv transistor or a cap_cmim.
There is no trim.

Block diagram
-------------

::

    VDDL  EN               VDD                  VB1 = VDD - Vset (10 kohm)
     |    |                 |                    |
    +-----v-----------------v--+            +-----v----------------------------+  DUMP (VDD)
    | emedac_control           |  Q2 drain  | emedac_dac (drawn)               |------------
    |  level-shifting latch    |<-----------|  Q1 (at VB1) and Q2 (at VDD)     |
    |  power gate, clamps      |----------->|  MN0, trickle sink               |
    |  hold switches, release  |<---------->|  63 units in binary groups       |
    |  delay, start-up         | NOD1 VBN   |                                  |
    +--------------------------+ VBNA VCAS  +------------------+---------------+
                                                               | TAIL0 to TAIL5
                  emedac_steer: VCAS follower, and cascoded switches per bit,
                  driven by D0 to D5 (VDD levels), steering each group to DATA or to DUMP
                                                               |
             emedac_precharge (DATA to VDD - Vtn while SCAND_N is high, ---------+ DATA
                               to VDD at code 0 while SCAND_N is low)
                                                                                 | 2.7 pF line
             emedac_pixel (drawn)  P2 : P1 = 10 units : 10 in series, P3, P4, Cstg -+
                                  |
                                ANODE --> OLED --> cathode

    CLK SYNC RST_N PERIOD START LENGTH W_NEXT W_WRITE --> emedac_sequencer (1.2 V core cells) --> EN, W

The awake channel always draws full scale, from the data line or from DUMP, so every unit stays
saturated at every code and the array gate line sees no charge that depends on the code.

Ports
-----

Channel (emedac_channel):

.. list-table::
   :header-rows: 1
   :widths: 15 12 20 53

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - input side of the hold latch, the supply of EN
   * - VSS
     - supply
     - 0 V
     - local ground of the reference and the array
   * - VB1
     - input
     - VDD - Vset
     - full-scale bias, driven through 10 kohm; the trickle draws 10 nA from it
   * - EN
     - input
     - VDDL
     - 1 = powered up
   * - D0 to D5
     - input
     - VDD
     - grey level in binary, D5 is the MSB; code 0 also turns on the black pull-up (filtered
       for about 100 ns) and, between lines, the gap sink
   * - DATA
     - inout
     - 1.7 V to VDD
     - column data line, the DAC sinks from it; at VDD during a black line
   * - DUMP
     - inout
     - VDD
     - return of the steered-off current, tied to VDD at the macro edge
   * - SCAND_N
     - input
     - VDD
     - delayed scan strobe, active low; the precharge holds DATA while it is high, and the
       black pull-up acts only while it is low

Pixel (emedac_pixel), one per row on the column: VDD, DATA, SCAN_N and SCAND_N (active low,
VDD levels) and ANODE, which drives the OLED. The benches model the OLED as one DC diode with
the forward slope of six junctions, 3.0 V at 63 nA, with its 20 fF as a separate capacitor and
the cathode at -1.5 V. The light is the DC diode's current alone, so charge leaving the
capacitance is not counted as light. ANODE runs from about 1.5 V at full white down to where
the OLED carries P1's leakage in black: -0.04 V at fast, -0.36 V at typical and -0.64 V at slow,
all at 70 C (black bench), and lower when colder, toward the cathode. In black P1's stack
therefore holds up to VDD + 1.5 V from its gate to the anode; how the off stack shares it among
its ten units was not simulated against the kit's voltage ratings. The pixel has no substrate
tap of its own, so the array must tie the substrate around it.

Sequencer (emedac_sequencer), in the 1.2 V core domain on the kit's standard cells:

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 25 MHz line clock (40 ns)
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sync
     - input
     - restarts the cycle counter (frame or period start)
   * - period[15:0]
     - input
     - length of the period in clocks
   * - start[15:0]
     - input
     - first clock of the column group, below period
   * - length[15:0]
     - input
     - length of the group in clocks (0 allowed)
   * - w_write
     - input
     - writes w_next into the pending white level (one clock)
   * - w_next[3:0]
     - input
     - white level to load at the next SYNC
   * - en
     - output
     - enable of the channel, through a level input at VDDL
   * - w[3:0]
     - output
     - white level of the group, to W0 to W3 of the reference through level shifters to VDD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - VDD
     - 3.0 to 3.6 V
     - 3.3 V typical
   * - VDDL
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Junction temperature
     - 0 to 70 C
     -
   * - Vset = VDD - VB1
     - 0.292 V for 6.3 uA
     - from a 10 kohm source
   * - Data line
     - 2.7 pF
     - lumped, one pixel selected
   * - Line time
     - 868 clocks of 40 ns (34.72 us)
     - 480 rows at 60 Hz
   * - Longest power-down
     - 2 ms
     - the sequencer ends every power-down after 49,500 clocks (1.98 ms)

Setting full scale
------------------

Q1 is diode-connected with its source and n-well at VB1 and carries the trickle, one tenth of
the LSB current. Q2 sits at VDD and shares Q1's gate, and carries the LSB current into the
diode MN0, whose gate line VBNA feeds the 63 units. In square law the LSB current is
K Vset^2 / (1 - sqrt(0.1))^2, with the threshold gone. The pair runs in moderate inversion, so
in simulation full scale rises a little faster than Vset squared (about Vset to the power 2.4),
and 1 mV of Vset moves full scale by about 0.8% near the nominal setting.

.. list-table:: Data-line full scale against Vset at typical (tt, 3.3 V, 27 C), extracted core
   :header-rows: 1

   * - Vset (V)
     - 0.250
     - 0.270
     - 0.292
     - 0.310
     - 0.330
   * - Full scale (uA)
     - 4.294
     - 5.202
     - 6.292
     - 7.254
     - 8.395

The values come from ``signoff sim signoff/emedac.toml full_scale --corner typical --at
vset=0.25,0.27,0.292,0.31,0.33 --samples 0``, which ``make plots`` runs (2026-12-23, design of
commit b8cdebb).

The compensation cancels the threshold of the pair but not its mobility, so full scale falls
with temperature by about 0.5% per kelvin at a fixed Vset. The shared reference below moves
Vset with temperature and holds full scale within 0.4% from 0 to 70 C. Note that the
specification holds full scale at 27 C only.

.. figure:: datasheet_temperature.png

   Data-line full scale at code 63 from 0 C to 70 C, typical process, 3.3 V, extracted core
   (the temperature sweep of ``make plots``, 2026-12-23, design of commit b8cdebb): 7.26 uA at
   0 C, 6.19 uA at 30 C and 5.01 uA at 70 C.

Shared reference
----------------

A group of eight adjacent channels shares one reference, which drives their VB1 line from the
group's own VDD. It makes a temperature-stable current I0 in emedac_bandgap and scales it by the
white level W in emedac_reference. The scaled current is forced into a replica of the channel's
reference (Q1, Q2, the trickle and MN0 under its VCAS diode), and a servo moves VB1 until the
replica's Q2 carries it. The channels' Q1s sit on the same line, so every channel of the group
gets the replica's Vset, and full scale follows I0 instead of the mobility. VB1 never switches,
and the trickles keep running while channels are powered down. The netlist of the group is
spice/emedac_group.spice.

The bandgap sums a PTAT current from two vertical PNPs (the kit's pnpMPA, 1 and 24 units of
2 um2, 83 mV apart) and a current of one base-emitter voltage over rppd, with the ratio set so
that I0 is flat near 35 C, rppd's +170 ppm/K included. Q1 of the bandgap runs at 94 to 134
nA/um2 and each unit of Q2 at 3.3 to 4.9 nA/um2 over the corners and 0 to 70 C. The amplifier
drives two long NMOS followers, and the second of them passes I0 straight from IREF into the
core, so no mirror sits in the output. I0 is 407 nA at typical, which gives 6.3 uA of data-line
full scale. These bandgap figures come from operating points of the bandgap schematic alone
with its IREF load, decks that are not in the repository; the current densities were read at
400 nA, before the resistors were trimmed by 1.8%.

The reference mirrors I0 into 20 nA units of one 1u/20u PMOS. Ten units always feed the
replica, and W switches in 1, 2, 4 and 8 more, so the replica gets (10 + W) units; a bit at 0
runs its units into VSS, so no unit ever leaves saturation. The replica is four times the
channel's devices at the same current density (four Q1, four Q2, four trickle strings and
sixteen MN0 units), because its mismatch moves the whole group. A copy of the replica's MN0
sinks the scaled current from the node ERR, and the replica's Q2 sources into it, so ERR
integrates their difference. ERR drives a PMOS follower that sets VB1, biased with 2 uA. CX (5
pF) from ERR to VDD is the dominant pole, and RZ (300 kohm) in series with it puts a zero on the
replica's slow NOD1R pole. The replica senses VB1 through its own pin VB1S, which the group ties
to the line.

.. list-table:: Ports of the reference
   :header-rows: 1
   :widths: 20 15 20 45

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - the group's own supply, shared with its eight channels
   * - IREF
     - inout
     - about VDD - 0.9 V
     - I0 from emedac_bandgap into the reference's input mirror
   * - VB1
     - output
     - VDD - Vset
     - the group's VB1 line, to every channel's VB1
   * - VB1S
     - input
     - VB1
     - the replica's sense of VB1, tied to the line
   * - W0 to W3
     - input
     - VDD
     - white level W, W3 is the MSB, from the sequencer's w through level shifters

.. list-table:: Full scale at each white level, typical (reference_dc, code 63)
   :header-rows: 1

   * - W
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
     - 15
   * - Full scale (uA)
     - 3.152
     - 3.779
     - 4.405
     - 5.031
     - 5.657
     - 6.282
     - 6.907
     - 7.532
     - 7.844

Every step between adjacent levels is at least 0.281 uA at every corner, and the largest error
from FS(10) (10 + W)/20 is 0.18% of FS(10) at typical.

.. figure:: datasheet_reference.png

   Full scale against temperature with Vset fixed (extracted channel, ``make plots``) and with
   VB1 from the reference, and full scale against W through the reference, typical process and
   3.3 V, channel on its schematic (the reference runs of ``make plots`` on the design of commit b8cdebb).

Full scale through the reference reads 6.265 uA at 0 C, 6.282 uA at 27 C and 6.296 uA at 70 C
at typical, against 7.26 uA and 5.01 uA at 0 and 70 C with a fixed Vset. The figures below come
from ``signoff run signoff/emedac_reference.toml`` on the sources of commit b8cdebb, with every
cell on its schematic; its start-up bench runs the channels as cores.

.. list-table:: Reference figures by corner
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow_cold
   * - Full scale through the reference, W = 10 (uA)
     - 6.284
     - 5.701
     - 6.986
     - 5.672
   * - Vset (mV)
     - 291.9
     - 314.6
     - 281.1
     - 269.3
   * - Start-up from a supply ramp (us)
     - 52.7
     - 64.0
     - 43.8
     - 57.6
   * - Phase margin (deg), unity gain (kHz)
     - 82.7, 38.3
     - 83.3, 29.8
     - 81.2, 47.8
     - 85.9, 35.3
   * - Full-scale change for a 100 mV supply step (LSB)
     - 0.038
     - 0.040
     - 0.043
     - 0.042
   * - Reference current, bandgap included (uA)
     - 5.48
     - 4.79
     - 6.21
     - 4.87

The spread over the corners is that of I0, about -9% to +11%, nearly all from the sheet
resistance of rppd. Under mismatch in the reference and the channel together, full scale has a
sigma of 1.77% of its mean over 30 seeds at typical, against the specification's 2%. The
reference current is drawn whether or not the channels are powered down, and it is not part of
a channel's powered-down current.

**White-level load.** The sequencer loads a new W only at SYNC and keeps the group awake for
W_SETTLE_CYCLES (200 us) after a load that changes it. After a load from W = 0 to 15 an awake
channel and a channel woken at the load settle within 0.5 LSB of the new full scale in 76 to
100 us over the corners. A channel that was powered down across the load then wakes in 0.3 to
0.4 us and holds its first line within 0.29 LSB of the new full scale. While one channel wakes,
an awake neighbour's data current moves by at most 0.028 LSB, read as a 100 ns running mean.
The raw current has a spike of under a nanosecond at the enable edge, up to 0.17 LSB at fast,
which is displacement current into the bench's held data line and carries about 0.01 fC.

**Rail rule.** A channel's full scale follows its own VDD minus the shared VB1 at about 0.85%
per mV, so the VDD rail from the reference to the farthest channel of the group may drop at
most 0.2 mV at full load. With the reference at one end and eight channels of at most 9 uA each
at a pitch P, the drop at the far end is 36 R P I / w for a rail of sheet resistance R and
width w. At P = 96.9 um (channels abutted along their short edge), that needs a rail of at
least 13.8 um on Metal5 (0.088 ohm/sq) or 2.8 um on TopMetal1 (0.018 ohm/sq); at P = 367.7 um,
52.4 um and 10.7 um. The sheet resistances are those of the kit's LVS resistance deck. VSS needs
no such rule, because each channel's MN0, trickle and array return to its own VSS.

Line and strobe timing
----------------------

Each line is programmed in one line time. The code changes, and SCAN_N and SCAND_N of the
selected row fall, at the start of the line. P3 diode-connects P2 and P4 connects it to DATA,
so the pixel sources the DAC current. SCAN_N rises first and samples the gate node on Cstg
while P4 still conducts, then SCAND_N rises and the precharge takes the data line.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Time in the line
     - Clocks
   * - D0 to D5 change, SCAN_N and SCAND_N fall
     - 0
     - 0
   * - SCAN_N rises (the pixel samples)
     - 30 us
     - 750
   * - SCAND_N rises (P4 opens, the precharge closes)
     - 31 us
     - 775
   * - next line
     - 34.72 us
     - 868

The held current is valid from the rise of SCAND_N until the row is selected again. Every
bench that programs the pixel uses exactly this timing, with 5 ns edges through 1 kohm, and no
other strobe timing has been simulated.

D0 to D5 may change as the strobes fall, and their bits need not change together. A step
between codes with no bit in common, such as 1 to 2 or 32 to 31, then passes through code 0
for the skew of the inputs. The precharge filters its all-zero flag for about 100 ns (48 to
108 ns over the corners) before it turns on the black pull-up, so such a pass does not pull the
newly selected pixel up. The pixel bench steps from code 1 to code 2 with bit 1 rising 2 ns
after bit 0 falls, at the strobe edge, and holds code 2 within 0.007 LSB of code 2 programmed
after code 63 at every corner (row pixel_skewed_step). A skew of more than about 50 ns is not
covered. The code must be steady from the fall of the strobes to the rise of SCAND_N.

Pixel
-----

The pixel is a current mirror built from one unit device, a 0.82u/3.27u HV PMOS. P2 is ten
units in parallel and P1 ten units in series, so P1 carries one hundredth of P2's current. A
stack of units that share a gate behaves as one device of the summed length in every region,
so the ratio holds from weak inversion at code 1 to moderate inversion at code 63, and it is
set by a count and not by a drawn width. During programming P3 ties P2's gate to its drain and
P4 joins the drain to DATA. Cstg holds the gate node N1 once SCAN_N rises.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Device
     - Size
     - Reason
   * - P1
     - 10 units in series
     - mirror output into the OLED
   * - P2
     - 10 units in parallel
     - mirror input from DATA; 27 um2 of gate
   * - dummies
     - 8 units
     - at the ends of the four unit rows
   * - P3
     - 0.3u/2u
     - leaks about 0.2 pA into N1 at ff and 70 C, so full white holds over a frame
   * - P4
     - 2u/0.45u
     - drops about 60 mV at full scale
   * - Cstg
     - cap_cmim 40u x 40u, 2.4 pF
     - about 18 times P2's gate, against the charge P2 takes from N1 when SCAND_N rises

.. figure:: emedac_pixel_layout.png

   The drawn pixel, 45 by 45 um (Magic, layout/emedac_pixel.tcl). Cstg covers the cell.

The 28 units sit in four rows of seven in one n-well. P1 and P2 alternate like a chessboard,
so both centroids sit at the centre of the array, and P1 snakes from row to row. P3 and P4 sit
above the array in the same well, and Cstg is drawn in MIM over everything. The cell passes the
kit's KLayout DRC deck with no error and matches its schematic in LVS (``signoff run
signoff/emedac_pixel.toml``).

.. list-table:: Pixel budgets and results
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Budget
     - Result
   * - Pixel-ratio sigma, typical
     - at most 0.7%
     - 0.589% (weights deck, 100 seeds, doc/mismatch.rst)
   * - Held full-scale sigma, typical
     - at most 1.6%
     - 1.51% (``make mismatch``, inl bench, 100 seeds)
   * - Seeds with INL above 0.75 LSB
     - none
     - none of 100, worst 0.392 LSB
   * - Cstg
     - at most 2.5 pF, at least 15 times P2's gate
     - 2.41 pF
   * - DATA at code 63, slow_cold (row pixel_headroom)
     - at least 1.7 V
     - 1.80 V
   * - Hold drift over 16.7 ms at 70 C, code 1 (stretch row hold_drift)
     - at most 1 LSB
     - 0.036 LSB at fast
   * - Hold drift over 16.7 ms at 70 C, code 63 (row hold_drift_full_white)
     - at most 1 LSB
     - 0.62 LSB at fast, 0.29 LSB at typical
   * - Sampling error, codes 1, 16 and 63 (row pixel_sampling)
     - at most 5%
     - 4.09% at slow_cold, at code 1
   * - Code 1 after a black line (row pixel_code1_after_black)
     - at most 0.5 LSB
     - 0.053 LSB at slow
   * - Code 1 after power-up and after a wake at code 0 (row pixel_code1_after_powerup)
     - at most 0.5 LSB
     - 0.098 LSB at slow, after power-up
   * - Code 2 from code 1 with its bits 2 ns apart (row pixel_skewed_step)
     - at most 0.5 LSB
     - 0.0009 LSB at slow_cold
   * - Steady black at 70 C (row black_level)
     - at most 6.3 pA
     - 2.401 pA at fast
   * - Cell
     - within 45 by 45 um
     - 45 by 45 um

The rows are from the sign-off run named under Results, with the pixel extracted. A code-1
pixel that has been dark since power-up lights about 170 us late in its first frame, because
its OLED starts at the cathode voltage and 1 nA takes that long to charge the anode.

Precharge and black
-------------------

emedac_precharge sets the data line between lines and makes code 0 dark. It has three parts.

- The precharge M (2u/0.5u NMOS) holds DATA near VDD - Vtn while SCAND_N is high, and carries
  the DAC's current while no pixel is selected.
- The black pull-up (two 0.5u/2u PMOS in series) takes DATA to VDD while every bit is 0 and
  SCAND_N is low. The selected pixel then writes its N1 to VDD, so P2 and P1 are cut off
  instead of being left at the level where P2's own subthreshold current stops, which in the
  first pixel held about 0.1 nA at code 0. At code 0 every unit is steered to DUMP, so the
  pull-up carries no current once the line is at VDD. Its flag, D0 or ... or D5, comes from
  three NOR2 gates into a NAND3 whose slow pull-down and 0.15 pF MIM filter it.
- The gap sink (about 1 uA off VBN, behind a cascode on VCAS) pulls DATA down while every bit
  is 0 and SCAND_N is high, after a black line, so that M catches DATA again within the 3.7 us
  gap and the next line starts where a line after any other code starts. It carries 1.4 uA at
  typical, 2.1 uA at slow and 4.2 uA at fast, at 70 C, from M, in the gaps after black lines
  only. The cascode cuts it while the channel is powered down.

.. list-table:: Data line by state
   :header-rows: 1
   :widths: 35 65

   * - State
     - Data line
   * - Line at code 1 to 63 (SCAND_N low)
     - the DAC sinks the code from the selected pixel
   * - Line at code 0 (SCAND_N low)
     - the pull-up holds DATA and the pixel's N1 at VDD, from about 100 ns into the line
   * - Gap after a line at code 1 to 63 (SCAND_N high)
     - M holds DATA near VDD - Vtn and carries the DAC's current
   * - Gap after a line at code 0 (SCAND_N high)
     - the gap sink brings DATA down from VDD, and M catches it near VDD - Vtn

Black is judged as light. A steady black frame, which follows a black frame so that the anode
is already low, starts in the black bench from its operating point at code 0 with the pixel
selected. Its light is averaged over the last millisecond of the 16.7 ms frame, at 70 C, where
P1 leaks the most. The bench lowers gmin to 1e-15 S and prints its floor, gmin times the OLED
voltage, beside the figure: 0.001 pA at every corner. The first black frame after a white line
is the bench's second run, from code 63 at its operating point to code 0 0.1 us in, with the
light averaged over the whole frame. The anode then falls from its white level while the OLED's
20 fF discharges through the OLED itself, and that glow, not P1, sets the figure.

.. list-table:: Contrast at 70 C (black bench; held full white from the pixel bench at the corner's own temperature)
   :header-rows: 1

   * - Corner
     - Steady black (row black_level, at most 6.3 pA)
     - Held full white
     - Contrast
     - 63 nA over black
     - First black frame after white, frame average
   * - typical
     - 0.409 pA
     - 61.93 nA
     - 151,000:1
     - 154,000:1
     - 4.74 pA
   * - slow
     - 0.085 pA
     - 46.83 nA
     - 552,000:1
     - 742,000:1
     - 4.70 pA
   * - fast
     - 2.401 pA
     - 74.79 nA
     - 31,100:1
     - 26,200:1
     - 6.26 pA
   * - slow_cold
     - 0.085 pA
     - 67.82 nA
     - 799,000:1
     - 742,000:1
     - 4.70 pA

The black row runs every corner at 70 C, so slow and slow_cold, both ss at 3.0 V, read the same
black. The held full white of slow_cold is at 0 C. Over the first black frame the light
averages 4.7 to 6.3 pA, 10,000:1 against 63 nA at worst. The OLED's discharge falls only as
C n UT / t, so the second black frame is still a little brighter than the steady one.

Leakage floor
~~~~~~~~~~~~~

What is left in steady black is P1's leakage with N1 at VDD. Its last unit has its gate at VDD
and its drain at the anode, below 0 V, and the review of the third plan found it leaking
mostly through gate-induced drain leakage, which grows with the gate-drain voltage: the black
bench reads 2.4 pA at fast (3.6 V) and 0.085 pA at slow (3.0 V), both at 70 C. The split
between that and subthreshold leakage was not separated in our runs. The row therefore asks
for 10,000:1 (6.3 pA), and the channel reaches 26,000:1 against 63 nA at its worst corner.
100,000:1 at every corner (0.63 pA) needs the gate-drain voltage of P1's last unit limited, for
example by a series PMOS at the anode on a shared bias about 1.5 V below VDD. That changes the
pixel and is not part of this channel.

Power-down and wake
-------------------

The array's cascodes take their gate bias VCAS from a source follower. Q2's LSB current flows
through the power gate and a long diode (MCA and MCB, 0.3u/20u each in series) into MN0, so the
diode's top VCASD sits about 1.37 V above VBN. The follower MF (4u/1u), biased at about 50 nA by
MB on VBN, puts VCAS about 0.83 V below VCASD, and the array's drains sit about 0.2 V under VBN.
A black line's pull-up lifts DATA by about a volt and the gap sink brings it back, and the
charge that these steps couple through the data cascodes' overlap goes to VDD through MF or to
VSS through MB. VBN moves by a few microvolts, so the bias that the hold latch keeps does not
depend on the code of the last line.

When EN falls, the hold switches open first, isolating the array line VBNA and the trickle's
gate VBNT on their capacitors. The power gate then cuts the Q2 branch, and CL and CV clamp VCASD
and VCAS to VSS, which cuts the follower and every cascode, so the channel sinks nothing from
DATA or DUMP whatever the code. When EN rises, the follower brings VCAS back within about a
microsecond while the array runs from the held VBNA, and the hold switches close again once
the release delay has run, 15 to 30 us after EN.

.. list-table:: Wake, EN to full scale within 0.5 LSB, every leaf extracted (wake bench)
   :header-rows: 1

   * - Process, VDD, temperature
     - After a black last line
     - Worst other case
     - First line after a wake
   * - typical (tt, 3.3 V, 27 C)
     - 1.46 us
     - 1.46 us
     - 0.141 LSB
   * - slow (ss, 3.0 V, 70 C)
     - 2.40 us
     - 2.41 us
     - 0.092 LSB
   * - fast (ff, 3.6 V, 0 C)
     - 0.80 us
     - 0.95 us
     - 0.203 LSB
   * - slow_cold (ss, 3.0 V, 0 C)
     - 1.68 us
     - 1.68 us
     - 0.085 LSB
   * - worst of the other eight crossings of 3.0 and 3.6 V with 0 and 70 C at tt, ss and ff
     - 2.14 us (tt, 3.0 V, 70 C)
     - 2.16 us (tt, 3.0 V, 70 C)
     - 0.233 LSB (ff, 3.6 V, 70 C)

The wake bench powers the channel down for 2 ms after a code-0 line, after a code-63 line and at
the end of a black line with the strobes running, as the sequencer does whenever a group ends
on code 0, and for 250 clocks, and wakes it at code 63 or at code 0 with full scale in DUMP.
Each code-0 case is read against the dump current 140 us after the last wake. The corners come
from the sign-off run under Results, and the crossings from ``signoff sim signoff/emedac.toml
wake --corner CORNER --at vdd=V --at temp=T`` on commit 2e017a5. The README lists every
crossing. The sequencer still allows 250 clocks (10 us) for the wake.

Enable schedule
---------------

The sequencer counts clocks from SYNC, modulo the period. EN is high from 250 clocks (one
wake-up time of 10 us) before start until start + length, modulo the period. EN falls only
when it can then stay low for at least 250 clocks, because a shorter drop does not fully reset
the latch and the release delay, so across a gap of fewer than 500 clocks it stays high. A
power-down ends after at most 49,500 clocks (1.98 ms), within the 2 ms that the channel holds
its bias, and EN then rises early. After reset EN stays high until the first SYNC.

After a cold start the channel ignores a falling EN until its start-up timer has run, about
140 us after the first enable at typical (190 us at slow), because the start-up kick leaves the
reference loop about twice full scale and the held lines must not freeze it there. This happens
once after power-up. The sequencer keeps EN high after reset until the first SYNC, so a
schedule does not normally meet it.

For example, with a period of 3,472 clocks (four lines) and a group of 1,736 clocks (two lines)
that starts at clock 1,736, EN rises at clock 1,486 and falls when the group ends with the
period, so the channel is off for 1,486 clocks (59 us) of every period. The whole-channel bench
(channel) runs this schedule with the sequencer in d_cosim.

An early SYNC that arrives less than 250 clocks after EN fell keeps EN low for the full 250
clocks, even when that eats into the wake-up of the next group. A SYNC that arrives during a
wake-up can give a short EN pulse (51 clocks in the bench), whose effect on the latch has not
been simulated on transistors.

Results
-------

The table below is from ``signoff run signoff/emedac.toml`` on the sources of commit b8cdebb
(2026-12-23, on this machine, not in CI), with every leaf (emedac_dac, emedac_steer,
emedac_control, emedac_precharge) and the pixel extracted from their layouts (capacitance
only). signoff labels the transistor rows "configured". The corners are typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, 70 C), fast (ff, 3.6 V, 0 C) and slow_cold (ss, 3.0 V, 0 C). The hold
and black rows run every corner at 70 C.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 28

   * - Row
     - Limit
     - Typical
     - Worst
   * - held_full_scale_typical (OLED light at code 63, woken by the sequencer)
     - 56.7 to 69.3 nA
     - 61.93 nA
     - typical only
   * - deamplification (data-line over held current, code 63)
     - 90 to 110
     - 101.6
     - 102.2 at fast
   * - inl (endpoint, held light, 64 codes)
     - at most 0.75 LSB
     - 0.136 LSB
     - 0.144 LSB at fast
   * - full_scale_typical
     - 5.985 to 6.615 uA
     - 6.292 uA
     - typical only
   * - full_scale_slow (27 C, 3.3 V)
     - 5.04 to 7.56 uA
     -
     - 5.963 uA
   * - full_scale_fast (27 C, 3.3 V)
     - 5.04 to 7.56 uA
     -
     - 6.621 uA
   * - full_scale_sigma (30 fixed seeds)
     - at most 2%
     - 1.07%
     - typical only
   * - settle (63 to 1 into the loaded line)
     - at most 30 us
     - 1.91 us
     - 2.86 us at slow
   * - wake (after 2 ms, after a black last line and after 10 us off)
     - at most 10 us
     - 1.46 us
     - 2.41 us at slow
   * - powered_down_current (D = 63 and D = 0, VB1 included)
     - at most 20 nA
     - 10.08 nA
     - typical only
   * - active_current (code 63, VB1 included)
     - at most 15 uA
     - 7.05 uA
     - typical only
   * - startup (supply ramp, and enable 50 us after the supplies)
     - at most 500 us
     - 83.3 us
     - 118.3 us at slow
   * - ground_bounce (stretch, local ground up 60 mV)
     - at most 0.5 LSB
     - 0.005 LSB
     - 0.012 LSB at fast
   * - hold_drift (stretch, code 1, 16.7 ms at 70 C)
     - at most 1 LSB
     - 0.016 LSB
     - 0.036 LSB at fast
   * - model_agreement (model against transistors, 64 codes)
     - at most 0.2 LSB
     - 0.111 LSB
     - typical only
   * - sequencer_bench (failed checks)
     - 0
     - 0
     - no corners
   * - sequencer_reset (unknown outputs after reset)
     - 0
     - 0
     - no corners
   * - sequencer_setup_slack (5% derate)
     - at least 0 ns
     -
     - 21.12 ns
   * - sequencer_hold_slack (5% derate)
     - at least 0 ns
     -
     - 0.180 ns
   * - sequencer_route (detailed-route violations)
     - 0
     - 0
     - no corners
   * - pixel_sampling (project row, codes 1, 16, 63)
     - at most 5%
     - 3.38%
     - 4.09% at slow_cold
   * - pixel_code1_after_black (project row)
     - at most 0.5 LSB
     - 0.004 LSB
     - 0.053 LSB at slow
   * - pixel_code1_after_powerup (project row, after power-up and after a wake at code 0)
     - at most 0.5 LSB
     - 0.077 LSB
     - 0.098 LSB at slow
   * - pixel_skewed_step (project row, code 1 to 2 with the bits 2 ns apart)
     - at most 0.5 LSB
     - 0.0002 LSB
     - 0.0009 LSB at slow_cold
   * - pixel_headroom (project row, DATA at code 63)
     - at least 1.7 V
     - 2.21 V
     - 1.80 V at slow_cold
   * - black_level (project row, steady black, last ms of 16.7 ms at 70 C)
     - at most 6.3 pA
     - 0.409 pA
     - 2.401 pA at fast
   * - hold_drift_full_white (project row, code 63, 16.7 ms at 70 C)
     - at most 1 LSB
     - 0.29 LSB
     - 0.62 LSB at fast
   * - wake_first_line (project row, first line after a wake)
     - at most 0.5 LSB
     - 0.141 LSB
     - 0.203 LSB at fast
   * - wake_short_off (project row, wake after 250 clocks off)
     - at most 10 us
     - 0.74 us
     - 1.17 us at slow
   * - early_wake (project row, wake after a power-down 40 us after the first enable)
     - at most 10 us
     - 1.59 us
     - 1.63 us at slow

Every row is met. The drawn core is signed off on its own by ``signoff run
signoff/emedac_dac.toml`` and the drawn pixel by ``signoff run signoff/emedac_pixel.toml``,
whose row pixel_deamplification (90 to 110) is met at every corner on the extracted pixel with
the rest of the channel as schematics. The flow bench routed 1,223 cells (12,614 um2) of the
sequencer.

.. list-table:: Supply current by corner (supply bench, every leaf extracted, VB1 included)
   :header-rows: 1

   * - Corner
     - Powered down, D = 63 and D = 0
     - Active, code 63
   * - typical
     - 10.08 nA
     - 7.054 uA
   * - slow
     - 7.62 nA
     - 5.258 uA
   * - fast
     - 12.27 nA
     - 8.664 uA
   * - slow_cold
     - 11.06 nA
     - 7.568 uA

The specification holds both currents at typical only. The other corners come from ``signoff
sim signoff/emedac.toml supply --corner CORNER`` on commit 2e017a5. Most of the powered-down
current is the trickle, drawn from VB1 (7.5 to 12.2 nA). The follower's bias adds 30 to 42 nA
to the active current, against the old VCAS diode (the same bench on commit 131f495).

Curves
------

.. figure:: datasheet_inl.png

   Held OLED current and endpoint INL against code at every corner, every leaf and the pixel
   extracted (inl bench of the run above).

.. figure:: datasheet_settle.png

   Step from code 63 to code 1 into the loaded data line at every corner, with the 0.5 LSB
   band, every leaf and the pixel extracted (settle bench of the run above). The spikes are the
   scan edges.

.. figure:: datasheet_wake.png

   Data current from the rise of EN after 2 ms off (woken at code 63, and at code 0 with full
   scale in DUMP), after 10 us off, and after 2 ms off at the end of a black line, every leaf
   extracted (wake bench of the run above).

.. figure:: datasheet_startup.png

   Data current at code 63 from a supply ramp with EN high, every node starting at zero,
   every leaf and the pixel extracted (first case of the startup bench of the run above).

Model
-----

rtl/emedac_channel_model.sv is a real-number model of the channel and its pixel for the logic's
benches and for runs too long for transistors. It reads like its equations:

- the programmed data current is I = LSB (w0 D0 + w1 D1 + ... + w5 D5), with each bit's own
  measured weight
- after a code step it moves from its old value to I with one time constant, tau
- after EN rises it starts from zero and enters the 0.5 LSB band of full scale exactly one
  wake-up time later (time constant T_wake / ln 126); a power-down longer than the 2 ms hold
  makes this a cold start, with the start-up time in place of T_wake
- the pixel holds the data current at the rise of SCAN_N, divided by its ratio

The bench ``model`` sets these numbers from transistor runs at the corner it runs at. It runs
the weights deck (each bit alone, then a code-63 line through the pixel for the ratio), the
settle, wake and inl decks, takes tau as the 63-to-1 settling time over ln 124 (62 LSB down to
0.5 LSB) and the wake-up time as the wake row's figure, runs the model over the inl deck's 64
codes in Icarus, and prints the largest difference of the held currents in LSB.

.. list-table:: Model parameters at typical (``model`` bench of the run above, every leaf and the pixel extracted)
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - From
   * - LSB
     - 99.87 nA
     - sum of the bit currents over 63
   * - w0 to w5
     - 0.9895, 2.0009, 4.0012, 8.0020, 16.003, 32.004
     - each bit alone, over the LSB
   * - tau
     - 0.397 us
     - 63-to-1 settling of 1.914 us
   * - T_wake
     - 1.463 us
     - wake bench, worst of its four cases
   * - pixel ratio
     - 101.61
     - data current over held current at code 63

The model matches the transistors within 0.111 LSB, worst at code 0. There the inl bench reads
0.109 nA of light in its window, a few microseconds after a code-63 line: the OLED's own 20 fF
discharging through it, which the model leaves out. The pixel holds black itself (black bench).
Elsewhere the model is within 0.077 LSB.

Mismatch
--------

Full scale under mismatch at typical has a sigma of 1.07% of its mean over the 30 seeds of the
sign-off run, and 1.34% (1.22% to 1.49% at 95% confidence) over 200 seeds in ``make
mismatch`` (doc/mismatch.rst, design ea7f42b with the pull-up). Over 100 seeds of the inl
bench no seed reads INL above 0.75 LSB (worst 0.392 LSB, mean 0.172 LSB), and the held full
scale spreads by 1.51%. The pixel ratio spreads by 0.589% over the same 100 seeds of the weights
deck.

.. figure:: full_scale_mismatch.png

   Data-line full scale over 200 mismatch seeds at typical, extracted core (``make mismatch``).

The model carries the many-column figures. ``make columns`` takes the spread of one array unit,
of the reference and of the pixel ratio from the 100 weights samples (seeds 10001 to 10100),
and then runs the model for 10,000 columns in Icarus (seed 1), each with its 63 units drawn
from that spread.

.. list-table:: Many-column run (``make columns``, 2026-12-22, weights samples of design ea7f42b)
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Transistor samples of the weights deck (extracted core and pixel)
     - 100 (seeds 10001 to 10100)
   * - Sigma of one array unit
     - 1.32%
   * - Sigma of the reference (LSB of the whole column)
     - 1.38%
   * - Sigma of the pixel ratio
     - 0.59%
   * - Sigma of the data-line full scale over the samples
     - 1.39%
   * - Model columns
     - 10,000 (seed 1)
   * - Columns with INL within 0.75 LSB
     - 100.00%
   * - INL median, 99th percentile, worst
     - 0.076, 0.163 and 0.218 LSB
   * - Held full scale, mean and sigma
     - 62.06 nA, 1.50%

.. figure:: column_inl.png

   Endpoint INL of 10,000 model columns, with units drawn from the transistor run (model).

.. figure:: column_full_scale.png

   Held OLED current at code 63 of the same columns (model).

The model's columns carry the pixel's mismatch as a gain, through its ratio. On transistors
the inl bench under mismatch agrees: the INL of a seed no longer follows its held full-scale
error, so the pixel adds no bow of its own.

Layout
------

.. figure:: emedac_channel_layout.png

   The assembled channel emedac_channel, 368.6 by 99.9 um (Magic, layout/emedac_channel.tcl):
   the control on the left, the core at the bottom, the steering over it and the precharge at
   the top right.

The channel is a hard macro of four drawn cells. The control sits left of the core behind a
channel of vertical Metal4 straps, the steering lies over the core with each tail rising from
its bus straight into its slice, and the precharge sits on the steering's DATA pin. The macro's
own wiring uses Metal3 and Metal4. Metal5 and TopMetal1 appear only in the MIM capacitors of the
control and the precharge. build/layout/emedac_channel.lef is its abstract for placement
(origin at the lower left corner, CLASS BLOCK).

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Script
     - Size (um)
     - Area (um2)
   * - emedac_dac
     - layout/emedac_dac.tcl
     - 270.2 x 48.5
     - 13,098
   * - emedac_steer
     - layout/emedac_steer.tcl
     - 270.2 x 19.0
     - 5,133
   * - emedac_control
     - layout/emedac_control.tcl
     - 86.0 x 96.0
     - 8,256
   * - emedac_precharge
     - layout/emedac_precharge.tcl
     - 13.8 x 15.8
     - 218
   * - emedac_channel (macro)
     - layout/emedac_channel.tcl
     - 368.6 x 99.9
     - 36,835
   * - emedac_pixel (own cell)
     - layout/emedac_pixel.tcl
     - 45.0 x 45.0
     - 2,025

.. list-table:: Macro pins
   :header-rows: 1

   * - Edge
     - Pins
     - Layer
   * - top
     - D0 to D5 (x = 25.5 + 27 k um from the core's origin), SCAND_N, DUMP, DATA
     - Metal4
   * - left
     - VDD, VDDL, EN
     - Metal4 (VDD), Metal3
   * - bottom
     - VSS, VB1
     - Metal4

The macro's origin in the LEF is its lower left corner, 113.3 um left of and 5.0 um below the
core's origin. Every cell passes the kit's KLayout DRC deck with no error and matches its
netlist in LVS, and the macro matches spice/emedac_channel.spice with its four leaves
(``signoff run signoff/emedac_channel.toml``). The control's held lines VBNT, VBNA and VBN, its
NOD1, the diode node VCASD and the cascode bias VCAS run between VSS shields, because a few
femtofarads from the release delay's nets moved the bias by millivolts when the hold switches
closed. VCASD carries only Q2's LSB current, so a charge coupled into it ends on VBN, and in the
steering it faces only its own devices, VBN and VSS. The pixel,
45 by 45 um, is shown under Pixel above, and the sequencer's routed layout from the ORFS flow
is 197 um square.

Known limits and open items
---------------------------

- Full scale falls by about 0.5% per kelvin at a fixed Vset, 7.26 uA at 0 C against 5.01 uA at
  70 C at typical, because the compensation leaves the mobility in. Through the shared
  reference it holds within 0.4% from 0 to 70 C.
- The shared reference is simulated on its schematics only, with the channels on theirs, and
  is not drawn. Its benches build the group from the cells, with the channels that are not
  measured reduced to what of them loads VB1; spice/emedac_group.spice, the netlist of the
  whole group, is not run by any bench, because a transient of eight whole channels from zero
  supply stopped with "timestep too small" at half of the corners. The crossings have not been
  run on the reference.
- The full-scale sigma through the reference is 1.77% at typical over 30 seeds, close to the
  specification's 2%; the channel alone gives 1.07%.
- Steady black is 10,000:1 or better against 63 nA at every corner (26,000:1 at fast), not
  100,000:1, which needs a change to the pixel (Leakage floor). The first black frame after a
  white line averages 4.7 to 6.3 pA, lit by the OLED's own capacitance.
- With the VCAS follower, INL at typical reads 0.136 LSB against 0.101 LSB with the old VCAS
  diode. The weights deck reads every bit within 1.1% of its binary weight, so the bow is in
  the pixel's held current. It has not been probed further.
- The replica in the reference keeps a copy of the channel's old VCAS diode, so its Q2 drains
  at about 1.6 V while a channel's Q2 drains into VCASD at about 2.2 V. Q2 is 40 um long, and
  full scale through the reference moved by -0.3% with the follower (6.284 against 6.304 uA at
  typical), as the channel's own full scale did.
- ``make mismatch``, ``make columns`` and ``make crossings`` have not been run since the VCAS
  follower, so their figures (Mismatch, and doc/crossings.rst) are of design ea7f42b. Of the
  crossings only the wake bench has been run on the present design (Power-down and wake).
- In black P1's stack holds up to VDD + 1.5 V from its gate to the anode, which was not checked
  against the kit's voltage ratings.
- After a cold start the channel ignores a falling EN for about 140 us (190 us at slow).
- The pixel has no substrate tap of its own.
- The precharge's flag filter lets a code pass through 0 for about 50 ns without pulling the
  pixel up, and only a 2 ns skew has been simulated.
