Trim segments of the 4-bit bank
===============================

Each comparator of tiq_bank4 moves its switching point with eleven segments of
inverter 1: four binary ones and seven unary ones, set by a 7-bit code through the trim
register. The sizes come from ``python3 ip/tiq_bank4.py solve``, which finds inverter 1's
switching point at every code by simulation (tt, 27 C, VREG 1.80 V, an E source tying the
input to inverter 1's output) and adjusts the segments until every unary step equals the
binary steps beside it and the zero code sits on T_k at about 15 uA. The netlist is then
written by ``python3 ip/tiq_bank4.py netlist``.

What the structure must do
--------------------------

A segment changes one device's current by a fraction, and a fraction of the NMOS or of
the PMOS current moves the switching point by the same amount, ``I / (gm_n + gm_p)`` per
unit of log current. That quantity is about 54 mV at T15 and near 100 mV in mid-window at
tt, and it falls further where a device works near its threshold. A 2.5 mV step therefore
needs a binary LSB of about 3% of its device's current, and a range of about 125 mV each
way needs a strength ratio of about 20 from the lowest to the highest code.

Two rules follow from the carries. The binary segments sit on the device whose total the
unary steps do not change, so that the LSB's share stays the same from one group of
sixteen codes to the next. Each unary step is then a fixed ratio, 1 + 16 LSB, so the
unary device is graded geometrically.

Failures met
------------

- Parallel unary segments on the weak device. At T15 the NMOS carries W/L 0.3; a
  geometric set of parallel segments on it needs minimum-width devices up to 9 um long,
  about 13 um2 of gate for the NMOS alone. Fix: the unary NMOS steps of comparators 7 to
  15 short pieces of a series stack, whose area is set by the weakest code alone.
- Binary units on their own length. Units of another length than the base device
  stepped 2 to 3 times too far at T15, where the PMOS works near its threshold and a
  shorter gate has a lower threshold voltage. The first search diverged on them. Fix:
  every binary unit shares its base device's length, the LSB is eight units in series,
  and the solver trims a bit's width, never its length.
- Binary weights drifting together. The solver first set every bit against the group's
  mean step, so all four grew together to three times their size. Fix: bit 0 is held and
  the others are set against it.
- The last stack piece. Shorting a stack down to its last short piece stepped 20 to
  40 mV where 2.5 mV were wanted, whichever piece was last, and a small piece forced by
  the solver stretched the whole stack (one comparator reached 86 um2). Fix: only the
  first four unary steps short stack pieces; the last three are parallel segments on the
  length of the piece that is left, which is at least 0.5 um long.
- Comparators 1 to 6 take their unary steps on graded PMOS segments and their binary
  ones on the NMOS. With the stack there, comparators 3 to 6 needed 44 to 86 um2 each,
  because their PMOS binary units had to be long; the split was moved up from comparator
  3 to comparator 7, which brought the bank from 403 to 243 um2.
- Switch leakage. With hvt PMOS switches 0.15 um long the leakage bench first gave 1 mV,
  which turned out to be the bench driving comparators 3 to 6 on the wrong line type
  after the split moved. With the bench mended and the switches 0.5 um long (1.5 um
  wide, so that they still drop little), the off segments move a threshold by 0.14 uV at
  fs, 125 C, VDDL 1.62 V.

Result and what is open
-----------------------

The solver's last round (tt, 27 C, inverter 1 alone) gives steps of 0.29 to 4.17 mV and
a range of 119 to 166 mV each way from the zero code; comparator 4 steps 4.17 mV at one
carry, over the 4 mV limit. With mismatch (20 samples a corner on the bank alone) the
steps reach 32.8 mV and step back by up to 23.4 mV: the binary units are minimum-width
gates of 0.4 to 1 um2, and a unary step weighs sixteen of them against one segment.
The gate area on IN is 244 um2 against the 3-bit bank's 61 um2, and the IN capacitance
(3.78 pF at tt between thresholds) is well over the 1.4 pF of the delay budget. The gate
area of comparators 13 to 15 (10.1 to 11.1 um2) is also a little under that of the
3-bit comparators at the same thresholds (10.6 to 11.4 um2). Larger units would cut the
step mismatch and add capacitance, so both wait for the closing of corners and mismatch,
which will also decide whether fewer codes or a coarser LSB serve where the range is not
needed. The pending list holds the rows.
