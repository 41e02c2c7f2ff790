TIQ window quantizer
====================

Datasheet of the SKY130 analog IP tiq_window with its test-mode readout tiq_readout.

Description
-----------

tiq_window is a clockless 3-bit window quantizer for the fast loop of a buck controller.
It compares one analog input, SENSE, with seven thresholds 60 mV apart (T1 = 0.72 V to
T7 = 1.08 V at 27 C) and gives a thermometer code Q1 to Q7 in the 1.62 to 1.98 V logic
domain. Q_k is high while SENSE is above T_k. Each threshold is the switching point of a
CMOS inverter whose width ratio sets it (threshold inverter quantization), so the IP has
no reference ladder, no clock and no ladder current.

The bank runs from its own rail, VREG, regulated from VIN against a 1.2 V reference. VREG
is 1.80 V at 27 C and falls by 1.24 mV/K, which cancels most of the temperature drift of
the switching points. The regulator's compensation branch runs from the pass
device's gate to VIN, so the gate follows VIN above the loop's bandwidth and VREG holds
through the ripple and line steps of a buck's input. Level shifters bring the bank's outputs into the VDDL domain, and
a transmission-gate mux hands the bank input to a tester pad. On the tester, tiq_readout
latches the code on a strobe and shifts it out serially, so that a production procedure
can measure every threshold through the pad.

::

  VIN ──┬─────────────────────────────────────────┐
  VREF ─┤ tiq_regulator (5T OTA + PMOS pass)       ├── VREG 1.80 V, -1.24 mV/K ──┐
  IBIAS ┤ EN ── 5 V enable shifter ── CLR          │                             │
        └────────────────────┬────────────────────┘                       ┌─────┴─────┐
                             │ CLR                                        │ tiq_bank  │  C1..C7  ┌─────────────┐
  SENSE ──┐                  └────────────────────────────────────────────┼───────────┼─────────►│ tiq_shifter │──► Q1..Q7
  PAD ────┤ tiq_test_mux (5 V TGs, gates 0..VIN) ── IN ──────────────────►│ 7 x (inv1 │  (VREG)  │ x7, on VDDL │   (VDDL)
  TEST ───┘                                                               │   + inv2) │          └─────────────┘
                                                                          └───────────┘
  Q1..Q7, STROBE, CLK, RST_N ──► tiq_readout (SystemVerilog, VDDL) ──► SDO, BUBBLE

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Cell
     - Direction
     - Domain
     - Function
   * - VIN
     - tiq_window
     - supply
     - 2.7 to 5.5 V
     - regulator input, mux gate drive
   * - VDDL
     - tiq_window, tiq_readout
     - supply
     - 1.62 to 1.98 V
     - shifters, enable and test inputs, readout
   * - VSS
     - tiq_window, tiq_readout
     - ground
     -
     -
   * - VREF
     - tiq_window
     - input
     - 1.2 V
     - reference of the regulator: 1.2 V from a bench reference with up to 10 kohm output
       resistance, with 10 pF from VREF to VSS at the pin
   * - IBIAS
     - tiq_window
     - input
     - VIN
     - 5 uA bias current sunk by the IP, from a source on VIN
   * - EN
     - tiq_window
     - input
     - VDDL
     - high enables the regulator; low forces Q1 to Q7 low
   * - SENSE
     - tiq_window
     - analog input
     - 0 to 1.98 V
     - quantizer input, selected while TEST is low
   * - PAD
     - tiq_window
     - analog input
     - 0 to 1.98 V
     - tester input, selected while TEST is high
   * - TEST
     - tiq_window
     - input
     - VDDL
     - selects PAD in place of SENSE
   * - Q1 to Q7
     - tiq_window
     - output
     - VDDL
     - thermometer code, Q_k high above T_k
   * - clk
     - tiq_readout
     - input
     - VDDL
     - tester clock, 50 MHz at most
   * - rst_n
     - tiq_readout
     - input
     - VDDL
     - asynchronous reset, active low; clears the bubble flag
   * - strobe
     - tiq_readout
     - input
     - VDDL
     - synchronous to clk; a clk edge with strobe high loads the code
   * - code[6:0]
     - tiq_readout
     - input
     - VDDL
     - Q7 to Q1 (code[0] is Q1)
   * - sdo
     - tiq_readout
     - output
     - VDDL
     - serial code, Q7 first
   * - bubble
     - tiq_readout
     - output
     - VDDL
     - set by a loaded code that is not a thermometer code, cleared only by rst_n

Absolute maximum ratings
------------------------

Stresses beyond these can damage the IP. The bank and the shifters are thin-oxide
(1.8 V) devices, and the regulator and the mux are 5 V devices.

=====================  ======================  =============================================
Parameter              Range                   Reason
=====================  ======================  =============================================
VIN                    -0.3 to 5.5 V           5 V devices (g5v0d10v5)
VDDL                   -0.3 to 1.98 V          thin-oxide devices
SENSE, PAD             -0.3 to 1.98 V          the selected input reaches the thin-oxide
                                               gates of the bank
Junction temperature   -40 to 125 C            the specified range of every figure below
=====================  ======================  =============================================

VREG is made inside the IP and stays at or below 1.98 V in every mode (rows vreg_peak
and step_vreg below). With EN low at VIN 5.5 V the compensation capacitors of the
regulator see at most 0.66 V (row cap_stress).

Operating conditions
--------------------

=====================  =================================================================
Condition              Value
=====================  =================================================================
VIN                    2.7 to 5.5 V
VDDL                   1.62 to 1.98 V
VREF                   1.2 V from a bench reference with up to 10 kohm output resistance,
                       with 10 pF from VREF to VSS at the pin
IBIAS                  5 uA from a source on VIN
Temperature            -40 to 125 C
SENSE                  driven through 1 kohm or less; the thresholds span 0.64 to 1.20 V
                       over the five corners and -40 to 125 C (drift bench)
Code valid             20 us after EN rises (the settling limit). While VREG ramps after
                       EN, the thresholds ramp with it and the code is not valid.
Power-up               Either supply may come first. With VIN up first and VDDL absent,
                       the regulator stays off and SENSE is selected (rows vreg_before_en
                       and sense_leak). Removing VDDL does not turn a running regulator
                       off. It stays on from VIN until EN is taken low with VDDL present.
=====================  =================================================================

Electrical characteristics
--------------------------

The figures below come from the CI run of commit 2dac7af (``.ci/run`` on a clean clone,
2026-12-26), which runs ``signoff run`` on every configuration in signoff/, and so do
the other figures of this datasheet unless a design note or another run is named. The table gives
every row of the specification and every project row, with its limit, the typical figure
(tt: VIN 3.6 V, 27 C, VDDL 1.80 V), the worst figure over the five corners of the
sign-off configuration and the corner where it occurs. The corners are tt, ss (VIN
2.7 V, -40 C, VDDL 1.62 V, high R and C), ff (5.5 V, 125 C, 1.98 V, low R and C), sf
(fast NMOS and slow PMOS, 2.7 V, 125 C, 1.62 V) and fs (slow NMOS and fast PMOS, 5.5 V,
-40 C, 1.62 V). Rows with a temperature or VDDL in "Worst at" are also run at those
points at every corner, and rows with "sample" run 20 fixed-seed mismatch samples.

In the whole circuit the regulator, the mux, the bank and the seven shifters are the
netlists extracted from their layouts (capacitance only), and so are the kit's logic
cells that the benches use as drivers and loads. Estimated wire loads remain only on the
nets between blocks. The rows of the regulator, the mux, the bank and the shifter alone
come from each block's own configuration, on its extracted layout. The readout rows come from its
Icarus benches and from the routed netlist of the stock flow, timed at the kit's
ss_n40C_1v60 and ff_n40C_1v95 Liberty corners with a 5% derate.

.. include:: characteristics.rst

The chatter row counts edges in a noiseless transient at 4 mV/us. The comparators have no
hysteresis, so device noise can toggle Q_k more than once while SENSE stays within a few
times the transition noise of T_k.

The specification's stretch goal of absolute thresholds within 30 mV of nominal is not
met. The thresholds are untrimmed and move with process by up to about 100 mV at the
skewed corners, while their spacing holds. The other stretch goal, transition noise below
1 mV rms, is an estimate from .noise, because ngspice's devices are silent in transient.

Main curves
-----------

The curves are drawn by doc/plots.py (``make plots``) from the run folders of the CI run
of commit 6ac05f9 (2026-12-25), and the gap histogram from a 200-sample run of ``make montecarlo`` on the
same circuit, every block extracted. Each title names the corner and says "extracted"
where every project cell was simulated from its layout.

.. image:: figures/thresholds.png

Thresholds against temperature at each corner (drift bench). The sloped rail holds the
spread of each threshold to about 48 mV over -40 to 125 C.

.. image:: figures/gap_histogram.png

Smallest adjacent gap of each of 200 mismatch samples at sf, -40 C, the worst point of
the gap row. The smallest is 31.8 mV (design note "200-sample mismatch run"). Drawn from
the sigmas of the first 200-sample run, with the regulator and mux from their schematics,
200,000 parts by the model show no gap below 25 mV (design note "Records made with the
model").

.. image:: figures/delay_overdrive.png

Delay of each comparator with its shifter against input overdrive, at tt, from the
model bench's single-comparator steps. The whole-circuit delay at 20 mV adds the source,
the mux and the VREG disturbance of the step (row delay).

.. image:: figures/current.png

VIN current against SENSE at tt. The current peaks where comparators are in transition.

.. image:: figures/loop_gain.png

Regulator loop gain at the lightest bank load and at the heavy-load point with the lowest
phase margin, at tt. At the heavy-load point, just at T7, the bank loads VREG with a
negative conductance, so the loop gain starts at -180 deg and rises towards the crossing.
The margin is read at the crossing, and the step, ramp and hysteresis benches, which pass
SENSE through every threshold, show no instability.

.. image:: figures/startup.png

VREG over EN low, high and low, at tt.

.. image:: figures/psrr.png

VIN-to-VREG transfer at each corner, the worst at each frequency of the bank idle,
mid-code and 1 mV below T7 (psrr bench). Below about 30 kHz the loop's gain holds VREG.
Near 1 MHz, where the loop's gain runs out, the compensation branch still ties the pass
device's gate to VIN, so VIN reaches VREG at -45.5 dB at worst (ff) in the band of the
psrr row. The rise at ff and fs below 30 kHz is the OTA's offset following VIN at 5.5 V.
A 200 mV square ripple at 1 to 3 MHz moved VREG by at most 0.91 mV (row ripple_vreg), and
a line step from 2.7 to 5.5 V and back in 10 us by at most 1.53 mV (row line_vreg).
The psrr and ripple rows are taken with the 10 pF on VREF that the operating conditions
ask for. Without it, VIN reaches VREG through the input pair near 10 MHz, and the psrr
row fails.

Error and noise model
---------------------

A Python model (``model/tiq_model.py``) gives each threshold as a function of VREG,
temperature and ramp slope, with its step delay against overdrive and its input-referred
transition noise. Against the drift bench it holds every threshold within 0.5 mV at -40,
27 and 125 C at every corner (design note "Model bench"). Its parameters come from block simulations at each corner: the bank on
a bench rail, the comparators with their shifters on ramps and steps, and the regulator
with the real bank. The model bench then runs a whole-circuit ramp at 0.1 mV/ns and
compares thresholds (row model, design note "Model bench"). The lag of a ramp comes from
a single-comparator ramp at the same slope. ``make yield`` and ``make waveform`` use the
model for records too long for CI.

Production test
---------------

The production procedure (``production/``) runs on the tester with TEST high. Each
reading sets PAD, waits 2 us with the clock stopped, gives two clk edges so that the
synchroniser holds the settled code, loads it with strobe high on the next edge, and
shifts the seven bits out on six more edges, Q7 first. rst_n must be released with the
clock stopped. The procedure reads the part in two bursts:

- a coarse ramp of PAD over 550 to 1250 mV in 20 mV steps, up and then down, which
  locates each threshold,
- a fine ramp in 1 mV steps across every coarse step that held a crossing, up and then
  down.

Each threshold T_k is found from Q_k alone. On each ramp it is placed at the step of Q_k
that leaves the fewest of its readings wrong, and is the midpoint of the last level before
that step and the first level after it. rst_n is pulsed low ahead of each burst. The
procedure uses at most 400 pad levels (368 for seven separate crossings). The readout's
bubble flag is set by a code that is not a thermometer code and must agree with the codes
read since the reset.

.. list-table::
   :header-rows: 1

   * - Result
     - Contents
   * - rising, falling
     - T1 to T7 on each ramp, V, and None for a threshold that Q_k did not cross inside
       the window
   * - rising_gaps, falling_gaps
     - T_k+1 minus T_k, negative where two thresholds cross, None next to a missing one
   * - hysteresis
     - rising minus falling of each T_k, None where either is missing
   * - missing
     - (k, ramp) of every missing threshold, rising ramp first
   * - bubbles
     - pad levels at which a code that is not a thermometer code was read
   * - levels
     - pad levels read
   * - bin
     - the first bin of the table below whose condition holds

A threshold is missing when Q_k holds one value over the whole ramp, because T_k lies
outside the window or Q_k is stuck. A comparator that does not fall inside the window
starts the fine ramp up already high, so its rising threshold is missing as well. A part
whose outputs never change gets no fine burst. The procedure stops with a CaptureError,
and gives no bin, on a missing or empty capture, a capture at another level, a wrong bit
count, a bit or bubble flag that is not 0 or 1, a bubble flag that disagrees with the
codes, a thermometer code that goes back against the ramp, a fine ramp that misses a
crossing of the coarse ramp or crosses where the coarse ramp did not, or a plan over 400
levels.

========================  ===========================================================
Bin                       Condition, checked in this order
========================  ===========================================================
no_crossing               a threshold is missing on either ramp
crossed                   an adjacent gap, rising or falling, is below 0
bubble                    a code that is not a thermometer code was read at some level
gap_rising                an adjacent gap of the rising thresholds is below 30 mV
gap_falling               an adjacent gap of the falling thresholds is below 30 mV
hysteresis                a rising and a falling threshold differ by more than 2.619 mV
pass                      none of the above
========================  ===========================================================

A missing threshold leaves its gaps unknown, and a stuck output can also give bubbles (a
stuck-low Q4 gives one at every level above T5), so no_crossing is checked ahead of
crossed and bubble.

The gap and hysteresis limits are guard-banded by the screen's own error, so that a part
outside the limits cannot pass. Each reading of a threshold carries two errors:

- the half step of its bracket, at most 0.5 mV, with a sign set by where the threshold
  falls in its step,
- the difference between the pad path and SENSE, which the production row holds within
  the specification's 2 mV pad agreement at typical (0.76 mV in the CI run of
  6ac05f9). The limit is used, not the figure, because the figure comes from one part at
  one corner. The figure includes that part's half steps, but another part falls
  elsewhere in its steps, so the half step is added on top.

A gap is the difference of two comparators at two levels, and nothing makes the pad
error of one follow that of the other, so every term of both readings adds. The two
readings of one hysteresis come from one comparator through the same path at levels a few
millivolts apart, each held for 2 us, so the pad error is common to both and drops out.
The hysteresis row, however, reads on a ramp whose lag adds to the part's own hysteresis
in both directions, while held levels read no lag. Every figure of that row is the lag
plus a hysteresis of at least zero, so any of them bounds the lag. The worst figure of the
CI run of 8763fd2, 0.381 mV, is taken and added.

=========================================  ===========  ===========
Term                                       Gap          Hysteresis
=========================================  ===========  ===========
Half steps of two readings                 1.0 mV       1.0 mV
Pad agreement of two readings              4.0 mV       0
Lag of the hysteresis row's ramp           0            0.381 mV
Guard band                                 5.0 mV       1.381 mV
Limit                                      25 mV        4 mV
Test limit                                 30.0 mV      2.619 mV
=========================================  ===========  ===========

The gap limit is the specification's and the hysteresis limit is that of the hysteresis
row. With the default plan every threshold reads on a half millivolt, so gaps and
hysteresis read in whole millivolts. A gap then passes from 30 mV, and a hysteresis up to
2 mV. A plan with a coarser fine step widens both guard bands, and one of 4 mV leaves
no hysteresis that can pass, so the procedure refuses it.

The guard band costs the parts whose smallest gap lies between 25 and 30 mV. The draw
that ``make yield`` makes (``draw()`` of model/yield_gap.py, 200,000 parts with seed 1
from the recorded 200-sample run at sf, -40 C, the worst point of the gap row) was
counted in that band. It holds 34 parts, a fraction of 1.7e-4, and none lies below 25 mV.
The model gives true gaps, so a part within the screen's error of 30 mV can read on
either side of it.

The production row runs the procedure on the whole transistor circuit at tt with the
readout logic in the same ngspice simulation (Icarus through d_cosim), and compares its
thresholds with those of a direct SENSE ramp.

Layout
------

Every analog block is drawn by a Magic Tcl script from the kit's device generators
(design notes "Regulator layout", "Test mux layout", "Bank layout" and "Shifter
layout"), with DRC and LVS clean in its own sign-off configuration. The readout is placed
and routed by the stock flow.

=============  ================  ============  ==================================================
Cell           Size              Area          Note
=============  ================  ============  ==================================================
tiq_regulator  221.0 x 201.3 um  44484 um2     reservoir under the compensation MIMs, matched input
                                               pair, mirror, tail row and divider row
tiq_test_mux   32.06 x 17.17 um  550.3 um2     SENSE and PAD gates mirrored around IN
tiq_bank       49.3 x 20.6 um    1016.8 um2    seven comparators in threshold order, dummies
                                               at each row end, IN on a spine
tiq_shifter    6.35 x 5.70 um    36.2 um2      seven instances in the whole circuit
tiq_readout    60 x 60 um die    3600 um2      22 flip-flops, sky130hd, routed with no violation
=============  ================  ============  ==================================================

.. image:: tiq_regulator_layout.png

.. image:: tiq_test_mux_layout.png

.. image:: tiq_bank_layout.png

.. image:: tiq_shifter_layout.png

Open items
----------

Every row of the specification is built and met, apart from the stretch goal of absolute
thresholds, and the five sign-off configurations of tiq_window and its blocks end with
SIGNOFF PASS in the run named above. The absolute error (stretch) is 100.8 mV at sf, against 30 mV. It gates nothing,
and reaching it needs trim or a rail that follows process (design note "Absolute
thresholds"). It stands in signoff/pending, which CI prints.
