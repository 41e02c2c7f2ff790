Trim search bench
=================

benches/window4/search.py runs the trim search on the whole 4-bit quantizer at one corner
and sample, then measures the trimmed quantizer. The search and the 27 C measurements
share one ngspice session in pipe mode, with the trim lines on voltage sources that each
run alters; -40 C and 125 C have a session each. Loading the models and the netlist takes
about 7 s of CPU, more than most of the search's short transients, so one session serves
all the runs at a temperature. At tt the trimmed ramp up and down runs in a deck of its
own, with the codes shifted into tiq_trim in Icarus through d_cosim.

Faults met while writing it
---------------------------

- d_cosim hung on the trim register's 165-bit port. The first ramp through tiq_trim ran
  for ten minutes of CPU on a 200 ns transient, stuck at the register's first reset edge.
  A wrapper module with fifteen 11-bit ports, one for each comparator, runs in well under
  a second. The bench writes that wrapper around the unchanged RTL.
- No reset at time zero. With trim_rst_n held low from time zero, Icarus saw no falling
  edge, the register stayed unknown, and every trim line came out low (the code of the
  highest thresholds). The search found thresholds 60 to 100 mV high. The bench now
  starts with trim_rst_n high and gives it a falling edge.
- Reading an output on its way. With the pad exactly at a nominal threshold, a comparator
  a fraction of a mV from it was still between the rails when read 100 ns later, and the
  first version stopped on it as an error. The bench now reads each output against VDDL/2,
  as the readout's synchroniser does, which is what the tester reads too.
- A node name that matched the error check. The session's log echoes node names, and
  ``xdut.xcore.xreg.mirror`` matched a search for "rror". The check now takes only lines
  that begin with "error", and the stop messages of a transient.
- An alter list is dropped past about a thousand numbers, so the two staircases of the
  nearest-of-two step (135 levels each) run as two transients.

CPU
---

At tt a search with its trimmed measurements took 4.6 CPU-minutes (the schematic of
tiq_bank4, the other blocks extracted), against 6.3 for the first version with a deck for
each run. Most of the rest is the search's nine transients at 27 C.
