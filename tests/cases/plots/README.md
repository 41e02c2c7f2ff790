Run folders cut down for tests/test_plots.py, laid out as signoff leaves them under spec/BENCH/CORNER.

| File | Source |
|---|---|
| */tt/cells.spice | the cell headers of a bench's cells.spice with tiq_bank extracted, the subcircuit bodies left out |
| */tt/run.sp | the first line of a deck that signoff wrote at tt |
| drift/tt/run.log | the figures of the drift bench at tt |
| model/tt/comparator.log | the delay lines of the model bench at tt |
| current_sweep/tt/run.log | three levels of the current_sweep bench at tt, out of order, and its largest current |
| loop/tt/loop_light.txt, loop_heavy.txt, run.log | five-point curves made up for the test, each with its 0 dB fall halfway between 1 and 10 MHz on a log scale (phase -110 and 250 deg there) |
| startup/tt/startup_waveform.txt, run.log | five rows of the start-up bench's waveform at tt and three of its figures |
| psrr/tt/psrr_idle.txt, psrr_mid.txt, psrr_below7.txt, run.log | four-point sweeps made up for the test, each the worst of the three at a different frequency, and the bench's figures |
