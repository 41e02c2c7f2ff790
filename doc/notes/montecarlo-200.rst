200-sample mismatch run
=======================

The gap row runs 20 mismatch samples at each corner and temperature. Its worst case has
always been sf at -40 C, where the rail is lowest against the bank's thresholds and the
upper gaps are about 43 mV before mismatch. ``make montecarlo`` runs the thresholds
bench there with 200 samples and prints the statistics below with
benches/montecarlo.py.

Run
---

- Date: 2026-12-25, design of commit 1c06ac0 (balanced -1.24 mV/K rail, gate-driven
  shifter, 30 uA OTA tail).
- ``signoff sim signoff/tiq_window.toml thresholds --corner sf --at temp=-40
  --samples 200``, signoff's fixed seeds, bank and shifters extracted from their layouts,
  regulator and mux from the schematic.
- Upward ramp at 4 mV/us. Without mismatch this point (the corner sf_cold of the
  crossings run) gives 42.5 mV.

Results
-------

The worst gap is 34.4 mV (sample 163, between T5 and T6), against 25 mV. The 200 gaps
range from 34.4 to 45.6 mV. Because the worst is above 30 mV, no comparator was
enlarged.

=======  =========  =========
Gap      Mean       Sigma
=======  =========  =========
T1-T2    47.6 mV    3.53 mV
T2-T3    46.7 mV    3.39 mV
T3-T4    46.4 mV    3.35 mV
T4-T5    45.6 mV    3.44 mV
T5-T6    44.5 mV    3.52 mV
T6-T7    43.2 mV    3.47 mV
=======  =========  =========

The smallest mean gap sits 2.5 sigma above the worst sample, and about 5.2 sigma above
the 25 mV limit.

VREG itself spreads by 2.95 mV (1 sigma) between samples, through the regulator's own
mismatch. Each threshold follows it by the share shown below (the slope of T_k against
VREG over the 200 samples). That part is common to all thresholds and moves no gap, apart
from the small difference of slopes between neighbours.

=====  ============  =================  =======================
T_k    Sigma         dT_k / dVREG       Share of the variance
=====  ============  =================  =======================
T1     2.79 mV       0.34               13%
T2     2.55 mV       0.37               19%
T3     2.68 mV       0.39               19%
T4     2.73 mV       0.50               29%
T5     3.01 mV       0.54               28%
T6     3.25 mV       0.61               31%
T7     3.17 mV       0.74               47%
=====  ============  =================  =======================

Without the regulator's share, T6 and T7 spread by about 2.7 and 2.3 mV, close to the
2.5 mV that the plan budgets for one threshold.

Run with every block extracted
------------------------------

- Date: 2026-12-25, design of commit 8763fd2 (regulator with the Miller branch ordered
  GATE, resistor, MIM, MIM, VREG and unit resistors, mux and regulator drawn).
- ``make montecarlo JOBS=7``, the same bench, point and seeds, with the regulator, the
  mux, the bank and the shifters extracted from their layouts.
- Without mismatch this point gives 42.7 mV.

The worst gap is 33.3 mV (sample 81, between T6 and T7), against 25 mV, and the 200 gaps
range from 33.3 to 44.4 mV. VREG spreads by 3.10 mV (1 sigma).

=======  =========  =========
Gap      Mean       Sigma
=======  =========  =========
T1-T2    47.7 mV    3.31 mV
T2-T3    46.6 mV    3.52 mV
T3-T4    46.3 mV    3.53 mV
T4-T5    45.6 mV    3.38 mV
T5-T6    45.4 mV    3.57 mV
T6-T7    42.8 mV    3.64 mV
=======  =========  =========

=====  ============  =================  =======================
T_k    Sigma         dT_k / dVREG       Share of the variance
=====  ============  =================  =======================
T1     2.84 mV       0.34               14%
T2     2.50 mV       0.31               15%
T3     2.89 mV       0.47               25%
T4     2.84 mV       0.46               25%
T5     2.91 mV       0.50               29%
T6     3.04 mV       0.58               35%
T7     3.33 mV       0.70               43%
=====  ============  =================  =======================

The smallest mean gap sits 2.6 sigma above the worst sample and 4.9 sigma above the
limit. The worst sample is 1.1 mV below that of the first run, which had the regulator and
the mux from their schematics. The worst is still above 30 mV, so no comparator was
enlarged. The model's yield draw (note "Records made
with the model") still uses the first run's sigmas.

Run with the regulator's compensation on VIN
--------------------------------------------

- Date: 2026-12-25, design of commit a042d48 (compensation branch tied to VIN, mirror of
  two 10 um fingers a side, every block drawn; design note "Regulator supply rejection").
- ``make montecarlo JOBS=4``, the same bench, point and seeds, every block extracted.
- Without mismatch this point gives 42.6 mV.

The worst gap is 31.8 mV (sample 178, between T6 and T7), against 25 mV. VREG now spreads
by 3.91 mV (1 sigma) instead of 3.10 mV. The wider mirror runs nearer weak inversion, so by
a hand estimate its gm, and with it the share of its threshold mismatch in the OTA's offset, is about
three times what it was. That spread is common to the thresholds apart from the
difference of their slopes against VREG (0.12 between T6 and T7), so it adds about
0.5 mV of sigma to the T6-T7 gap.

=======  =========  =========
Gap      Mean       Sigma
=======  =========  =========
T1-T2    47.3 mV    3.48 mV
T2-T3    46.8 mV    3.10 mV
T3-T4    46.3 mV    3.48 mV
T4-T5    44.9 mV    3.55 mV
T5-T6    45.2 mV    3.67 mV
T6-T7    42.9 mV    3.66 mV
=======  =========  =========

=====  ============  =================  =======================
T_k    Sigma         dT_k / dVREG       Share of the variance
=====  ============  =================  =======================
T1     2.94 mV       0.37               24%
T2     2.87 mV       0.48               43%
T3     2.80 mV       0.39               30%
T4     3.26 mV       0.48               34%
T5     3.30 mV       0.59               48%
T6     3.70 mV       0.71               56%
T7     3.85 mV       0.70               50%
=====  ============  =================  =======================

The smallest mean gap sits 3.0 sigma above the worst sample and 4.9 sigma above the
limit. The worst is still above 30 mV, so no comparator was enlarged. The model's yield
draw, and with it the yield cost of the production guard band, still uses the first run's
sigmas.

Earlier draw
------------

A first 200-sample run of the same bench (2 mV/us ramp), made on the previous design
(-1.1 mV/K rail, shifter ratioed against inverter 2, 20 uA tail, all blocks from the
schematic) gave 30.4 mV at worst, with 41.8 mV before mismatch.
