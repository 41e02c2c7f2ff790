Records made with the model
===========================

Both records below use the model's own equations and were run on 2026-12-25.

Gap yield
---------

``make yield`` draws 200,000 parts with seed 1 from the recorded 200-sample run at sf,
-40 C (note "200-sample mismatch run", typed into ``model/montecarlo_200.json``). Each
part's thresholds are the recorded means, a common VREG error (sigma 2.95 mV) times each
threshold's recorded slope against VREG, and an independent remainder whose variance is
what VREG leaves of the recorded variance.

- No part has a gap below 25 mV. The smallest gap of all 200,000 is 25.78 mV.
- With no failing part, the probability is below 1.5e-5 (95% bound of a zero count).
- The normal tails of the six gaps, with sigmas of 3.34 to 3.73 mV, add up to 2.6e-7.

Codes on a buck-loop waveform
-----------------------------

``make waveform CORNER=...`` runs ``model/buck_waveform.py`` on the parameters that the
model bench wrote at that corner (``signoff sim signoff/tiq_window.toml model -j 5`` on
commit e86334a). SENSE is 1 ms at 0.5 ns steps, centred in the window: 1 MHz triangular
ripple of 40 mV peak to peak, a load transient every 100 us that throws SENSE 150 mV up
or down within about 300 ns and decays with 10 us, and 2 mV rms of noise smoothed over
5 ns (seed 1). Each comparator integrates its overdrive past its static threshold and
switches a fixed delay after the integral reaches the value fitted to its steps, and
its transition noise is drawn at every step.

A code counts as wrong when it is not a thermometer code, or when no ideal quantizer with
the part's own static thresholds gave that code within the last 25 ns (the
specification's delay limit).

======  ============  ==============  ================  =======
Corner  Code changes  Wrong samples   Wrong fraction    Bubbles
======  ============  ==============  ================  =======
tt      1768          2326            1.2e-3            0
ss      1851          4256            2.1e-3            0
ff      1707          944             4.7e-4            0
sf      1775          6213            3.1e-3            0
fs      1776          763             3.8e-4            0
======  ============  ==============  ================  =======

No code is a bubble. At tt, 2305 of the 2326 wrong samples lie with SENSE within 10 mV
of a threshold, where SENSE's own noise carries it back and forth across the threshold
faster than a comparator integrates its overdrive.
