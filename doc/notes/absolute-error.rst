Absolute thresholds (stretch goal)
==================================

The specification's stretch goal puts every threshold within 30 mV of nominal across
process. The thresholds are untrimmed, and the goal is not met: the worst error is 99.3 mV
at sf in the CI run of commit b0440ca, and 99.8 mV at fs in the CI run of commit 8763fd2,
with every block extracted. It is a stretch row, so it is printed and gates nothing.

Thresholds at 27 C, without mismatch, from ``signoff sim signoff/tiq_window.toml
thresholds --samples 0 --at temp=27 -j 5`` after commit d654456 (bank and shifters
extracted, regulator and mux from the schematic), in mV:

======  ======  ======  ======  ======  ======  ======  ======  ==========
Corner  T1      T2      T3      T4      T5      T6      T7      Worst
======  ======  ======  ======  ======  ======  ======  ======  ==========
tt      720.5   780.7   840.7   900.7   960.7   1021.0  1080.7  +1.0
ss      714.0   768.8   823.0   878.0   932.6   986.7   1038.8  -41.2
ff      726.2   791.3   857.2   921.8   986.9   1053.5  1121.0  +41.0
sf      663.5   718.0   771.4   824.8   877.5   929.9   980.7   -99.3
fs      774.7   840.4   906.7   973.4   1041.1  1109.6  1179.3  +99.3
======  ======  ======  ======  ======  ======  ======  ======  ==========

Cause
-----

VREG is regulated against the 1.2 V reference, so it is the same at every process corner
(1.803 to 1.806 V here). Each switching point then moves with the device thresholds as
T = Vtn + w (VREG - Vtn - abs(Vtp)): the skewed corners move Vtn and abs(Vtp) in opposite
directions, and the upper comparators (larger w) follow abs(Vtp) more. The spacing holds
(the smallest gap at 27 C is 50.7 mV at sf), because every comparator shifts the same way.

Attempts
--------

None has been made. The specification leaves trim to later work (a 4-bit bank with
per-threshold trim), and no binding row depends on the absolute value. Two ways are open:

- Trim of each threshold, as the specification plans for the next bank.
- A rail that follows process: a replica inverter in the regulator's feedback, so that
  VREG moves until the replica's switching point sits on a reference. It would also change
  the rail's temperature slope, so the drift and gap rows would have to be closed again.
