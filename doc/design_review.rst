Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases
by hand. A second reading of the plan found two more cases (S1 and S2), which were simulated
once the channel existed. The table keeps each case with its fix and the run that covers it.
Results are from ``signoff run signoff/emedac.toml`` on 2026-12-21 at commit 87b99b3, with the
core emedac_dac extracted from its layout and the other cells on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at typical
   * - R1
     - Single-ended bit switches take units in and out of saturation, so a code-0 line before
       code 63 puts about 0.7 pC on the array gate line and the held code-63 current reads
       about 8 LSB high.
     - serious
     - Every bit steers its units between a DATA cascode and a DUMP cascode, driven by D and
       its skewed inverse, so every unit stays saturated at every code.
     - inl bench (codes 0, 63, 1, 62, ...); channel bench (code-0 line before code 63); wake
       bench cases 1 and 2
     - INL 0.119 LSB; held full scale 61.66 nA; wake 4.19 us
   * - R2
     - A power gate at Q2's source kicks NOD1 by about 0.2 V at wake, and the hold switch
       closes on a starved MN0.
     - serious
     - Q2's source and well stay on VDD and the power gate sits in Q2's drain branch. The hold
       switches open before the branch is cut and close after a delay that tracks the LSB
       current.
     - wake bench at every corner, NOD1, VBN and VBNA written with case 1
     - wake 4.19 us (3.18 to 6.15 us over the corners)
   * - R3
     - Powered down at code 63 with nothing cutting the cascodes, the array keeps sinking
       several microamps through the precharge.
     - serious
     - The latch clamps VCAS to VSS while powered down, which cuts data and dump current for
       any code.
     - supply bench, powered down at D = 63 and at D = 0, read 1 ms after EN falls
     - 10.02 nA and 10.01 nA, VB1 included (T1)
   * - R4
     - Read literally, the sequencer raises EN too late when a group ends less than a wake-up
       time before the next one, and after reset a group early in the period gets no rise.
     - serious
     - EN is high from start minus 250 clocks to the group's end, modulo the period, stays
       high across short gaps, and stays high after reset until the first SYNC. A power-down
       ends after at most 49,500 clocks, so the longest period keeps within the 2 ms hold.
     - sequencer bench (``sequencer`` command bench, rows sequencer_bench and
       sequencer_reset): gaps of 249 to 501 clocks, starts of 0, 100, 249 and 250, a
       zero-length group, SYNC early and late, reset mid-group and the longest period, with
       the channel model at the worst wake and start-up times; channel bench over two groups
     - failures = 0 over 21 cases and 460,905 clocks, 55 group starts within 0.5 LSB;
       reset_unknowns = 0 over 6,000 clocks (``signoff sim``, commit 77b6877); held full
       scale 61.66 nA
   * - R5
     - A start-up that releases with VBN near zero leaves the loop in weak inversion for
       milliseconds at slow_cold.
     - serious
     - The start-up senses the held line VBNA, releases near 0.55 V and is powered only while
       enabled.
     - startup bench at every corner, VBNA written
     - 53.8 us (94.3 us at slow) from every node at zero; the time constant is not fitted
       from the tail yet
   * - R6
     - The sigma budget left out the loop gain on MN0 and the pair's width mismatch, so a
       30-sample estimate reads above 2% about one seed in six.
     - serious
     - MN0 is four units, two in series by two in parallel, and the pair is 2u/40u.
     - full_scale_sigma row, 30 fixed seeds; ``make mismatch`` with 200 seeds
     - 1.07%; 1.343% over 200 seeds (1.223% to 1.489% at 95%)
   * - R7
     - After SCAND_N rises, P2 leaves saturation and takes charge from N1, so the held current
       is two thirds of the programmed one.
     - serious
     - P2 is 100 fingers of P1's width at L = 2 um, and Cstg (7.35 pF) is about 16 times P2's
       gate capacitance.
     - pixel bench at codes 1, 16 and 63 at every corner (row pixel_sampling, at most 5%)
     - 1.91%, 2.54% and 2.82% (3.41% at fast)
   * - S1
     - Waking Q2 kicks NOD1 down, and a hold switch that closes about 4 us after EN, before
       NOD1 has recovered, lifts VBNA. Full scale then rises by about 2 LSB and recovers with
       a 22 us time constant, while a wake time taken at first entry into the band passes.
     - serious
     - The hold switches close about 16 us after EN at typical (20 us at slow), while the
       array runs from the held VBNA. The hold gate rises slowly and a dummy gives back the
       switch charge. The wake time is the last entry into the band over the whole first
       line (10 us plus 34.72 us).
     - wake bench at every corner; project row wake_first_line (error from the group start to
       the end of the first line, at most 0.5 LSB)
     - wake 4.19 us; first line within 0.235 LSB (0.235 to 0.301 LSB over the corners)
   * - S2
     - With a gap of 251 clocks the sequencer drops EN for one clock, shorter than the latch
       and the release delay can handle, and the first line is sampled 1 LSB or more low.
     - serious
     - EN falls only when it will stay low for at least 250 clocks (MIN_OFF_CYCLES), which
       fully resets the latch and the delay at every corner.
     - wake bench case 3 (10 us off), project row wake_short_off; sequencer bench
       (``sequencer`` command bench, rows sequencer_bench and sequencer_reset) with gaps of
       249, 250, 251, 499, 500 and 501 clocks, where every power-down must last 250 clocks
     - 4.13 us (3.07 to 5.97 us over the corners); failures = 0 and reset_unknowns = 0 over
       21 cases and 460,905 clocks

A review of the first cut on transistors found four more cases (T1 to T4). Their results are
from the same sign-off run, and the figures in parentheses from ``signoff sim
signoff/emedac.toml BENCH --corner typical`` on the schematic netlists before the core was
drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at typical
   * - T1
     - The supply bench left out VB1, which keeps the trickle running while the channel is
       powered down, so both supply figures read about 10 nA low.
     - moderate
     - The supply bench adds the current of VB1's source to those of VDD and VDDL in both
       figures. The trickle stays on while powered down, because it holds NOD1 for the wake.
     - supply bench (rows powered_down_current and active_current)
     - powered down 10.02 nA, active 7.00 uA (10.31 nA and 7.00 uA on the schematic core,
       VB1 10.23 nA of the first)
   * - T2
     - The inl bench read code 0 in its first line, straight from the operating point with N1 at
       VDD, so the endpoint at code 0 held 0.3 pA instead of a real black.
     - moderate
     - A code-63 line is programmed before the scan, so every code, code 0 included, follows a
       programmed line.
     - inl bench at every corner
     - 0.119 LSB (was 0.218 LSB), code 0 holds 0.141 nA
   * - T3
     - The open case of a black pixel programmed to code 1 read as a general failure. Only a pixel
       whose N1 still sits at VDD, as after power-up, misses code 1 in one line. After a
       programmed black line it holds within 0.02 LSB.
     - minor
     - The failure note is narrowed, and the pixel bench programs code 1 after a black line.
     - pixel bench at every corner, project row pixel_code1_after_black (at most 0.5 LSB)
     - 0.008 LSB (0.994 nA against 1.002 nA), 0.067 LSB at slow
   * - T4
     - The start-up bench was the one bench whose operating point converged only through
       ngspice's transient fallback, so the start-up row rested on an unstated state.
     - moderate
     - The bench starts from every node at zero (uic), with VDD, VDDL, VB1 and the pixel supply
       ramped from zero.
     - startup bench at every corner
     - 53.8 us with the core extracted (11.7 us on the schematic core, 40.4 us from the
       fallback state)

The pixel held at VDD since power-up and then programmed at code 1, long open, is closed by the
rebuilt pixel (C5 below and row pixel_code1_after_powerup).

Second plan
-----------

A reading of the signed-off channel found F1 to F3, and a review of the second plan found C1 to
C5. F2, C1, C2 and C4 belong to the shared reference with its white-level setting, and their
results are from ``signoff run signoff/emedac_reference.toml`` on the design of commit 008c59c,
every cell on its schematic. The other results are from ``signoff run
signoff/emedac.toml`` at commit 9cdda21, with the core and the pixel extracted and the other
cells on their schematics, and from ``make mismatch`` of doc/mismatch.rst, which ran on design
ea7f42b with the black pull-up.
The channel and supply benches at typical stopped at their operating point in that run and
come from ``signoff sim`` at commit c56fae7, which starts them at code 63.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - With EN rising after the supplies, the start-up lets go of the hold at VBNA 0.64 V,
       below the settled 0.795 V, the hold freezes the low line, and the release delay runs
       off it five times slow. After an early power-down the data current sits at 1.16 uA for
       about 100 us.
     - serious
     - A latch set by the start-up's first pulse keeps the hold closed until power-down, the
       release delay runs off the live VBN, and a start-up timer (about 140 us at typical)
       defers a power-down that comes before the loop has settled.
     - startup bench with a late enable and an early power-down, both against a settled run,
       every corner (rows startup and early_wake)
     - startup 87.1 us, early wake 4.61 us (worst 115.0 us and 6.41 us at slow)
   * - F2
     - A drop on VDD that VB1 does not share moves full scale by 0.54 LSB per mV.
     - serious
     - The shared reference drives VB1 from its group's own VDD, with a rail rule.
     - reference_dc bench, the group's VDD (reference and channels) stepped by 100 mV towards
       3.3 V, every corner (row reference_supply_step); the datasheet's rail rule
     - covered: 0.032 to 0.041 LSB; rail of at least 13.8 um of Metal5 for eight channels at
       96.9 um
   * - F3
     - P1 against P2 gives a pixel-ratio sigma of 4.9% and an INL bow above 0.75 LSB in 2 of
       30 seeds.
     - serious
     - P1 and P2 are built from one 0.82u/3.27u unit, ten in series and ten in parallel,
       interleaved in one n-well with dummies.
     - ``make mismatch``: inl bench and weights deck over 100 seeds at typical
     - no seed of 100 above 0.75 LSB, worst 0.392 LSB; pixel-ratio sigma 0.589%
   * - C1
     - A per-channel Vset cell gated with the enable lets NOD1 rise while powered down, so the
       current is back in band only about 37 us after EN.
     - serious
     - One reference drives the group's VB1 line, and the trickles keep running while
       channels are off.
     - white_load bench, channel 0 woken while channel 1 and six reduced channels run, every
       corner (row neighbour_wake, 100 ns running mean)
     - covered: at most 0.027 LSB
   * - C2
     - A white level changed while a channel is powered down leaves its held VBNA at the old
       level, so its first line is 1 LSB or more off.
     - serious
     - W is double-buffered and loaded at SYNC, and the sequencer keeps the group awake for a
       fixed settling time after a load.
     - sequencer bench with a W load while a group is off, an unchanged load and a reset between
       write and SYNC; white_load bench, W from 0 to 15 with channel 0 off across the load, every
       corner (rows white_load_wake and white_load_first_line)
     - covered: wake 3.1 to 4.2 us, first line within 0.29 LSB; settling after the load 83 to
       109 us against a 200 us window
   * - C3
     - A held full-scale sigma of 1.5% cannot be met with a 5 by 20 split, because the data
       line already takes 1.34%.
     - serious
     - The pixel ratio gets its own budget of 0.7%, and the held full scale 1.6% as a
       root-sum-square. The pixel is split 10 by 10.
     - ``make mismatch``: pixel ratio from the weights deck, held full scale from the inl bench
     - pixel ratio 0.589% (0.518% to 0.685%); held full scale 1.51% (1.33% to 1.75%)
   * - C4
     - Mismatch on the way from I0 to Vset reaches full scale about 2.4 times, so a reference of
       channel-sized devices passes the 2% sigma.
     - serious
     - Replica devices four times the channel's area, and a locked sigma row through the
       reference.
     - reference_full_scale_sigma, 30 seeds at typical, mismatch in the reference and the
       channel
     - covered: 1.77%, against 1.07% for the channel alone
   * - C5
     - P3 (0.3u/0.45u) leaks 4.85 pA at ff and 70 C, so full white falls by many LSB within a
       frame, which the code-1 stretch row cannot see.
     - serious
     - P3 is 0.3u/2u and Cstg 2.4 pF, and the hold bench also holds code 63.
     - hold bench at codes 1 and 63 over 16.7 ms at 70 C, every process corner (stretch row
       hold_drift, project row hold_drift_full_white)
     - code 63: 0.29 LSB (0.62 LSB at fast); code 1: 0.012 LSB (0.033 LSB at fast)

Third plan: true black
----------------------

A reader with no part in the design read the third plan against the landed circuit and its
benches, with short decks of their own on the extracted pixel, and found B1 to B6. Results
are from ``signoff sim signoff/emedac.toml BENCH --corner CORNER`` at commit ea7f42b, one bench
at one corner, with the core and the pixel extracted and the other cells on their schematics;
the sign-off run named in the datasheet agrees with them. The corners are typical, slow, fast
and slow_cold, in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - B1
     - A black line, then code 1: with the pull-up on through the gap, DATA and N1 enter the
       next line at VDD, and 100 nA must slew 5.1 pF by 0.75 to 0.9 V; code 1 after black read
       0.79 to 0.97 LSB low.
     - serious
     - The pull-up conducts only while SCAND_N is low, and a gap sink of about 1 uA off VBN
       brings DATA down after a black line, where the NMOS precharge catches it.
     - pixel bench: code 1 after a black line, the first line after power-up and the first
       line after a wake with D = 0 before it, every corner (rows pixel_code1_after_black and
       pixel_code1_after_powerup); planted fault precharge_gap_sink_off
     - after black 0.008, 0.057, 0.003 and 0.008 LSB; after power-up and after the wake 0.080
       and 0.082, 0.097 and 0.144, 0.075 and 0.076, 0.086 and 0.084 LSB; with the sink's gate
       on VSS 0.976 LSB at typical
   * - B2
     - With N1 at VDD and the anode below 0 V, P1's last unit leaks about 2.4 pA at ff, 3.6 V
       and 70 C, above a 0.63 pA budget.
     - serious
     - The black row asks for 10,000:1 (6.3 pA). 100,000:1 needs P1's gate-drain voltage
       limited in the pixel, which is later work.
     - black bench at 70 C at every process corner (row black_level)
     - 0.409, 0.085, 2.401 and 0.085 pA
   * - B3
     - i(vcathode) read the diode element's whole current, so it counted the OLED's own
       discharge as light in black.
     - serious
     - The bench OLED is a DC diode beside its 20 fF, and the light is the diode's current.
       The row reads a steady black frame; the first black frame after white is a datasheet
       figure.
     - benches/setup.spice; black bench's second run (first black frame after a white line,
       frame average, 70 C)
     - 4.73, 4.70, 6.25 and 4.70 pA
   * - B4
     - Codes with no bit in common pass through 0 for the input skew and pulse the pull-up
       onto the newly selected pixel.
     - moderate
     - The all-zero flag is filtered for about 100 ns (48 to 108 ns over the corners) before
       it drives the pull-up.
     - pixel bench: code 1 to code 2 with bit 1 rising 2 ns after bit 0 falls (row
       pixel_skewed_step)
     - 0.004, 0.007, 0.003 and 0.003 LSB
   * - B5
     - gmin (1e-13 S) across the OLED carries 0.1 to 0.15 pA in black.
     - moderate
     - The black deck sets gmin to 1e-15 S and prints its floor beside the figure.
     - black bench, floor_pa
     - 0.001 pA at every corner
   * - B6
     - In black the anode sits below 0 V, under the range the documents gave.
     - minor
     - The datasheet gives the anode's range in black.
     - datasheet, Ports
     - -0.04 V at fast to -0.64 V at slow, at 70 C

Drawn channel: wake after a black last line
-------------------------------------------

A case met after the channel was signed off drawn. Its result is from the sign-off run named in
the datasheet, at typical, slow, fast and slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - W1
     - A group ending on code 0 powers down 3.7 us after the gap sink moves DATA, and the hold
       keeps the kick (22 to 43 us).
     - serious
     - VCAS follower
     - wake bench, case 4
     - 1.46, 2.40, 0.80 and 1.68 us
