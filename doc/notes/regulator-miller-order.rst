Miller branch order and unit devices
====================================

The Miller branch of the regulator ran VREG, MIM, nulling resistor, MIM, GATE, with the
second MIM's bottom plate (metal 3, its second terminal) on GATE. The kit's model leaves
that plate's parasitic out, and Magic extracts about 54 fF over field and 137 fF over
metal 1. On GATE it moves the gate pole from about 22 MHz to 9.5 MHz. A whole-circuit run
with 137 fF more on GATE gave a heavy-load margin of 41.4 deg at fs and 43.1 deg at ss,
against the specification's 50 deg.

Fix
---

The branch now runs GATE, nulling resistor, MIM, MIM, VREG:

- the nulling resistor sits next to GATE, and only half of its own poly capacitance
  (about 5 fF) lands there,
- the GATE-side MIM has its top plate on COMPR (between resistor and MIM) and its
  bottom plate on COMPM (between the two MIMs),
- the VREG-side MIM has its top plate on COMPM and its bottom plate on VREG, where the
  reservoir holds it,
- the pseudo-resistor pairs hold COMPM between COMPR and VREG, and COMPR follows GATE
  through the resistor at DC.

A parasitic on COMPM sits in series between two 7.2 pF capacitors, so 140 fF there lowers
the Miller capacitance by about 2% and moves no pole.

For the layout, every device of the regulator was also made one that the kit's
generators draw as it is:

- each 60 um MIM became four 30 um squares (the generator's largest) in parallel, and
  the 32 um MIM across Ra two halves of 30 x 17 um,
- Ra, Rb, Rc, the preload and the nulling resistor became series units of one
  res_high_po, w = 0.69 um and l = 12.3 um (6.33 kohm each with its head): Ra 19 units,
  Rb 5, Rc 17, preload 9, nulling resistor 11. Each unit carries its own head, so the
  unit counts set the ratios. Ra to Rb is 19 to 5, against 3.816 before, which moves
  VREG by less than 1 mV,
- the reservoir fingers became 50 um wide (nf = 10 for each 500 um device), which keeps
  the extracted netlist at 60 fingers in place of 300.

Runs
----

``signoff sim signoff/tiq_window.toml BENCH --corner C`` on the schematic of the
reordered regulator, with bank and shifters extracted, an estimated 20 fF on GATE and an
estimated 140 fF on COMPM:

======  ==========  ==========  =========  ==========  ==========  ========
Corner  PM light    PM heavy    Settling   MIM stress  VREG peak   Step
======  ==========  ==========  =========  ==========  ==========  ========
tt      77.7 deg    64.5 deg    0.69 us    1.80 V      1.803 V     0 errors
ss      76.1 deg    63.2 deg    0.81 us    1.35 V      1.887 V
fs      77.0 deg    62.4 deg    0.67 us    2.75 V      1.885 V
======  ==========  ==========  =========  ==========  ==========  ========

The CI run of b0440ca, with the old order and no parasitic on either node, gave
64.1 deg at tt and 61.7 deg at fs for the heavy load. VIN current at tt rose from 161.8 to
162.4 uA with the 32 uA preload of 9 units.
