Regulator supply rejection
==========================

VIN is a buck controller's input, so it carries the power stage's ripple at 1 to 3 MHz
and slow line steps. A threshold moves by up to 0.72 of VREG in the 3-bit bank and up to
0.9 in the 4-bit one, so the rail has to reject VIN over the whole band and not only at
DC. The rows are ripple and ripple_vreg (200 mV square ripple with 5 ns edges at 1, 2 and
3 MHz, SENSE 3 mV from T1, T4 and T7, VREG within 2.4 mV), line_step and line_vreg (VIN
2.7 to 5.5 V and back in 10 us, SENSE 5 mV from the thresholds, VREG within 3.3 mV),
supply_dc (at most 1.2 mV of DC threshold shift over VIN) and psrr (at most -40 dB from
1 kHz to 10 MHz). Every figure below is from the schematic (`signoff sim ... --schematic`)
unless it says otherwise.

Cause
-----

The Miller branch (GATE, 70 kohm nulling resistor, two MIMs in series, VREG) ties GATE
to VREG above the loop's zero near 0.6 MHz. The pass device's source then follows VIN
while its gate follows VREG, so every millivolt on VIN reaches the pass device's
source-gate voltage, and only the loop's gain, some 20 times the pass device's own
conductance at mid-band, holds VREG. The psrr bench gave this for the regulator as
drawn:

======  ============  ============  ============  ===========================
Corner  Bank idle     Mid-code      1 mV below    Ripple bench, VREG
                                    T7
======  ============  ============  ============  ===========================
tt      -23.1 dB      -23.3 dB      -21.1 dB      12.8 mV, 156 code changes
ff      -20.5 dB      -20.6 dB      -19.9 dB
======  ============  ============  ============  ===========================

Compensation branch tied to VIN
-------------------------------

The fix keeps the branch and moves its far end from VREG to VIN: GATE, nulling resistor,
MIM, MIM, VIN. Above the zero GATE now sits 70 kohm from VIN instead of from VREG, so it
follows VIN and the pass device's source-gate voltage holds. The loop keeps its shape,
because with 236 pF of reservoir the output already sets the dominant pole. Above the
zero the OTA's gain is its gm times the nulling resistor in both versions, and at DC the
MIMs open in both. What is lost is the local feedback of the Miller branch, in which
VREG pulled GATE directly (the "1" beside the OTA's 20).

With only that change, the psrr bench's worst point was -48.6, -47.8, -43.2, -48.4 and
-48.8 dB at tt, ss, ff, sf and fs, and the ripple bench moved VREG by 0.74 mV at tt with
no code change. The margin at 1 mV below T7 (loop bench at seven points) fell from 66.5 to
62.7 deg at tt. The light-load loop gain dips to about -140 deg near 300 kHz at every
corner with 30 to 40 dB of gain left, so the loop is not conditionally stable.

The two MIMs in series stay. VIN - GATE is below 0.7 V in every start-up run, but it
reaches 5.2 V at VIN 5.5 V if VREG is held low while enabled, beyond one MIM's rating.

DC shift over VIN
-----------------

The worst psrr point at ff (-43.2 dB) lay at low frequency, and an operating-point sweep
of VIN showed why: at ff the OTA's offset (FB - VREF) was 4.5 to 6.6 mV and moved by
2.2 mV between 3.6 and 5.5 V. The mirror (w 4, l 2) ran at a source-gate voltage of
1.55 V, while the pass device at light load needs only 0.78 V, so the mirror's output
device sat near triode and the two input devices saw drains 0.8 V apart. The as-built
regulator gives the same 1.17 mV of supply shift at ff that the CI run records (1.16 mV
extracted), against supply_dc's 1.2 mV.

Sizes of the mirror and input pair were swept with the supply bench at ff and the loop
bench at seven points (worst margin at tt and fs), every try with the VIN-tied branch:

=====  ==============  ==============  ===========  ===============
Try    Mirror w / l    Pair w / l      Shift (ff)   Margin tt / fs
=====  ==============  ==============  ===========  ===============
drawn  4 / 2           20 / 1          1.17 mV      62.7 / 62.2
a      10 / 1          20 / 1          1.02 mV      63.1 / 62.9
b      10 / 1          20 / 2          1.41 mV
c      20 / 2          20 / 1          0.77 mV      60.2 / 58.8
d      20 / 1          20 / 1          0.89 mV      61.9 / 61.3
e      20 / 2          40 / 2          0.87 mV      56.3 / 55.8
f      40 / 2          20 / 1          0.68 mV      57.3 / 55.4
g      20 / 2          20 / 2          1.12 mV      56.2 / 57.2
h      30 / 1          20 / 1          0.82 mV      60.7 / 59.8
i      40 / 1          20 / 1          0.77 mV      59.5 / 58.3
d2     20 / 1, nf 2    20 / 1          0.88 mV      62.5 / 61.9
=====  ==============  ==============  ===========  ===============

A wider mirror lowers its source-gate voltage toward the pass device's and takes the
offset's VIN dependence with it, but its drain capacitance lands on GATE and costs
margin. d2 draws each mirror device as two fingers on a shared drain, which halves that
capacitance, and is kept: 0.88 mV of shift and no margin lost against the as-built
regulator's 62 deg. The wider mirror runs nearer weak inversion, so its share of the
OTA's offset grows. VREG's spread over 200 mismatch samples at sf and -40 C rose from
3.10 to 3.91 mV (1 sigma) with every block extracted (note "200-sample mismatch run").
That spread moves the thresholds together and their gaps very little.

Two more tries were not kept:

- NMOS cascodes on both input devices, gates on an ideal 2.0 V source (try e's sizes),
  gave 0.45 mV at ff. The offset's remaining VIN dependence is the input devices' own
  drain voltage, which the cascodes hold. It needs a bias generator that runs from
  enable without deadlock (at least four more devices and some 10 uA), so it was left
  for a later need.
- A 40 uA tail (eight units) on d2 gave 2 deg more margin and -50.2 dB at tt, but 1.01 mV
  of shift and 10 uA more current.

Other known ways
----------------

These were weighed and not tried:

- A pre-regulating follower from the native NMOS as the pass device's supply cannot
  leave the pass device in saturation at VIN 2.7 V and -40 C (design review P1).
- A capacitor from VIN to GATE matched to the pass device's gate capacitance adds
  capacitance on GATE, where it lowers the gate pole, and the match depends on process.
  The VIN-tied branch reaches the same end through 70 kohm and adds nothing on GATE.
- Cascode compensation removes the path from VREG into GATE, but with 236 pF on VREG the
  cascode node's pole (its gm over the compensation capacitance) and the local loop it
  closes could not both clear the crossover for a 5 to 1 range of pass device
  transconductance in a hand estimate.
- More reservoir lowers the crossover with it (design note "Regulator compensation tries
  at the trip point"), and at 2 MHz the 236 pF is 337 ohm against some 50 ohm of the
  closed loop.

Headroom at the 4-bit load
--------------------------

The regulator-alone bench with a 300 uA sink at VIN 2.7 V and -40 C (schematic, the
kept sizes) leaves every device of the signal path in saturation:

=========  ==================  ==================
Device     ss                  sf
=========  ==================  ==================
xpass      Vsd 0.816, Vdsat    Vsd 0.817, Vdsat
           0.269 V             0.267 V
xmirror2   Vsd 1.48, Vdsat     Vsd 1.52, Vdsat
           0.133 V             0.135 V
xinref     Vds 1.06, Vdsat     Vds 0.94, Vdsat
           0.080 V             0.082 V
tail unit  Vds 0.156, Vdsat    Vds 0.235, Vdsat
           0.058 V             0.058 V
=========  ==================  ==================

The loop's DC gain there is 65.5 dB (ss) and 64.6 dB (sf), and the margin 60.8 and
63.6 deg.

Result with every block extracted
---------------------------------

The CI run of commit 6ac05f9 (every block extracted, the regulator drawn as kept) gave
these worst figures over the five corners:

===============  ===========  ============  ==========================================
Row              Limit        Worst         Where
===============  ===========  ============  ==========================================
psrr             -40 dB       -45.5 dB      ff (try d on the schematic: -48.1 dB)
ripple           0            0             every corner
ripple_vreg      2.4 mV       0.91 mV       fs
line_step        0            0             every corner
line_vreg        3.3 mV       1.53 mV       ff
supply_dc        1.2 mV       0.88 mV       ff
pm_heavy         50 deg       58.9 deg      fs (61.6 deg before the change)
pm_light         50 deg       72.7 deg      ss
===============  ===========  ============  ==========================================

The layout costs about 3 dB of rejection against the schematic. The bottom plate of the
GATE-side MIM (COMPM) lies over the reservoir and couples some 77 fF to VREG (design note
"Regulator layout"). The heavy-load margin is 1.1 deg under the 60 deg that the plan
aimed at, and 8.9 deg over the limit.
