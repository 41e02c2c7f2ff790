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
VIN rail            2.0 um of metal 1, x 37.5 to 116.5 um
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
- Mirror: one diffusion with the fingers S D S D S, xmirror1 on the left and xmirror2 on
  the right, so the two devices lie side by side in one orientation and each has its
  drain in a single column of 2.9 um2, as in the schematic. A dummy on VIN stands beside
  each outer finger inside the same ring. The mirror is placed so that xmirror2's drain
  (GATE) stands straight above xinref's and xmirror1's drain (MIRROR) above xinfb's left
  one, and each pair of drains is joined by a single metal 2 column.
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

The compensation MIMs are four columns of two squares. The bottom plates are one metal 3
sheet for xcompv (VIN) and one for xcompr (COMPM). The generator brings each bottom plate
up to a metal 4 stub on one edge, so the units are mirrored such that xcompr's stubs face
xcompv's top plates, which are COMPM as well, and join them across the gap. xcompr's two
columns face each other with plain edges and join across it (COMPR). COMPM and COMPR leave
on metal 4 for the hold pairs and the nulling resistor above.

VIN reaches xcompv's sheet by a 1 um metal 3 strap at x 38 um, which drops from the left
end of the VIN rail past the hold pairs and over the VSS rail and the VREG bus. A metal 3
branch from the strap takes xhold2's VIN end. The VIN rail runs left past the pass device
to meet the strap.

Both bottom plates lie over the reservoir. In the extracted netlist COMPM has 332 fF to
VIN (in parallel with xcompv), 327 fF to COMPR (in parallel with xcompr), and 77 fF to
VREG and 55 fF to VSS from xcompr's sheet. VIN has 82 fF to VREG and 152 fF to VSS,
against 5 fF and 96 fF in the previous layout. The increase comes from xcompv's sheet.

GATE
----

GATE joins xinref's drain and xmirror2's drain on one metal 2 column, and the gate
pull-up's drain, the pass gates and the nulling resistor on a 21 um metal 1 track in the
channel, away from the rails and the MIMs. VREF leaves the input pair on metal 3 to the
right and rises at x 85 um, so that it does not run along the GATE column. The extracted
netlist (``signoff extract``, capacitance only) gives GATE 18.35 fF of wiring, against
18.36 fF for the previous layout (w=4 l=2 mirror) extracted the same way:

===========  ==========  ===========
To           Now (fF)    Before (fF)
===========  ==========  ===========
VIN          5.28        4.95
VSS          4.84        4.97
VREG         2.44        2.44
MIRROR       2.24        1.69
VREF         1.33        2.10
TAIL         1.22        1.22
others       0.99        0.98
===========  ==========  ===========

The wider mirror adds about 0.9 fF toward VIN and MIRROR. Before VREF was moved off the
GATE column, the new layout gave 1.87 fF to VREF, so the move takes 0.54 fF away.

Ports
-----

======  ========  ===================================================================
Port    Layer     Place (um)
======  ========  ===================================================================
VIN     metal 1   left end of the VIN rail, x 37.5 to 38.5, over the VIN strap
VSS     metal 1   left end of the VSS rail, x -1.8 to -0.8
VDDL    metal 1   over the enable PMOS's ring, x 118.5 to 120.2, top edge
VREG    metal 2   straight above the pass device's drain, top edge
FB      metal 4   x 70.3 to 71.3, top edge, beside FBIN
FBIN    metal 2   x 72.6, top edge
VREF    metal 3   x 85.0, top edge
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
  and the ten dummies dropped.
- Size: 221.0 x 201.3 um, tiq_regulator.area_um2 = 44484, as before the change.
- Wiring capacitance: tiq_regulator.wiring_fF = 2187.

The row runs benches/regulator_loop.sp: the regulator alone, with 150 or 300 uA drawn
from VREG by a bench current sink and 2 pF beside it. The figures are from that run
(extracted) and from ``signoff sim signoff/tiq_regulator.toml regulator_loop --corner
tt,ss,ff,sf,fs --at bank_load=150u,300u --schematic``:

======  ========  ==================  ==================  ===========  ===========
Corner  Load      Extracted PM (deg)  Schematic PM (deg)  Extracted    VREG (V)
        (uA)                                              fu (MHz)
======  ========  ==================  ==================  ===========  ===========
tt      150       66.1                70.0                9.57         1.801
tt      300       62.0                66.3                11.69        1.800
ss      150       60.7                65.2                11.92        1.884
ss      300       56.1                60.8                14.23        1.883
ff      150       71.3                74.1                6.97         1.674
ff      300       68.4                71.7                8.83         1.673
sf      150       70.7                73.7                6.58         1.675
sf      300       68.2                71.6                7.96         1.673
fs      150       62.1                66.5                12.95        1.883
fs      300       56.8                61.6                15.85        1.883
======  ========  ==================  ==================  ===========  ===========

The row asks for at least 50 deg. The layout costs 2.8 to 4.8 deg against the schematic,
and nearly all of it is GATE's wiring. With the bench deck of ss at 300 uA run again by
ngspice on edited copies of the extracted netlist, the margin is 56.1 deg as extracted,
60.3 deg with GATE's wiring capacitance removed, and 60.8 deg with all wiring capacitance
removed. Each femtofarad on GATE costs about 0.23 deg there. There is no bank here, so
the figures leave out the comparators' negative conductance near a trip point, which the
whole-circuit loop bench covers.

The whole circuit's supply rejection row (``signoff sim signoff/tiq_window.toml psrr``,
every block extracted, against the same run with ``--schematic``) gives:

======  ===================  ===================
Corner  Extracted (dB)       Schematic (dB)
======  ===================  ===================
tt      -46.3                -49.2
ss      -45.9                -48.4
ff      -45.5                -48.3
sf      -45.8                -48.4
fs      -46.8                -49.5
======  ===================  ===================

The row asks for at most -40 dB. The worst case is ff with the bank idle, near 1.1 MHz.
Runs of the ff deck on edited copies of the extracted netlist put most of the 2.8 dB on
COMPM's 77 fF to VREG and 55 fF to VSS. With both moved to VIN, the worst case becomes
-47.3 dB. A VIN shield on metal 2 under xcompr's sheet would do that, but it has to leave
a slot for the reservoir's VREG strap at x 92.7 um, and it adds VIN-to-VREG capacitance,
which costs the mid-code case near 10 MHz (0.44 dB for 50 fF in the same runs). It is
not drawn.

Redraw for the VIN-tied branch
------------------------------

The layout was redrawn when the compensation branch moved from VREG to VIN and the mirror
was widened:

- xcompv's sheet lost its metal 3 tab to the VREG bus and gained the VIN strap.
- xhold2's end left the VREG corridor for the strap's metal 3 branch.
- The mirror, two w=4 l=2 units before, is now the four-finger diffusion with dummies
  described above, and its drains sit over the input pair's.
- The VIN pin moved to x 37.5 um with the rail's left end, and the VREF pin to x 85.0 um.
- The size and area did not change.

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
  flattened into the pair's cell before it is placed, and the mirror's dummies into the
  mirror's cell in the same way.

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
