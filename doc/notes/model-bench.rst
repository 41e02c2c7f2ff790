Model bench
===========

The model (``model/tiq_model.py``) gives each threshold as

    T_k = T0_k + S_k(temp) + G_k (VREG_k(temp) - V_design(temp)) +/- L_k(s)

where T0_k is the static threshold of comparator k on a bench rail at the rail's design
value V_design (1.80 V at 27 C, -1.24 mV/K), S_k(temp) its shift with temperature on
that design rail, G_k its sensitivity to the rail, VREG_k the rail that the regulator
gives with IN at T_k, and L_k(s) the lag of a ramp of slope s, added on the way up and
subtracted on the way down. S_k and the temperature shift of VREG are parabolas through
-40, 27 and 125 C. The model bench (``benches/model.py``) measures every term
at the corner it runs at and then judges the model against a whole-circuit ramp at
0.1 mV/ns, up and back down.

- Static deck: the bank alone on a bench rail at the design value. DC sweeps up and down
  give T0_k, sweeps at +/-20 mV on the rail give G_k, sweeps at the other two of -40, 27
  and 125 C, each on the design rail there, give S_k, and .noise at each T0_k gives the
  input-referred transition noise.
- Rail deck: the regulator with the extracted bank, IN resting at each T0_k, then at T4
  at the two other temperatures. VREG at each rest gives VREG_k and the rail's own
  temperature shift.
- Comparator deck: the bank with its seven shifters and their loads on the same bench
  rail. Ramps at 0.1 and 0.05 mV/ns give L_k at each slope, and steps of 5, 10, 20 and
  50 mV overdrive give the delay, fitted as t0 + A / overdrive.
- Whole circuit: SENSE through 1 kohm and the mux, the same span and slope as the
  comparator ramps, T_k read at Q_k.

The lag between the two measured slopes follows a power law through both points. At
tt it grows as s^0.79 to s^0.89, so it is neither constant nor proportional to the slope.
Slope times the 20 mV step delay would give 0.53 mV for comparator 1 at 0.1 mV/ns,
against the 1.53 mV that its ramp shows (design review, finding 9).

Results
-------

``signoff sim signoff/tiq_window.toml model -j 5`` on commit e86334a, extracted bank and
shifters, regulator and mux from the schematic. The version with the three-temperature
term, run the same way after commit eeafdad, gave the same five figures:

======  ===============  ==========================================
Corner  error_max_mv     Worst threshold
======  ===============  ==========================================
tt      0.755            T7 falling
ss      0.536            T7 falling
ff      1.128            T7 falling
sf      0.923            T7 falling
fs      0.642            T7 falling
======  ===============  ==========================================

At every corner the worst is T7 on the way down, with the model above the ramp. The
rail is read at rest, and during the falling ramp VREG sits 1.5 mV lower at T7 than
at rest (1800.99 against 1802.49 mV at tt), which moves T7 by about 1 mV.

The limit is 3 mV at every corner. One run of the bench takes about 75 s of CPU.

Temperature
-----------

The model bench judges the thresholds at the corner's own temperature. The model's
thresholds at all three temperatures were also compared with those of the drift bench
(whole circuit, quasi-static ramp at -40, 27 and 125 C) by ``model/against_drift.py``,
from the model of ``signoff sim signoff/tiq_window.toml model -j 5`` on the working tree
after commit eeafdad and the drift bench of the CI run of eeafdad. The largest difference
at any threshold and temperature was 0.09 mV (tt), 0.12 (ss), 0.13 (ff), 0.25 (sf) and
0.48 mV (fs, at 125 C).

A first version took the temperature term as a straight line from a single sweep 20 K
from the corner, on the corner's fixed bench rail. Extrapolated across the range it
missed the drift bench by up to 16.8 mV (ff at -40 C), and at fs the 125 C sweep on the
cold rail pushed T7 past the end of the sweep. The parabola through the three
temperatures, each on the design rail there, replaced it.

Run time under the sign-off simulator settings
----------------------------------------------

The first version swept the bank with its shifters in every DC sweep. Outside signoff a
corner took 62 s, and under ``signoff sim`` it took 4 min 12 s. signoff runs ngspice
with ``ngbehavior=hsa``, and with it a DC sweep of the bank with seven shifters took
24 s against 1.8 s without it (3201 points, same deck). With the bank alone it took
2.2 s. The shifters were therefore moved out of the DC sweeps into the comparator deck's
transients, where what they add to the switching point is held in the measured lag.
C_k swings across VREG within about 2 mV of IN, so the shifter moves the switching point
by well under 0.1 mV. The run under signoff fell to 66 s at tt.

Planted fault
-------------

The fault of the model row, fault_circuit_model, is a keeper in the mux whose drain is
typed IN instead of sel_sense. It feeds a few uA from VIN into IN, which shifts every
threshold seen from SENSE and leaves the comparators on their own unchanged. A run at
tt, ss and fs with the patch applied gave 7.9 mV at fs.

The slip tried first, the PAD gate's PMOS on sel_pad instead of sel_sense, moved nothing
(0.755, 0.536 and 0.642 mV at tt, ss and fs, the figures without it). With TEST low that
PMOS has its gate at 0 V and its source at IN, below its threshold across the window.
The patch is kept in tests/cases/faults/. It was listed as a miss until the mux was
drawn, and it is now the fault of the mux's own row pad_isolation, which sees the PAD
path conduct once SENSE rises above the window (design note "Test mux layout").
