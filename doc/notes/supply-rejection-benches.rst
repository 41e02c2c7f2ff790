Supply-rejection benches
========================

The psrr, ripple and line_step benches move VIN, which the shared fixture held as a plain
DC source. Two bench faults were met while they were written, both at tt on the
schematic.

VIN's PWL and the supply bench
------------------------------

The fixture's VIN source got an idle AC magnitude and a PWL, so that the new benches can
alter them. A transient takes a source's value from its PWL once it has one, so the
supply bench's ``alter vvin dc = 2.7`` would no longer have reached its threshold ramps.
The supply bench now sets the PWL beside the DC value at each VIN, and its figures are
those of the run before the change (1.17 mV at ff on the as-built regulator).

List index with an underscore
-----------------------------

The first ripple bench read its held level as ``$thresholds[$held_index]`` and failed with
"held: no such variable" and "thresholds: illegal index", so the held levels were not
those of the thresholds. ngspice ends a variable's name at an underscore inside a list
index. The check that held_code.ctl makes on the code at the start of each run caught it
("0 outputs high at the start where 7 are expected"), and the run was voided. The loop
variables are now ``comparator`` and ``side``.
