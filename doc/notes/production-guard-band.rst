Production screen guard band and parts with no crossing
=======================================================

The production procedure bins a part from thresholds that it reads through the pad to the
midpoint of a 1 mV bracket. Two faults of that screen are fixed here.

Cause
-----

- The bins compared each gap with the specification's 25 mV and each hysteresis with the
  4 mV of the hysteresis row directly, although every threshold is known only to half a
  step plus the pad agreement. A part with T3 at 841.2 mV and T4 at 866.1 mV, a true gap
  of 24.9 mV, read 841.5 and 866.5 mV and binned as pass.
- A comparator that never switched inside the 550 to 1250 mV window, because its
  threshold lay outside it or its output was stuck, made the procedure raise "T7 has no
  crossing inside the ramp". That is a CaptureError, meant for tester faults, so the part
  got no bin and none of its other thresholds was returned.

Fix
---

The gap and hysteresis bins use guard-banded test limits, 30 mV and 2.619 mV. Their
derivation is in the datasheet, section "Production test". Half a step and the
specification's 2 mV pad agreement add on each of the two readings of a gap. On a
hysteresis the pad error is common to both readings and drops out, which leaves the half
steps and the lag of the hysteresis row's ramp.

A threshold that does not cross inside the window is now None in the result, its gaps
and hysteresis are None, and the part bins as no_crossing, which is checked first. Every
other threshold is still found and returned. The part's own faults are told from the
tester's by comparing the two ramps:

- the fine ramp must cross wherever the coarse ramp did, and nowhere else, or the
  procedure raises a CaptureError,
- a comparator that never fell on the coarse ramp down starts the fine ramp up already
  high, so it cannot cross there, and only that comparator may miss a coarse crossing,
- a part whose outputs never change gets no fine burst.

A stuck-low Q4 gives bubbles at every level above T5, and a stuck-high Q7 at almost every
level, so no_crossing must come ahead of bubble to name the cause. A stuck-high Q1 gives
no bubble at all, and its six other thresholds have normal gaps, so a missing threshold
must fail the part on its own.

benches/production.py prints every threshold of the result and so stops with a Python
error on a no_crossing part. The part of the production row crosses every threshold and
is not affected.

Yield
-----

The draw of ``make yield`` (``draw()`` of model/yield_gap.py, 200,000 parts, seed 1) has
34 parts, a fraction of 1.7e-4, with the smallest gap between 25 and 30 mV. None of the
200 recorded samples falls in that band, because the smallest gap of the recorded run is
34.4 mV, and 33.3 mV in its rerun with every block extracted (note "200-sample mismatch
run").

Cases
-----

The new limits change the expectation of three existing part cases:

- typical reads 3.0 mV of hysteresis on T3 (2.6 mV true) and now bins as hysteresis,
- narrow_falling_gap and falling_gap_and_hysteresis read a rising gap of 27 mV and now bin
  as gap_rising. The new case falling_gap_inside_guard_band keeps a part whose falling gap
  alone fails (25 mV falling, 30 mV rising).

threshold_above_window and threshold_below_window were tester faults and are now part
cases with the same inputs, in the no-crossing cases, binned as no_crossing. New cases
cover the 24.9 mV gap (gap_rising), a gap of 30 mV with 2 mV of hysteresis (pass), T7 at
1.40 V, Q4 stuck low, Q1 and Q7 stuck high, T7 falling below the window, every output
stuck low, and fine ramps that lose or gain a crossing of the coarse ramp.
