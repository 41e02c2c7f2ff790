Production procedure on crossed parts
=====================================

The production procedure must give a bin to every part that the tester reads correctly,
and a part whose thresholds are out of order is the part that the gap bins exist to
reject. The first version took each capture as a count of high comparators and stopped
with a CaptureError on any code that was not a thermometer code.

Cause
-----

A part with T4 rising at 835.0 mV and T3 at 841.2 mV reads 0001011 (Q7 first) from 836
to 841 mV, because Q4 is high while Q3 is still low. The count of high comparators has no
meaning there, so the procedure raised "not a thermometer code" and returned neither
thresholds nor a bin. A comparator glitch at one level gives the same code and was
treated as a fault of the tester as well. Note that the readout's sticky bubble flag is
set by such a part too, so the flag is information about the part.

Fix
---

The tester reads all seven bits, so each threshold is now found from its own bit. On
each ramp, coarse and then fine, T_k is placed at the step of Q_k that leaves the fewest
of its readings wrong. A bubble at one level elsewhere on the ramp therefore leaves T_k
where it is. When two steps fit equally well, the bracket spans both. On the fine ramp a
bracket wider than 1 mV still stops the procedure, because the fine ramp missed that
crossing. The readout is reset ahead of each burst, and the bubble flag is checked against
the codes: it must be set from the first bubble of the burst on and clear before it,
because it is loaded from the same code as the shift register.

The Result keeps every threshold, every gap (negative where two thresholds cross) and the
pad levels at which a bubble was read. The bins are checked in this order:

========================  ===========================================================
Bin                       Condition
========================  ===========================================================
crossed                   an adjacent gap, rising or falling, is below 0
bubble                    a code that is not a thermometer code was read at some level
gap_rising                an adjacent gap of the rising thresholds is below 25 mV
gap_falling               an adjacent gap of the falling thresholds is below 25 mV
hysteresis                a rising and a falling threshold differ by more than 4 mV
pass                      none of the above
========================  ===========================================================

A crossed part reads bubbles between its crossed thresholds, so crossed is checked first.
Two equal thresholds give a code that jumps by two and a gap of 0, which is a thermometer
code and bins as gap_rising or gap_falling.

A thermometer code that goes back against the ramp still stops the procedure. The
comparators then agree on an input that moved against the ramp, which points at the pad
drive and not at the part. The other faults that stop it are a missing or empty capture,
a capture at another level, a bit or a bubble flag that is not 0 or 1, a wrong bit count,
a bubble flag that disagrees with the codes, a threshold outside the 550 to 1250 mV
window, a fine ramp that misses a crossing and a plan that needs more than 400 pad levels.

A typical part still takes 368 pad levels. A crossed pair or two equal thresholds in one
coarse step take 326, because their fine steps are shared.

A ``signoff sim`` run of the production bench at tt with the new procedure, with the bank
and shifters extracted and the regulator and mux from their schematics, read no bubble and
binned the part as pass. Its largest difference from the direct SENSE ramp was 0.684 mV,
over 368 pad levels.
