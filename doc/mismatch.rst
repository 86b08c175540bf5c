Mismatch
========

Full scale is set by the reference pair Q1 and Q2, the LSB diode MN0 and the trickle sink, so
local mismatch in these few devices moves the whole transfer. The plan budgeted a full-scale
sigma of 1.0%, against the specification's limit of 2%. Every array unit is a separate instance
and draws its own mismatch, and so do the pixel's units, so the inl bench under mismatch shows
the steps of the array and any bend of the pixel mirror together. The pixel has budgets of its
own: a pixel-ratio sigma of at most 0.7% and a held full-scale sigma of at most 1.6%, the
root-sum-square of the ratio and the data line's 1.34%.

CI holds the full-scale sigma over 30 seeds (1 to 30). ``make mismatch`` runs three longer
sweeps outside CI at typical: full_scale at 200 seeds, and the inl bench and the weights deck at
the same 100 seeds. The inl bench takes about 100 s a run, which is too long for CI. It is run
through sweeps/mismatch.toml, which adds one row (``inl_mismatch``) so that signoff draws the
seeds and holds each sample to 0.75 LSB. The weights deck gives the pixel ratio of each seed,
the data-line current over the held OLED current at code 63.

Run
---

``python3 -m measure.mismatch`` reads the samples that signoff leaves under build/mismatch,
writes build/mismatch/summary.txt and draws the histogram below from the same values. The
histogram in doc/ was drawn again from the values of the run below by the current script, whose
title no longer names the netlists.

.. list-table::
   :widths: 20 80

   * - Command
     - ``make mismatch``, which runs
       ``signoff sim sweeps/mismatch.toml full_scale --corner typical --samples 200 --seed 1 -j 3``
       and ``signoff sim sweeps/mismatch.toml inl --corner typical --samples 30 --seed 1 -j 3``
   * - Date
     - 2026-12-21
   * - Design
     - commit ``a60aa35656288efccf3a8400fc5ad34fd16e154d``, whose circuits, benches and sign-off
       configuration are those of c5d0583 on main
   * - Netlists
     - emedac_dac extracted from its layout (capacitance only), schematics of emedac_pixel,
       emedac_steer, emedac_control and emedac_precharge
   * - Seeds
     - 10001 to 10200 for full_scale, 10001 to 10030 for inl
   * - Wall time
     - 14 min 50 s with three runs at a time

Full scale
----------

The interval is that of sigma from the chi-square distribution with 199 degrees of freedom,
divided by the sample mean. The mean is known to about 0.1% here, so its own spread is left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 200
   * - Mean
     - 6.312 uA
   * - Sigma
     - 0.0847 uA
   * - Sigma over mean
     - 1.343%
   * - 95% interval of sigma over mean
     - 1.223% to 1.489%
   * - Least and greatest
     - 6.069 uA and 6.518 uA

The estimate is above the plan's 1.0% target, but even the top of its interval is well inside
the 2% limit. The ``full_scale_sigma`` row, judged by signoff in the same run over the same 200
samples, was met.

.. image:: full_scale_mismatch.png
   :alt: Histogram of the data-line full scale at code 63 over 200 seeds at typical

INL
---

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 30
   * - Worst INL
     - 0.995 LSB (seed 10022)
   * - Mean INL
     - 0.363 LSB
   * - Samples above 0.75 LSB
     - 2
   * - INL without mismatch, same run
     - 0.119 LSB
   * - Held code-63 OLED current, mean and sigma
     - 62.12 nA and 2.90 nA
   * - Held code-63 OLED current, least and greatest
     - 56.10 nA and 67.47 nA
   * - Correlation of INL with the size of the held full-scale error
     - 0.773

Two of the 30 seeds miss 0.75 LSB, and a third comes close:

.. list-table::
   :header-rows: 1

   * - Seed
     - INL
     - Held code-63 current
   * - 10022
     - 0.995 LSB
     - 67.47 nA
   * - 10019
     - 0.946 LSB
     - 67.16 nA
   * - 10007
     - 0.747 LSB
     - 56.10 nA

In the worst seeds the error is a smooth bow across the lower half of the range (+0.98 LSB at
code 24 in seed 10022, +0.95 LSB at code 28 in seed 10019). The steps at the bit carries from
15 to 16, 31 to 32 and 47 to 48 are 0.15 LSB at most in these two seeds, as the inl bench
prints them code by code. The array adds a tenth of an LSB or so at its carries, but the bow of
nearly 1 LSB comes from elsewhere.

The held code-63 current spreads 4.7% (sigma over mean) while the data-line full scale spreads
1.3%, and the INL of a seed follows the size of its held full-scale error. This points at the
pixel mirror. P1 is a single 0.5u/2u device (1 um2) against P2's 50u/2u in 100 fingers, and a
threshold offset between them gives a gain that changes as the pixel moves from weak inversion
at code 1 (1 nA a finger) towards moderate inversion at code 63. We have not yet confirmed this
with a run that draws mismatch in the pixel alone. The plan's INL budget has no item for pixel
mismatch.

An earlier run of the same target on the schematic core (design 591e303) gave a full-scale
sigma over mean of 1.418% (1.291% to 1.572%), and an INL of 1.294 LSB at worst and 0.456 LSB on
average, with 4 of 30 seeds above 0.75 LSB and the same bow. A seed draws other devices once
the netlist changes, so the two runs are two draws and their seeds do not correspond.

Note that seed 10007 also holds a code-63 current just below the 56.7 to 69.3 nA window of the
``held_full_scale_typical`` row, which the specification holds without mismatch. The design
failures list the INL under mismatch.
