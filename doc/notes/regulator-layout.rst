Regulator layout
================

The regulator is drawn by layout/tiq_regulator.tcl, which places the kit's Magic device
generators (5 V NMOS and PMOS, thin-oxide MOS, cap_mim_m3_1, res_high_po and the NPN cell)
and wires them at coordinates written in the script. ``make build/layout/tiq_regulator.gds``
writes the GDS. Every device has the schematic's w, l and finger count, so the
extraction gives the reservoir's 60 fingers of 50 um, the resistors' 61 units of
12.3 um and the MIMs' 30 um squares and 30 x 17 um halves.

Floorplan
---------

The cell is 221.0 um wide and 201.3 um high, and signoff gives
tiq_regulator.area_um2 = 44484. The reservoir fills the lower 154 um, and the MIMs sit
over it on metal 3 and metal 4, above its poly, local interconnect, metal 1 and six
metal 2 straps. From the bottom up:

==================  ======================================================================
Band                Content
==================  ======================================================================
reservoir           three rows of ten finger pairs, xcompv and xcompr on the left over it,
                    the MIM across Ra (xff1, xff2) on the right under the divider's FB end
VREG bus            1.2 um of metal 2 over the top row's gate bar
VSS rail            2.95 um of metal 1 across the whole cell
NMOS tier           hold pairs, nulling resistor, input pair, tail row, latch and enable
                    NMOS, NPN, divider row
channel             GATE and MIRROR on metal 1, VREG on metal 2, the latch, enable and
                    bias nets on metal 3 tracks
PMOS tier           pass device, gate pull-up, mirror, latch PMOS, enable PMOS
VIN rail            2.0 um of metal 1, x 54.5 to 116.5 um
==================  ======================================================================

Every 5 V device sits inside a generator's guard ring, inside the thick-oxide marker
that Magic draws around it. The PMOS of the VIN tier share one n-well, the two
pseudo-resistor pairs (xhold1 and xhold2, xhold3 and xhold4) have n-wells of their own tied
to HOLDV and HOLDG by their rings, and the enable inverter's PMOS has a thin-oxide n-well
on VDDL, 2.05 um from the VIN well.

Matching
--------

- Input pair: one diffusion with the fingers xinfb, xinref, xinref, xinfb, so the two
  devices share a centroid and xinref's drain on GATE is a single column of 2.9 um2,
  as in the schematic. A dummy on VSS stands beside each outer finger inside the same
  ring.
- Mirror: xmirror1 and xmirror2 side by side, in one orientation, in one ring.
- Tail: the bias diode in the middle of six tail units, with a dummy at each end, all
  identical units of 20 um in one ring, so the mirror ratio holds across the row.
- Divider: one row of 52 units, a dummy at each end, then the Ra and Rb block, Rc and the
  preload. Rb's five units sit at positions 3, 8, 13, 17 and 22 of the block of 24, so the
  centroids of Ra and Rb lie 0.15 um apart and VREG follows the unit count.
- Nulling resistor: 11 units and two dummies in a row of their own above the MIMs, with
  GATE at the top of the first unit and COMPR at the bottom of the last.

The reservoir's fingers are drawn in pairs, each pair in a tap ring, with neighbouring
rings sharing a leg. Magic's full rules ask for a p-tap within 15 um of every n-diffusion
(LU.2), and ten 50 um fingers on one diffusion would leave the middle of the inner
columns 25 um from the taps at the finger ends and farther from the side taps. Five
pairs make one schematic device.

MIMs
----

The Miller MIMs are four columns of two squares. The bottom plates are one metal 3 sheet
for xcompv (VREG) and one for xcompr (COMPM). The generator brings each bottom plate up to
a metal 4 stub on one edge, so the units are mirrored such that xcompr's stubs face
xcompv's top plates, which are COMPM as well, and join them across the gap. xcompr's two
columns face each other with plain edges and join across it (COMPR). COMPM and COMPR leave
on metal 4 for the hold pairs and the nulling resistor above.

The bottom plate of xcompr lies over the reservoir. Its extracted capacitance goes mostly
to VREG (410 fF, in parallel with xcompv) and to COMPR (327 fF, in parallel with xcompr),
and 55 fF to VSS.

GATE
----

GATE joins xinref's drain, xmirror2's drain, the gate pull-up's drain, the pass gates and
the nulling resistor on a 21 um metal 1 track in the channel, away from the rails and the
MIMs. The extracted netlist (``signoff extract``, capacitance only) gives GATE 18.4 fF of
wiring:

===========  ===========
To           fF
===========  ===========
VSS          4.97
VIN          4.95
VREG         2.44
VREF         2.10
MIRROR       1.69
TAIL         1.22
others       0.99
===========  ===========

That is about the 20 fF that the whole-circuit runs estimated for GATE (see the note on
the Miller branch order).

Ports
-----

======  ========  ===================================================================
Port    Layer     Place (um)
======  ========  ===================================================================
VIN     metal 1   left end of the VIN rail, x 54.5 to 55.5, beside the pass device
VSS     metal 1   left end of the VSS rail, x -1.8 to -0.8
VDDL    metal 1   over the enable PMOS's ring, x 118.5 to 120.2, top edge
VREG    metal 2   straight above the pass device's drain, top edge
FB      metal 4   x 70.3 to 71.3, top edge, beside FBIN
FBIN    metal 2   x 72.6, top edge
VREF    metal 3   x 78.1, top edge
IBIAS   metal 2   x 95.0, top edge
EN      metal 2   x 121.6, top edge
CLR     metal 2   x 123.1, top edge
======  ========  ===================================================================

FB and FBIN are separate ports, side by side at the top edge, so that the level above can
join them with a short strap. FB reaches its pin on metal 4 over the PMOS tier from the divider's FB
end at x 139.6 um.

The regulator's own VSS current, about 77 uA by the schematic's figures (5 uA of bias,
30 uA of tail, 32 uA of preload and about 10 uA through Rc), enters the rail at the tail
row and at the divider's end. Computed with 0.125 ohm per square for metal 1, the rail
rises by about 0.3 mV at the tail row and 0.5 mV at the divider's end against the pin.
The signed-off netlist has no wire resistance, so this drop is not simulated.

Results
-------

``signoff run signoff/tiq_regulator.toml`` ended SIGNOFF PASS:

- DRC: no violation in the kit's KLayout deck or in Magic's full rules.
- LVS: 105 devices and 10 ports match, after parallel fingers and series units are merged
  and the eight dummies dropped.
- Wiring capacitance: tiq_regulator.wiring_fF = 2102.

The row runs benches/regulator_loop.sp: the regulator alone, with 150 uA drawn from VREG
by a bench current sink and 2 pF beside it, about twice the bank's own gate and wiring
capacitance on VREG. The figures are from that run (extracted) and from
``signoff sim signoff/tiq_regulator.toml regulator_loop --corner C --schematic``:

======  ==================  ==================  ===========  ===========
Corner  Extracted PM (deg)  Schematic PM (deg)  Extracted    VREG (V)
                                                fu (MHz)
======  ==================  ==================  ===========  ===========
tt      69.0                73.7                9.88         1.803
ss      63.3                68.6                12.11        1.886
ff      76.0                79.4                7.06         1.678
sf      75.0                78.5                6.62         1.680
fs      64.1                69.6                13.40        1.885
======  ==================  ==================  ===========  ===========

The row asks for at least 50 deg. The layout costs 3.4 to 5.5 deg against the schematic.
This run was not broken down by node. There is no bank here, so the figures leave out the
comparators' negative conductance near a trip point, which the whole-circuit loop bench
covers.

Failures met
------------

HVNTM between shared ring legs
  Three 5 V NMOS whose generator rings shared a leg gave hvntm.2 markers in Magic's full
  rules. The tip implant of each device is cut back 0.185 um from the ring, and across a
  single 0.29 um leg the two implants came 0.66 um apart, under the 0.7 um of hvntm.2.
  Rows of 5 V NMOS units are now one generator device with doverlap 0 and a single ring,
  and other 5 V NMOS have rings of their own. The reservoir's thin-oxide rings still
  share legs, which passed.

Thick-oxide marker of the input dummies
  With the dummies placed as cells of their own inside the input pair's ring, Magic wrote
  the GDS with six "parent and child disagree on CIF" errors on HVI. The dummies are now
  flattened into the pair's cell before it is placed.

Generator widths
  The generators take w as the width of one finger. The first draw passed total widths
  and made the pass device's fingers 40 um wide.

Gate pads over the VSS rail
  The input pair has gate contacts at both ends, and its bottom pads came within 0.14 um
  of the rail. The rail's top edge is now 0.27 um below them, and the thin-oxide enable
  NMOS, whose diffusion sits closer to its ring, is raised by 0.25 um.

Open VDDL source
  The first LVS reported "port VDDL lacks 1 pfet_01v8 source/drain": the enable PMOS's
  source column did not reach its ring. It is now stretched to the ring's top leg.

Tap ring contacts
  The contact strips added on the hold rings' top legs had 0.03 um of metal 1 at their
  ends, against the 0.06 um that met1.5 asks in one direction.

Large metal 4
  The COMPM strap from xcompv's top plate first met the plate's finger 0.26 um from its
  edge and left a notch that met4.5a reported. It now runs down the finger's centre, 1 um
  wide.

Kit buffer layout
  signoff first looked for the enable buffer's layout under the library's pattern,
  build/layout/sky130_fd_sc_hd__buf_2.gds. The buffer's [[cell]] entry now sets
  layout = "", which takes that default away, and the kit's own layout is extracted.

Operating point lost by the AC runs
  In the bench, vectors taken after the operating point belong to its plot, and an
  ``ac`` run makes another plot current, so ``$&vreg_op`` failed after the AC runs.
  The bench keeps the value in a variable before the AC runs.
