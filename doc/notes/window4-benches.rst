Benches of the 4-bit quantizer
==============================

Two bench faults were met while the 4-bit benches were written, both on the schematic.

Delay steps chained in one transient
------------------------------------

The 4-bit delay bench steps SENSE 60 times (near and full-range steps, both directions,
fifteen comparators). The 3-bit bench starts each step from its own operating point, and
for the 4-bit circuit an operating point costs about 1.2 s of CPU with ngspice's default
solver settings.

The first version therefore ran every step in one transient. Before each step SENSE
moved to the start level and rested there for 1 to 2 us, and a settling check compared
VREG over the last 100 ns of each rest. The check passed, but the delays did not agree
with steps that started from an operating point. For comparator 8 at tt, stepped from
0 V to 15 mV past T8, the chained run gave 194.9 ns and the step from its operating point
206.9 ns. A copy of the single step with a 0.5 us pulse of SENSE to 1 V placed before its
rest gave 192.2 ns with a 0.5 us rest and 195.6 ns with a 2.5 us rest, and IN still sat
0.4 mV and 0.06 mV above 0 V at those two edges. The circuit keeps a memory of the input
for microseconds, so a rest of that length is not the settled state that an operating
point gives. We did not find which nodes hold it.

Each step starts from the operating point at its start level again, as in the 3-bit
bench. Two changes keep the cost down:

- ``option noopiter`` after the threshold ramp, which goes straight to gmin stepping.
  It took 0.4 s a point against 1.2 s (ten points from 0 V to 1.6 V, tt).
- ``stop when`` ends each transient once Q_k is three quarters of the way across, so a
  step costs its own delay and no fixed window. A step that does not switch within 1 us
  withholds the figure.

The time step is at most 2 ns. On comparator 8 at tt the four delays were within 0.04 ns
of runs with at most 0.1 ns.

Chatter count off a whole number
--------------------------------

The hysteresis bench counts every crossing of each Q_k over the ramp up and down
(``benches/window4/transitions4.ctl``, the 3-bit count with fifteen outputs). At ff with
VDDL 1.62 V it printed extra_transitions = -3.33067e-15. The count is the mean of the
changes times their number, and the product fell a rounding error short of the whole
number. A count must not depend on that, so each output's count is now rounded to the
nearest integer. A PWL deck with fifteen outputs and two extra edges on Q4 gave
extra_transitions = 2. The 3-bit count in ``benches/transitions.ctl`` has the same
product and was left as it is.
