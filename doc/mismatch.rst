Mismatch
========

Full scale is set by the reference pair Q1 and Q2, the LSB diode MN0 and the trickle sink, so
local mismatch in these few devices moves the whole transfer. The plan budgeted a full-scale
sigma of 1.0%, against the specification's limit of 2%. Every array unit is a separate instance
and draws its own mismatch, and so do the pixel devices, so the INL bench under mismatch shows
the steps of the array and any bend of the pixel mirror together.

CI holds the full-scale sigma over 30 seeds (1 to 30). We run two longer sweeps outside CI with
``make mismatch``: full_scale at 200 seeds of another draw, and the inl bench at 30 seeds. The
inl bench takes about 100 s a run, which is too long for CI. The inl bench is run through
sweeps/mismatch.toml, which adds one row (``inl_mismatch``) so that signoff draws the seeds. It
holds each sample to the specification's 0.75 LSB, although the specification holds INL at the
corners and not under mismatch.

Run
---

``python3 -m measure.mismatch`` reads the samples that signoff leaves under build/mismatch,
writes build/mismatch/summary.txt and draws the histogram below from the same values.

.. list-table::
   :widths: 20 80

   * - Command
     - ``make mismatch``, which runs
       ``signoff sim sweeps/mismatch.toml full_scale --corner typical --samples 200 --seed 1 -j 3``
       and ``signoff sim sweeps/mismatch.toml inl --corner typical --samples 30 --seed 1 -j 3``
   * - Date
     - 2026-12-21
   * - Design
     - commit ``591e303c8849dc1639b8a0e6b2c205baec91fe8f``
   * - Netlists
     - schematic, netlisted from xschem (emedac_pixel, emedac_dac, emedac_control,
       emedac_precharge)
   * - Seeds
     - 10001 to 10200 for full_scale, 10001 to 10030 for inl
   * - Wall time
     - 19 min 54 s with three runs at a time (full_scale about 2 min, inl about 18 min)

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
     - 0.0895 uA
   * - Sigma over mean
     - 1.418%
   * - 95% interval of sigma over mean
     - 1.291% to 1.572%
   * - Least and greatest
     - 6.067 uA and 6.590 uA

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
     - 1.294 LSB (seed 10004)
   * - Mean INL
     - 0.456 LSB
   * - Samples above 0.75 LSB
     - 4
   * - INL without mismatch, same run
     - 0.119 LSB
   * - Held code-63 OLED current, mean and sigma
     - 61.35 nA and 3.76 nA
   * - Held code-63 OLED current, least and greatest
     - 53.20 nA and 70.13 nA
   * - Correlation of INL with the size of the held full-scale error
     - 0.911

Four of the 30 seeds miss 0.75 LSB:

.. list-table::
   :header-rows: 1

   * - Seed
     - INL
     - Held code-63 current
   * - 10004
     - 1.294 LSB
     - 53.35 nA
   * - 10005
     - 0.807 LSB
     - 66.44 nA
   * - 10006
     - 1.202 LSB
     - 53.20 nA
   * - 10012
     - 1.201 LSB
     - 70.13 nA

In the worst seeds the error is a smooth bow across the lower half of the range (-1.29 LSB at
code 23 in seed 10004, -1.20 LSB at code 28 in seed 10006). The steps at the bit carries from 15
to 16 and from 47 to 48 are 0.01 and 0.08 LSB in seed 10004, and 0.11 and 0.19 LSB in seed
10006, as the inl bench prints them code by code. The array adds tenths of an LSB at its
carries, but the bow of more than 1 LSB comes from elsewhere.

The held code-63 current spreads 6.1% (sigma over mean) while the data-line full scale spreads
1.4%, and the INL of a seed follows the size of its held full-scale error. This points at the
pixel mirror. P1 is a single 0.5u/2u device (1 um2) against P2's 50u/2u in 100 fingers, and a
threshold offset between them gives a gain that changes as the pixel moves from weak inversion
at code 1 (1 nA a finger) towards moderate inversion at code 63. We have not yet confirmed this
with a run that draws mismatch in the pixel alone. The plan's INL budget has no item for pixel
mismatch.

Note that three of these seeds (10004, 10006 and 10012) also hold a code-63 current outside the
56.7 to 69.3 nA window of the ``held_full_scale_typical`` row, which the specification holds
without mismatch. The design failures list this case.
