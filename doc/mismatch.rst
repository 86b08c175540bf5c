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
writes build/mismatch/summary.txt and draws the histogram below from the same values.

.. list-table::
   :widths: 20 80

   * - Command
     - ``make mismatch``, which runs
       ``signoff sim sweeps/mismatch.toml full_scale --corner typical --samples 200 --seed 1 -j 3``,
       and the same for ``inl`` and ``weights`` with ``--samples 100``
   * - Date
     - 2026-12-22
   * - Design
     - commit ea7f42b, the first with the black pull-up, the gap sink and the flag filter in
       the precharge
   * - Netlists
     - emedac_dac and emedac_pixel extracted from their layouts (capacitance only), schematics
       of emedac_steer, emedac_control and emedac_precharge; the inl and weights samples of a
       seed come from one netlist, so they are the same draw of the same pixel
   * - Seeds
     - 10001 to 10200 for full_scale, 10001 to 10100 for inl and weights
   * - Wall time
     - 88 minutes with three runs at a time (5 for full_scale, 73 for inl and 10 for weights),
       beside ``make crossings`` and single benches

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

The precharge does not take part at code 63, and the figures are those of the run before the
pull-up to the last digit. The estimate is above the plan's 1.0% target, but even the top of its
interval is well inside the 2% limit. The ``full_scale_sigma`` row, judged by signoff in the same
run over the same 200 samples, was met.

.. image:: full_scale_mismatch.png
   :alt: Histogram of the data-line full scale at code 63 over 200 seeds at typical

INL
---

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 100
   * - Samples above 0.75 LSB
     - 0
   * - Worst INL
     - 0.392 LSB (seed 10095)
   * - Mean INL
     - 0.172 LSB
   * - INL without mismatch, same run
     - 0.104 LSB
   * - Held code-63 OLED light, mean and sigma
     - 61.96 nA and 0.935 nA
   * - Held full-scale sigma over mean
     - 1.51% (1.33% to 1.75% at 95%)
   * - Held code-63 OLED light, least and greatest
     - 59.08 nA and 63.95 nA
   * - Correlation of INL with the size of the held full-scale error
     - -0.02

Every seed is within 0.75 LSB. The mean INL fell from 0.300 LSB in the run before the rebuilt
pixel's shielding and the pull-up (design 52e8268) to 0.172 LSB, because code 0 is dark now and
no longer sets the endpoint. The worst seed, 10095, also has the highest pixel ratio of the 100
(102.98), and the next worst, 10001, reads 0.312 LSB. The INL of a seed does not follow its held
full-scale error.

The held full-scale sigma of 1.51% meets the 1.6% budget, although the top of its interval
does not.

Pixel ratio
-----------

All 100 weights samples converged at their operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 100
   * - Pixel ratio, mean
     - 101.50
   * - Pixel-ratio sigma over mean
     - 0.589% (0.518% to 0.685% at 95%)

The ratio is the data-line current over the held OLED light at code 63, so it holds the
mismatch of the pixel alone, apart from the small change of the ratio with the current that
the DAC's own spread brings. The sigma meets the 0.7% budget with its whole interval, against
4.86% for the first pixel (``make columns``, 2026-12-21).

The same samples feed ``make columns`` (2026-12-22, on these samples of design ea7f42b). Its
10,000 model columns, with units and ratio drawn from these spreads (unit 1.32%, reference
1.38%, ratio 0.59%), all keep INL within 0.75 LSB (median 0.076, 99th percentile 0.163, worst
0.218 LSB), and their held full scale spreads by 1.50%.
