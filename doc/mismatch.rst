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
     - ``make mismatch MISMATCH_JOBS=4``, which runs
       ``signoff sim sweeps/mismatch.toml full_scale --corner typical --samples 200 --seed 1 -j 4``,
       and the same for ``inl`` and ``weights`` with ``--samples 100``
   * - Date
     - 2026-12-22
   * - Design
     - commit 52e8268 for full_scale and inl: the rebuilt pixel drawn as in commit 0ae923b and
       the control before the start-up latch. The weights samples of that run are not used (see
       Pixel ratio below).
   * - Netlists
     - emedac_dac and emedac_pixel extracted from their layouts (capacitance only), schematics
       of emedac_steer, emedac_control and emedac_precharge
   * - Seeds
     - 10001 to 10200 for full_scale, 10001 to 10100 for inl and weights
   * - Wall time
     - about 100 minutes for full_scale and inl, with four runs at a time beside other work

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
     - 100
   * - Samples above 0.75 LSB
     - 0
   * - Worst INL
     - 0.427 LSB (seed 10062)
   * - Mean INL
     - 0.300 LSB
   * - INL without mismatch, same run
     - 0.269 LSB
   * - Held code-63 OLED current, mean and sigma
     - 61.93 nA and 0.924 nA
   * - Held full-scale sigma over mean
     - 1.49% (1.31% to 1.73% at 95%)
   * - Held code-63 OLED current, least and greatest
     - 59.19 nA and 63.89 nA
   * - Correlation of INL with the size of the held full-scale error
     - 0.06

Every seed is within 0.75 LSB. In the same run the first pixel (design a60aa35, 30 seeds)
read 2 seeds above, the worst 0.995 LSB, with a held full-scale sigma of 4.7%. The INL of a
seed no longer follows its held full-scale error, so the bow that the pixel's mismatch used to
add is gone. Most of what is left is the held current at code 0, which was 0.255 nA in this
layout and sets the endpoint: without mismatch the bench reads 0.269 LSB. The later layout,
which shields N2 from P1's inner nodes, holds 0.136 nA at code 0 and reads 0.149 LSB at
typical without mismatch (doc/failures.rst). The 100 seeds were not run again on it.

The held full-scale sigma of 1.49% meets the 1.6% budget, although the top of its interval
does not.

Pixel ratio
-----------

In the run above, 96 of the 100 weights samples converged their operating point only through
ngspice's transient fallback, because the deck started at code 0 with the pixel selected, where
N1, N2 and the line are held by leakage alone, and two samples ended in NaN. The deck now holds
code 63 until its first segment, and the weights were run again on the final design (commit
daeb567), with ``signoff sim sweeps/mismatch.toml weights --corner typical --samples 100
--seed 1 -j 3``, at the same seed numbers. A seed draws other devices once the netlist changes,
so these are another draw of the same pixel, and the per-seed lines of the summary pair them with
the inl samples by number only.

All 100 samples converged at their operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 100
   * - Pixel ratio, mean
     - 101.62
   * - Pixel-ratio sigma over mean
     - 0.582% (0.511% to 0.676% at 95%)

The ratio is the data-line current over the held OLED current at code 63, so it holds the
mismatch of the pixel alone, apart from the small change of the ratio with the current that
the DAC's own spread brings. The sigma meets the 0.7% budget with its whole interval, against
4.86% for the first pixel (``make columns``, 2026-12-21).

The same samples feed ``make columns``. Its 10,000 model columns, with units and ratio drawn
from these spreads, all keep INL within 0.75 LSB (median 0.073, 99th percentile 0.160, worst
0.229 LSB), and their held full scale spreads by 1.50%.
