Chatter count on the slow ramp
==============================

The hysteresis bench ramps SENSE up and back down at 4 mV/us and takes the first rising
and first falling crossing of each Q_k. A comparator that chatters at its trip point
crosses VDDL/2 several times, and those measures never see the extra edges. The bench
now also counts every crossing of each Q_k over the whole ramp (benches/transitions.ctl)
and prints extra_transitions, the count beyond one rising and one falling edge of each
output. The project row chatter holds it at 0 at every corner, at -40, 27 and 125 C and
both ends of VDDL.

A bench fault
-------------

The first count was written ``let high = q_edge$k > 0`` inside a foreach loop. ngspice
took the ``>`` as output redirection there, wrote a file named 0, and left high as the
raw edge voltage, so the count came out between 3.3 and 4.6 per output instead of 2.
A test deck outside loops had given the right answer. The comparison is now written
``gt``. A failed let also keeps the old vector, so high is reset before each output and
a missing edge vector withholds the figure.

tests/test_transitions.py runs the count on PWL outputs with known crossings: none extra,
three on Q1, one on Q7, two outputs at once, and a missing output, which must print no
figure.

At tt the six runs of the row gave 0 (``signoff sim`` of the hysteresis bench, bank and
shifters extracted, regulator and mux from their schematics).
