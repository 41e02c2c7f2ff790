Production procedure on the simulated tester
============================================

The production procedure (``production/``) reads the part through the pad and the
readout logic in two bursts. The first ramps the pad over 550 to 1250 mV in 20 mV steps,
up and then down (72 levels). The second starts from the window edge and steps in 1 mV
across every coarse step in which a threshold crossed, again up and then down. Each
threshold is the midpoint of the last level before its crossing and the first level after
it, so the quantisation error is at most 0.5 mV. The procedure is limited to 400 pad
levels, and seven separate crossings take 368.

Every reading follows the readout's timing: pad step, 2 us settle with the clock stopped,
two clk edges for the synchroniser, the load edge with strobe high, six shift edges, and
then the bubble flag. With a 100 ns clock a reading takes 2.9 us.

The bench (``benches/production.py``) runs both bursts in one transient of the whole
circuit, with TEST high and tiq_readout compiled by Icarus inside ngspice through
d_cosim. ngspice runs in pipe mode: the bench stops the transient after each segment of
readings, alters the PWL sources for the next segment and resumes. The same command runs
the direct SENSE ramp of the hysteresis bench beside it and compares the two.

Results at tt
-------------

``signoff sim signoff/tiq_window.toml production --corner tt`` (extracted bank and
shifters, regulator and mux from the schematic) took 1 min 43 s of wall-clock time.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Pad, rising
     - Pad, falling
     - Direct, rising
     - Direct, falling
   * - T1
     - 720.5
     - 720.5
     - 720.535
     - 720.237
   * - T2
     - 780.5
     - 780.5
     - 780.675
     - 780.355
   * - T3
     - 840.5
     - 840.5
     - 840.735
     - 840.465
   * - T4
     - 900.5
     - 900.5
     - 900.697
     - 900.434
   * - T5
     - 960.5
     - 960.5
     - 960.665
     - 960.459
   * - T6
     - 1021.5
     - 1021.5
     - 1021.026
     - 1020.785
   * - T7
     - 1080.5
     - 1080.5
     - 1080.731
     - 1080.536

All values are in mV. The largest difference is 0.715 mV (T6 falling), against the
specification's 2 mV. The 1 mV steps do not resolve the 0.3 mV hysteresis, so the
procedure reads none, and the part bins as pass.

Settle time
-----------

Near a threshold a comparator can take a few hundred nanoseconds to come to rest. At
1021.0 mV, less than 0.1 mV from T6, Q6 rose 66 ns after the pad step and fell back
371 ns after it, which is the slowest edge of the run. The bench fails any reading in
which a Q output moves after the first clk edge. Copies of the bench with a settle of
1 us and of 4 us, run outside signoff at tt, gave the same captures and thresholds as
2 us.

Failures of the first bench
---------------------------

- The first run read 0 on every bit, and the procedure stopped with "T1 has no crossing
  inside the ramp". The clock source had never left 0 V. Its PWL for the 72 coarse
  readings held 5184 numbers, and this ngspice dropped that ``alter`` without a message.
  On an RC scratch circuit an alter list of 958 numbers was taken and one of 1038 was
  not. Each alter now carries 8 readings (at most about 600 numbers), and the bench
  counts the clk and strobe edges of every reading from the saved drive nodes, so a
  dropped alter stops the run with a message that names the reading.
- ngspice sets the next breakpoint of a PWL only when the transient reaches one of its
  corners, so corners added after a stop were stepped over at the 100 ns step limit. Each
  PWL now ends with a corner at the next segment's start, and the next PWL begins with
  that same corner, which carries the breakpoints on.
- tiq_readout has no ``timescale``. The bench compiles it through a wrapper that sets
  1 ns / 1 ps, because d_cosim places Icarus events by the design's time unit.

The first stop of each run prints "doAnalyses: Too many iterations without convergence".
It is left over from the gmin stepping of the operating point and is not a failure. The
bench takes a segment as run only when ngspice reports the stop condition. A burst fails
on ngspice's exit status, or on a table that lacks a column, does not reach the last
reading, or has rows more than 100 ns apart.
