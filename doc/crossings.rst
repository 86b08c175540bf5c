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

The supply bench (2.16 ms) also takes the latch through power-downs, but its rows are held at
typical only, so the wake bench is the shortest whose rows judge the latch and the hold sequence
at a crossing. The deamplification row sits on the channel bench with the sequencer in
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

``make crossings`` took 10 min 57 s with three runs at a time. The table was copied from
build/crossings/crossings.rst, which ``python3 -m measure.crossings`` writes from signoff's
logs. The design was at commit ce8bc74, whose circuits, benches and sign-off configuration are
those of c5d0583 on main, with the core emedac_dac extracted from its layout.

Run: ``signoff sim sweeps/crossings.toml BENCHES --corner CROSSING --samples 0 -j 3`` on 2026-12-21, design at commit ``ce8bc74feed74ff43c1f6e0c7c62d6b0be9cc70b``.
Netlists: emedac_dac extracted from its layout (parasitics c); Schematic of emedac_pixel, emedac_steer, emedac_control, emedac_precharge.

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
     - | settle_us 2.3443
     - | settle met (2.3443 us)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - pixel
     - | sampling_error_pct 1.5508..2.8276
       | code1_after_black_lsb 0.020818
     - | pixel_sampling met (2.82757 %)
       | pixel_code1_after_black met (0.0208184 LSB)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - wake
     - | wake_us 4.5435
       | first_line_error_lsb 0.2582
       | short_off_wake_us 4.4286
     - | wake met (4.5435 us)
       | wake_first_line met (0.2582 LSB)
       | wake_short_off met (4.4286 us)
   * - fast_hot_low
     - ff
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - startup
     - | startup_us 65.381
     - | startup met (65.3806 us)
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
     - | settle_us 3.192
     - | settle met (3.192 us)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - pixel
     - | sampling_error_pct 1.5731..2.2718
       | code1_after_black_lsb 0.066428
     - | pixel_sampling met (2.27177 %)
       | pixel_code1_after_black met (0.0664275 LSB)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - wake
     - | wake_us 5.5458
       | first_line_error_lsb 0.2814
       | short_off_wake_us 5.5458
     - | wake met (5.5458 us)
       | wake_first_line met (0.2814 LSB)
       | wake_short_off met (5.5458 us)
   * - slow_hot_high
     - ss
     - 3.6 V, VDDL 1.32 V
     - 70 C
     - wcs
     - startup
     - | startup_us 101.73
     - | startup met (101.7319 us)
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
     - | settle_us 1.6197
     - | settle met (1.6197 us)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - pixel
     - | sampling_error_pct 2.0617..2.8226
       | code1_after_black_lsb 0.0028102
     - | pixel_sampling met (2.82264 %)
       | pixel_code1_after_black met (0.00281024 LSB)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - wake
     - | bench failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00215002, timestep = 2.5e-19: trouble with node "vb1", tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log
     - | wake failed (not measured: 1 of 1 runs gave no value: at fast_wcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00215002, timestep = 2.5e-19: trouble with node "vb1", tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log)
       | wake_first_line failed (not measured: 1 of 1 runs gave no value: at fast_wcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00215002, timestep = 2.5e-19: trouble with node "vb1", tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log)
       | wake_short_off failed (not measured: 1 of 1 runs gave no value: at fast_wcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00215002, timestep = 2.5e-19: trouble with node "vb1", tran simulation(s) aborted and 1 more; see build/crossings/fast_wcs/spec/wake/fast_wcs/run.log)
   * - fast_wcs
     - ff
     - 3.6 V, VDDL 1.32 V
     - 0 C
     - wcs
     - startup
     - | startup_us 37.002
     - | startup met (37.0023 us)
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
     - | settle_us 2.5764
     - | settle met (2.5764 us)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - pixel
     - | sampling_error_pct 1.6798..2.705
       | code1_after_black_lsb 0.034328
     - | pixel_sampling met (2.70496 %)
       | pixel_code1_after_black met (0.0343277 LSB)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - wake
     - | wake_us 6.0522
       | first_line_error_lsb 0.2414
       | short_off_wake_us 5.818
     - | wake met (6.0522 us)
       | wake_first_line met (0.2414 LSB)
       | wake_short_off met (5.818 us)
   * - slow_bcs
     - ss
     - 3.0 V, VDDL 1.08 V
     - 70 C
     - bcs
     - startup
     - | startup_us 94.757
     - | startup met (94.7565 us)
   * - sf_cold_wide
     - sf
     - 3.6 V, VDDL 1.08 V
     - 0 C
     - typical
     - wake
     - | wake_us 3.7073
       | first_line_error_lsb 0.202
       | short_off_wake_us 3.6029
     - | wake met (3.7073 us)
       | wake_first_line met (0.202 LSB)
       | wake_short_off met (3.6029 us)
   * - sf_cold_narrow
     - sf
     - 3.0 V, VDDL 1.32 V
     - 0 C
     - typical
     - wake
     - | wake_us 3.9831
       | first_line_error_lsb 0.1884
       | short_off_wake_us 3.8395
     - | wake met (3.9831 us)
       | wake_first_line met (0.1884 LSB)
       | wake_short_off met (3.8395 us)
   * - sf_hot_wide
     - sf
     - 3.6 V, VDDL 1.08 V
     - 70 C
     - typical
     - wake
     - | bench failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0042, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/sf_hot_wide/spec/wake/sf_hot_wide/run.log
     - | wake failed (not measured: 1 of 1 runs gave no value: at sf_hot_wide, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0042, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/sf_hot_wide/spec/wake/sf_hot_wide/run.log)
       | wake_first_line failed (not measured: 1 of 1 runs gave no value: at sf_hot_wide, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0042, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/sf_hot_wide/spec/wake/sf_hot_wide/run.log)
       | wake_short_off failed (not measured: 1 of 1 runs gave no value: at sf_hot_wide, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0042, timestep = 2.5e-19: trouble with oled-instance doled, tran simulation(s) aborted and 1 more; see build/crossings/sf_hot_wide/spec/wake/sf_hot_wide/run.log)
   * - sf_hot_narrow
     - sf
     - 3.0 V, VDDL 1.32 V
     - 70 C
     - typical
     - wake
     - | wake_us 5.3582
       | first_line_error_lsb 0.1908
       | short_off_wake_us 5.166
     - | wake met (5.3582 us)
       | wake_first_line met (0.1908 LSB)
       | wake_short_off met (5.166 us)
   * - fs_cold_wide
     - fs
     - 3.6 V, VDDL 1.08 V
     - 0 C
     - typical
     - wake
     - | wake_us 3.6224
       | first_line_error_lsb 0.228
       | short_off_wake_us 3.5307
     - | wake met (3.6224 us)
       | wake_first_line met (0.228 LSB)
       | wake_short_off met (3.5307 us)
   * - fs_cold_narrow
     - fs
     - 3.0 V, VDDL 1.32 V
     - 0 C
     - typical
     - wake
     - | wake_us 3.879
       | first_line_error_lsb 0.1325
       | short_off_wake_us 3.7651
     - | wake met (3.879 us)
       | wake_first_line met (0.1325 LSB)
       | wake_short_off met (3.7651 us)
   * - fs_hot_wide
     - fs
     - 3.6 V, VDDL 1.08 V
     - 70 C
     - typical
     - wake
     - | wake_us 4.6926
       | first_line_error_lsb 0.347
       | short_off_wake_us 4.6926
     - | wake met (4.6926 us)
       | wake_first_line met (0.347 LSB)
       | wake_short_off met (4.6926 us)
   * - fs_hot_narrow
     - fs
     - 3.0 V, VDDL 1.32 V
     - 70 C
     - typical
     - wake
     - | wake_us 5.1993
       | first_line_error_lsb 0.2315
       | short_off_wake_us 5.0634
     - | wake met (5.1993 us)
       | wake_first_line met (0.2315 LSB)
       | wake_short_off met (5.0634 us)

Every row held at a crossing is met, except the three wake rows at fast_wcs and at sf_hot_wide.
At both crossings the wake bench did not finish, because ngspice stopped with "timestep too
small". At fast_wcs it stopped at 2.150 ms, as the enable falls before the second case, on node
vb1. At sf_hot_wide it stopped at 4.200 ms, as the code steps from 0 to 63 before the third
case, on the OLED diode. The rows wake, wake_first_line and wake_short_off have no figure at
these two crossings and count as failed.

To see whether the latch or the simulator fails, the two decks that signoff wrote were rerun
directly in ngspice with changed options. These reruns are not part of the target.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Options
     - Result
   * - fast_wcs
     - sign-off options and reltol=1e-4
     - wake 3.27 us, first line within 0.28 LSB, 3.15 us after the shortest power-down
   * - sf_hot_wide
     - sign-off options and reltol=1e-4
     - stopped at 4.260 ms, as the enable rises after the shortest power-down, on the start-up
       node su
   * - sf_hot_wide
     - sign-off options and a 0.1 us maximum step
     - wake 4.86 us, first line within 0.31 LSB, 4.86 us after the shortest power-down

An earlier run of the same target on the schematic core (design 591e303) stopped only at
fast_wcs, at 75.02 us on the OLED diode, and finished at sf_hot_wide with a wake of 5.69 us.
The stops move with the netlist and the options, and each case finishes at some setting, so
they point at ngspice's time-step control at the enable and code edges of the wake bench
rather than at the latch. The rows stay failed at these crossings until the bench or the
sign-off options change, and the design failures list them.

Away from 27 C and 3.3 V the data-line full scale runs from 4.75 uA (slow_bcs) to 7.66 uA
(fast_wcs), which is -25% to +21% against 6.31 uA at typical. No row holds full scale there,
because the 20% rows are held at 27 C and 3.3 V, where all four full crossings are met (5.98 uA
to 6.64 uA). The figures show how far the white level moves with temperature while Vset stays
fixed. The passives do not move it (6.6387 uA at 27 C and 3.3 V at both fast_hot_low and
fast_wcs).

The slowest figures are a settle of 3.19 us and a start-up of 101.7 us at slow_hot_high, and a
wake of 6.05 us at slow_bcs, against limits of 30 us, 500 us and 10 us. At the skewed crossings
that finished, the wake runs from 3.62 us to 5.36 us with the first line within 0.35 LSB, so
the latch flips with slow NMOS pull-downs from VDDL 1.08 V against fast PMOS loads on 3.6 V at
0 C.
