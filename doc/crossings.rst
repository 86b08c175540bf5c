Crossings of the operating ranges
=================================

The locked corners pair process with supply and temperature in the usual way: slow silicon at
low supply and 70 C, fast silicon at high supply and 0 C, and slow silicon at low supply and
0 C (slow_cold). The specification's ranges (3.0 to 3.6 V and 0 to 70 C), together with the
kit's process and passive corners, allow other pairings, and some of them stress a block harder
than any locked corner. We run each block's shortest bench once at these crossings with
``make crossings``, outside CI.

Crossings
---------

The crossings are [[corner]] entries of sweeps/crossings.toml, which includes
signoff/emedac.toml and so every row of the specification. It sits outside signoff/ because CI
runs ``signoff run`` on every configuration there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - VDDL
     - Temperature
     - Passives
     - Benches
   * - fast_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 70 C
     - bcs
     - every block
   * - slow_hot_high
     - ss
     - 3.6 V
     - 1.32 V
     - 70 C
     - wcs
     - every block
   * - fast_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 0 C
     - wcs
     - every block
   * - slow_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - 70 C
     - bcs
     - every block
   * - sf_cold_wide, sf_hot_wide
     - sf
     - 3.6 V
     - 1.08 V
     - 0 C, 70 C
     - typical
     - wake
   * - sf_cold_narrow, sf_hot_narrow
     - sf
     - 3.0 V
     - 1.32 V
     - 0 C, 70 C
     - typical
     - wake
   * - fs_cold_wide, fs_hot_wide
     - fs
     - 3.6 V
     - 1.08 V
     - 0 C, 70 C
     - typical
     - wake
   * - fs_cold_narrow, fs_hot_narrow
     - fs
     - 3.0 V
     - 1.32 V
     - 0 C, 70 C
     - typical
     - wake

fast_wcs and slow_bcs are the fast and slow corners with their passives swapped. The skewed
processes (sf is slow NMOS with fast PMOS) matter most to the level-shifting hold latch, whose
NMOS pull-downs are driven from VDDL against PMOS loads on VDD, and to the hold sequence, whose
delays are set by NMOS and PMOS edges in turn. The wide supplies give the latch its largest
level shift, and the narrow ones give the hold sequence its least headroom.

Each block is run on its shortest bench:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Transient
     - Rows
   * - Reference pair and array
     - full_scale
     - 20 us
     - full_scale_typical, full_scale_slow, full_scale_fast
   * - Precharge and data line
     - settle
     - 72 us
     - settle
   * - Pixel
     - pixel
     - 210 us
     - pixel_sampling, pixel_code1_after_black
   * - Hold latch and hold sequence
     - wake
     - 4.3 ms
     - wake, wake_first_line, wake_short_off
   * - Start-up of the reference
     - startup
     - 600 us
     - startup

The wake bench is the only one that takes the latch through a power-down and back, so it is
also the longest. The deamplification row sits on the channel bench with the sequencer in
d_cosim, which was not run at the crossings, so the pixel's ratio is not checked there.

Judging the rows
----------------

``signoff sim --corner`` judges every row of a bench at the corner it is given, including rows
that the specification holds only at named corners. The table keeps signoff's verdict for every
row that the specification holds at every corner. A row named for some corners is held at a
crossing only when the row fixes its own temperature and supply and the crossing has the
process of one of its corners. full_scale_fast is therefore held at fast_wcs and at
fast_hot_low (fast process at 27 C and 3.3 V), full_scale_slow at slow_bcs and slow_hot_high,
and full_scale_typical nowhere. Rows that are not held are listed as such, and the figure is
still shown.

Results
-------

``make crossings`` took 11 min 18 s with three runs at a time. The table was copied from
build/crossings/crossings.rst, which ``python3 -m measure.crossings`` writes from signoff's
logs. The design was at commit 72d92b9, whose circuits, benches and sign-off configuration are
those of 591e303.

Run: ``signoff sim sweeps/crossings.toml BENCHES --corner CROSSING --samples 0 -j 3`` on 2026-12-21, design at commit ``72d92b95a33b2782a8aac286ac41ad9789209b09``.
Netlists: Schematic of emedac_pixel, emedac_dac, emedac_control, emedac_precharge.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Bench
     - Figures
     - Rows
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - full_scale
     - | full_scale_ua 5.2823
       | full_scale_ua 6.6387 at temp=27 vdd=3.3
     - | full_scale_typical not held (held at typical only)
       | full_scale_slow not held (held at slow only)
       | full_scale_fast met (6.63869 uA at temp=27 vdd=3.3)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - settle
     - | settle_us 2.3459
     - | settle met (2.3459 us)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - pixel
     - | sampling_error_pct 1.553..2.8278
       | code1_after_black_lsb 0.021184
     - | pixel_sampling met (2.82782 %)
       | pixel_code1_after_black met (0.0211836 LSB)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - wake
     - | wake_us 5.0451
       | first_line_error_lsb 0.3177
       | short_off_wake_us 5.0207
     - | wake met (5.0451 us)
       | wake_first_line met (0.3177 LSB)
       | wake_short_off met (5.0207 us)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - startup
     - | startup_us 50.899
     - | startup met (50.8987 us)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - full_scale
     - | full_scale_ua 4.76
       | full_scale_ua 5.9847 at temp=27 vdd=3.3
     - | full_scale_typical not held (held at typical only)
       | full_scale_slow met (5.98467 uA at temp=27 vdd=3.3)
       | full_scale_fast not held (held at fast only)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - settle
     - | settle_us 3.1947
     - | settle met (3.1947 us)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - pixel
     - | sampling_error_pct 1.5735..2.2706
       | code1_after_black_lsb 0.06693
     - | pixel_sampling met (2.27065 %)
       | pixel_code1_after_black met (0.0669304 LSB)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - wake
     - | wake_us 6.4871
       | first_line_error_lsb 0.284
       | short_off_wake_us 6.4871
     - | wake met (6.4871 us)
       | wake_first_line met (0.284 LSB)
       | wake_short_off met (6.4871 us)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - startup
     - | startup_us 85.919
     - | startup met (85.9186 us)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - full_scale
     - | full_scale_ua 7.6612
       | full_scale_ua 6.6387 at temp=27 vdd=3.3
     - | full_scale_typical not held (held at typical only)
       | full_scale_slow not held (held at slow only)
       | full_scale_fast met (6.63869 uA at temp=27 vdd=3.3)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - settle
     - | settle_us 1.6211
     - | settle met (1.6211 us)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - pixel
     - | sampling_error_pct 2.0627..2.8227
       | code1_after_black_lsb 0.0029345
     - | pixel_sampling met (2.82274 %)
       | pixel_code1_after_black met (0.00293451 LSB)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - wake
     - | bench failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.50187e-05, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log
     - | wake failed (not measured: 1 of 1 runs gave no value: at fast_wcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.50187e-05, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log)
       | wake_first_line failed (not measured: 1 of 1 runs gave no value: at fast_wcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.50187e-05, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log)
       | wake_short_off failed (not measured: 1 of 1 runs gave no value: at fast_wcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.50187e-05, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - startup
     - | startup_us 55.125
     - | startup met (55.125 us)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - full_scale
     - | full_scale_ua 4.7518
       | full_scale_ua 5.9847 at temp=27 vdd=3.3
     - | full_scale_typical not held (held at typical only)
       | full_scale_slow met (5.98467 uA at temp=27 vdd=3.3)
       | full_scale_fast not held (held at fast only)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - settle
     - | settle_us 2.5784
     - | settle met (2.5784 us)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - pixel
     - | sampling_error_pct 1.6854..2.7045
       | code1_after_black_lsb 0.034824
     - | pixel_sampling met (2.70449 %)
       | pixel_code1_after_black met (0.034824 LSB)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - wake
     - | wake_us 6.4039
       | first_line_error_lsb 0.2659
       | short_off_wake_us 6.4032
     - | wake met (6.4039 us)
       | wake_first_line met (0.2659 LSB)
       | wake_short_off met (6.4032 us)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - startup
     - | startup_us 82.21
     - | startup met (82.2095 us)
   * - sf_cold_wide
     - sf
     - 3.6 V, VDDL 1.08 V
     - 0 C
     - typical
     - wake
     - | wake_us 4.1876
       | first_line_error_lsb 0.2496
       | short_off_wake_us 4.1525
     - | wake met (4.1876 us)
       | wake_first_line met (0.2496 LSB)
       | wake_short_off met (4.1525 us)
   * - sf_cold_narrow
     - sf
     - 3.0 V, VDDL 1.32 V
     - 0 C
     - typical
     - wake
     - | wake_us 4.2031
       | first_line_error_lsb 0.1752
       | short_off_wake_us 4.1948
     - | wake met (4.2031 us)
       | wake_first_line met (0.1752 LSB)
       | wake_short_off met (4.1948 us)
   * - sf_hot_wide
     - sf
     - 3.6 V, VDDL 1.08 V
     - 70 C
     - typical
     - wake
     - | wake_us 5.692
       | first_line_error_lsb 0.3402
       | short_off_wake_us 5.692
     - | wake met (5.692 us)
       | wake_first_line met (0.3402 LSB)
       | wake_short_off met (5.692 us)
   * - sf_hot_narrow
     - sf
     - 3.0 V, VDDL 1.32 V
     - 70 C
     - typical
     - wake
     - | wake_us 5.7504
       | first_line_error_lsb 0.2595
       | short_off_wake_us 5.731
     - | wake met (5.7504 us)
       | wake_first_line met (0.2595 LSB)
       | wake_short_off met (5.731 us)
   * - fs_cold_wide
     - fs
     - 3.6 V, VDDL 1.08 V
     - 0 C
     - typical
     - wake
     - | wake_us 4.1989
       | first_line_error_lsb 0.2557
       | short_off_wake_us 4.172
     - | wake met (4.1989 us)
       | wake_first_line met (0.2557 LSB)
       | wake_short_off met (4.172 us)
   * - fs_cold_narrow
     - fs
     - 3.0 V, VDDL 1.32 V
     - 0 C
     - typical
     - wake
     - | wake_us 4.194
       | first_line_error_lsb 0.1777
       | short_off_wake_us 4.1738
     - | wake met (4.194 us)
       | wake_first_line met (0.1777 LSB)
       | wake_short_off met (4.1738 us)
   * - fs_hot_wide
     - fs
     - 3.6 V, VDDL 1.08 V
     - 70 C
     - typical
     - wake
     - | wake_us 5.6842
       | first_line_error_lsb 0.3778
       | short_off_wake_us 5.6842
     - | wake met (5.6842 us)
       | wake_first_line met (0.3778 LSB)
       | wake_short_off met (5.6842 us)
   * - fs_hot_narrow
     - fs
     - 3.0 V, VDDL 1.32 V
     - 70 C
     - typical
     - wake
     - | wake_us 5.7296
       | first_line_error_lsb 0.2745
       | short_off_wake_us 5.7285
     - | wake met (5.7296 us)
       | wake_first_line met (0.2745 LSB)
       | wake_short_off met (5.7285 us)

Every row held at a crossing is met, except the three wake rows at fast_wcs. There the wake
bench did not finish. ngspice stopped at 75.02 us, just after the enable falls, with "timestep
too small" on the OLED diode, so the rows wake, wake_first_line and wake_short_off have no
figure and count as failed. The same deck (build/crossings/fast_wcs/spec/wake/fast_wcs/run.sp,
schematic netlists), rerun directly in ngspice with reltol=1e-4 added to its options, finished
with a wake of 3.80 us, a first line within 0.31 LSB and 3.74 us after the shortest power-down.
With its own options and cap_bcs in place of cap_wcs it finished with 3.71 us. This points at
ngspice's time-step control rather than at the latch, but the rows stay failed at this crossing
until the sign-off options change. The design failures list it.

Away from 27 C and 3.3 V the data-line full scale runs from 4.75 uA (slow_bcs) to 7.66 uA
(fast_wcs), which is -25% to +21% against 6.31 uA at typical. No row holds full scale there,
because the 20% rows are held at 27 C and 3.3 V, where all four full crossings are met (5.98 uA
to 6.64 uA). The figures show how far the white level moves with temperature while Vset stays
fixed. The passives do not move it (6.6387 uA at 27 C and 3.3 V at both fast_hot_low and
fast_wcs).

The slowest figures are all at slow_hot_high: a settle of 3.19 us, a wake of 6.49 us and a
start-up of 85.9 us, against limits of 30 us, 10 us and 500 us. At the skewed crossings the
wake runs from 4.15 us to 5.75 us with the first line within 0.38 LSB, so the latch flips with
slow NMOS pull-downs from VDDL 1.08 V against fast PMOS loads on 3.6 V at 0 C.
