Design review
=============

The plan was read by reviewers who had no part in it and who had only the
requirements and the plan. They worked concrete cases through it on paper and
reported the faults below. A second reading of the plan added the cases marked
R2. Each row names the test or run that covers it now, or says that the part is
not built yet and where it stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drift on a flat 1.8 V rail. The lvt PMOS threshold falls faster with
       temperature than the NMOS one, so the upper thresholds drift by well over
       90 mV from -40 to 125 C, and sizing cannot cancel it.
     - serious
     - VREG falls with temperature, set by a diode-connected element in the
       feedback network. The project's sweep of single inverters showed that the
       flat-rail drift depends on the switching point alone (about 0 mV at
       0.72 V, about 180 mV at 1.08 V) and not on lengths, so the slope is
       -1.1 mV/K rather than the planned -1.8 mV/K, which would overcorrect T1.
     - drift row at every corner; design note on the rail slope (single
       comparator, flat and sloped rail, T1, T4, T7)
   * - 2
     - Gaps at -40 C shrink to about 40 mV before mismatch on a flat rail, so
       the budget closes below 25 mV. A 20-sample run may hide a marginal gap.
     - serious
     - sloped rail; process and temperature budgeted together at the cold
       corners; a 200-sample run at the worst corner
     - gap row (5 corners, 3 temperatures, 20 samples); the 200-sample run at sf,
       -40 C (``make montecarlo``, worst gap 34.4 mV), recorded in its note
   * - 3
     - A 1.8 V transmission gate gated from VDDL conducts nowhere between about
       0.70 and 1.05 V at ss, -40 C, VDDL 1.62 V. DC benches draw no current
       through it and hide the dead band.
     - serious
     - 5 V transmission gates whose gates swing from VSS to VIN through a 5 V
       shifter, PMOS wells on VIN
     - project row ``mux_ron`` (worst on-resistance over 0.5 to 1.3 V at every
       corner, VDDL 1.62 V); delay row
   * - 4
     - With EN low at VIN 5.5 V the whole of VIN stands across the Miller
       capacitor, beyond the MIM's 5.0 V rating.
     - serious
     - compensation arranged so that no MIM exceeds 5.0 V
     - project row ``cap_stress`` (startup bench, EN low, high and low)
   * - 5
     - The 5 V enable latch at the kit's fs corner, -40 C, VIN 5.5 V, VDDL
       1.62 V needs a large NMOS-to-PMOS strength ratio, and the plan's corners
       read sf and fs backwards.
     - serious
     - corners follow the kit's parameter files; both 5 V shifters are sized at
       that crossing
     - settling row at every corner (the fs corner is exactly this crossing)
   * - 6
     - A 100 mV input step changes the bank current by tens of uA, so VREG
       moves and the upper thresholds shift against the 20 mV overdrive.
     - serious
     - VREG reservoir and loop speed chosen on the step figures
     - delay bench prints the VREG excursion of every step at every corner;
       see also R2-1
   * - 7
     - The delay budget counted the input RC once.
     - moderate
     - input time constant at most 1.2 ns, budgeted as tau (1 + ln 5) + 0.5 ns
     - delay bench prints when IN crosses each threshold, at every corner with
       VDDL 1.62 V
   * - 8
     - Heavy-load phase margin taken at T4, where .ac linearises a comparator in
       mid-transition.
     - moderate
     - superseded by R2-3, which asks for the opposite: the margin is taken
       through each threshold, not away from them
     - loop rows (see R2-3)
   * - 9
     - The model's ramp lag taken as slope times step delay is wrong by several
       mV at 1 mV/ns.
     - moderate
     - model ramp at most 0.1 mV/ns, lag from a single-comparator ramp at the
       same slope
     - locked model row at every corner (model bench, whole-circuit ramp at
       0.1 mV/ns); unit test ``test_lag_scales_with_slope_as_a_power_law``
   * - 10
     - VIN up with VDDL down leaves both 5 V latches with both inputs low, so
       the regulator may start by itself, and mux wells on a dead VDDL clamp
       SENSE.
     - moderate
     - both 5 V shifters resolve to disabled and to SENSE with both inputs low;
       mux wells on VIN
     - project rows ``vreg_before_en`` and ``sense_leak`` (power-sequence
       bench)
   * - R2-1
     - SENSE steps from 0 V to 0.92 V. The bank current rises within
       nanoseconds from near zero to about 120 uA, VREG dips until the OTA
       responds, T5 falls below 0.92 V and Q5 goes high falsely. At -40 C the
       reverse step lifts VREG above 1.98 V.
     - serious
     - The case held for the first regulator (285 mV dip on a 0 to 150 uA
       step). VREG now has a 236 pF reservoir and a 30 uA preload, and the loop
       bench carries both.
     - project rows ``step_codes`` and ``step_vreg`` (step bench: from 0 V and
       from 1.6 V to the middle of every code and back, all seven outputs)
   * - R2-2
     - The gap and delay rows are judged on schematics in a configuration of
       kind models, although the specification sets them on extracted
       transistors. A drawn bank would also lose its estimated wire loads.
     - serious
     - a configuration of kind analog for the drawn bank and shifter, with the
       whole-circuit gap and delay benches run on their extracted netlists
     - configurations of kind analog for tiq_bank and tiq_shifter (DRC, LVS,
       extraction and one row each); every whole-circuit bench, the gap and delay
       rows among them, simulates both extracted netlists
   * - R2-3
     - The heaviest bank load is at a threshold, where stage 2's current peak
       gives a negative conductance comparable with the pass device's gm. A
       bench kept 10 mV away from every threshold never sees it.
     - serious
     - pm_heavy is the lowest margin over a 1 mV sweep of SENSE through every
       threshold, with one point exactly on each. The case held: exactly on a
       threshold the shifter's input inverter on VREG gave -65 deg at tt and the
       comparator chattered. The shifter now draws no current from VREG.
     - pm_heavy row (loop bench); design note on the trip-point margin
   * - R2-4
     - A strobe loads a code that entered the synchroniser on the previous
       burst of clocks, so with a stopped clock every threshold reads one pad
       step late.
     - moderate
     - the tester must give at least two clk edges after the pad and Q settle
       before the strobe's load edge; the production procedure issues them and
       the readout bench stops the clock between readings
     - readout bench (readings with the clock stopped, and codes that change one
       edge before the load, which load the older code); production row, whose
       procedure gives two clk edges before every load edge

Review of the first circuit
---------------------------

The first whole circuit was read block by block and run again outside CI (one whole
sign-off run on a clean clone, single benches at crossings of the specified ranges and a
second mismatch draw). Its findings are marked C.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The shifter fights the bank. Its latch PMOS on VDDL pulls against inverter 2
       through an NMOS whose source is C_k. At fs, 125 C, VDDL 1.98 V Q7 never falls
       for a 20 mV overdrive step and T7 falls 29.6 mV below its rising value. At ff
       the hysteresis of T7 is 14.0 mV. CI ramped upward only.
     - serious
     - C_k drives gates only: an inverter on VDDL makes its complement, and both latch
       pull-downs are gate-driven. Nothing in the shifter connects to VREG. The new
       shifter had its own review (S1 to S5 below).
     - project rows ``hysteresis`` (thresholds bench, up and down, at -40, 27 and
       125 C with VDDL 1.62 and 1.98 V) and ``delay_hot`` (125 C, VDDL 1.98 V), both
       at every corner; the note on the gate-driven shifter
   * - C2
     - The heavy-load phase margin misses at ss (46.0 deg) and fs (48.5 deg), and is
       48.0 deg with ss transistors and low passives. Just below T7 the bank loads
       VREG with about -3.9 mS at the crossover against j8.0 mS of reservoir, and the
       lag of FB behind VREG through the resistors' parasitics costs 6 deg more.
     - serious
     - a 2.1 pF MIM across the upper feedback resistor and a 30 uA OTA tail. The
       reservoir and the nulling resistor stay, because neither raises the loop
       conductance at the crossover (note on the compensation tries).
     - locked rows pm_light and pm_heavy at every corner; the crossing of ss
       transistors with low passives (crossings run); note on the trip-point margin
   * - C3
     - The gap margin at sf, -40 C is thin (41.8 mV without mismatch, 33.8 mV at
       worst over 40 samples), and T6 and T7 spread by 3.7 mV against the planned
       2.5 mV. No 200-sample run was made.
     - moderate
     - the 200-sample run, with the sigma of each gap and the regulator's common
       share of each threshold; comparators enlarged only if its worst gap falls
       below 30 mV
     - ``make montecarlo``; note on the 200-sample mismatch run
   * - C4
     - The rail slope of -1.1 mV/K is not at its balance point, so T7 drifts 59 to
       64 mV while T4 barely moves.
     - moderate
     - -1.24 mV/K, set by the feedback ratio alone (no resistor from FB to VSS). Drift
       fell to 47 to 48 mV, the cold gap rose by 0.5 mV and VREG peaks at 1.891 V.
     - drift and gap rows; vreg_peak and step_vreg rows; note on the rail slope
   * - C5
     - CI creates a Python venv but does not install the venv module where it is
       missing.
     - minor
     - .ci/run installs python3-venv when ensurepip or venv cannot be imported
     - .ci/run

Review of the new shifter and the layout plan
---------------------------------------------

Before the shifter was sized, it was read together with the layout plan of the bank and
the shifter by a reviewer who had no part in either, with the specification and the
netlists only. Cases computed on paper are marked so, the others come from the reviewer's
own scratch ngspice decks (ideal VREG and CLR). Its findings are marked S. It found the
new shifter free of ratioed inputs and of VREG current, with no hysteresis visible at IN
(at most 0.05 mV), a flip of Y on A between 0.71 and 0.98 V at every corner, and at most
0.9 ns of added delay.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Start-up code. With IN at 0.93 V, tt, the thresholds scale with VREG while it
       ramps after EN, so Q7 is high from 4.7 us to 8.8 us although the code should
       be 4. CLR follows EN and does not wait for regulation.
     - moderate
     - none in the circuit. The code is valid only once VREG has settled, and the
       settling limit (20 us after EN) bounds that. The datasheet must say that the
       code is not valid before then.
     - settling row (startup bench); the datasheet's operating conditions
   * - S2
     - The input inverter's PMOS sees 0.3 V of gate drive with C_k at VREG 1.69 V and
       VDDL 1.98 V, and leaks 2.9 uA at ff, 125 C (about 20 uA for seven shifters).
     - minor
     - that PMOS is now a pfet_01v8_hvt (0.16 uA at ff, 125 C, scratch deck)
     - note on the gate-driven shifter
   * - S3
     - The extraction is capacitance only and the level above is a schematic, so no
       simulated netlist holds rail resistance. The worst static bank current is
       123 uA (ff, -40 C), not the 80 uA of the plan, and a narrow rail fed from one
       end would move the far comparator by more than 0.2 mV in transients.
       (hand, with a simulated bank current)
     - moderate
     - rails sized for 123 uA static and 200 uA in transients, and the drop checked
       once by resistance extraction of the rails
     - note on the bank layout
   * - S4
     - A met2 C_k at the top edge would cross a met2 strap of the top VSS rail, and
       o_k must cross the VREG rail and its tap strip. (hand)
     - minor
     - crossing layers named in the bank layout
     - LVS of the bank (analog configuration of tiq_bank)
   * - S5
     - With only A, CLR and Y labelled, VDDL and VSS of the shifter would extract as
       inner nets and the extracted cell would lose two ports. (hand)
     - minor
     - VDDL and VSS labelled on their rails
     - LVS of the shifter (analog configuration of tiq_shifter)

Review of the landed work
-------------------------

The landed work (bank and shifters drawn, model, readout and production procedure) was
run again on a clean clone with an empty HOME, and single benches were run outside CI at
points that the rows do not reach. The bank and shifters were extracted and the
regulator and mux schematic in those runs. Its findings are marked D.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A part whose rising T4 (835.0 mV) lies below T3 (841.2 mV) reads 0001011 at
       836 mV, and the production procedure raised "not a thermometer code" in place
       of returning its thresholds and a gap bin.
     - serious
     - each threshold from its own bit's transition; bins crossed and bubble ahead of
       the gap bins, with every threshold and gap returned (negative where two
       cross); tester faults still raise
     - cases crossed_pair, crossed_on_falling_ramp, equal_thresholds and the bubble
       cases of tests/cases/production (tests/test_production.py); production row;
       note on crossed parts
   * - D2
     - The delay rows stepped from 80 mV before the threshold only. Steps from 0 V and
       from 1.6 V to the same overdrive took 14.0 ns at sf and 15.3 ns at ss, 125 C,
       VDDL 1.98 V, outside CI.
     - moderate
     - the delay bench also steps from 0 V up and from 1.6 V down to 20 mV past each
       threshold, and keeps the worst step
     - delay and delay_hot rows at every corner (CI run of 8763fd2, every block
       extracted: 13.98 ns at sf, 15.19 ns at ss, 125 C, VDDL 1.98 V)
   * - D3
     - The heavy-load margin was taken at each corner's own temperature, so fast
       silicon was never seen cold, where the bank current peaks.
     - minor
     - ff at -40 C (VIN 5.5 V, VDDL 1.98 V, low passives) joins the crossings
     - ``make crossings`` (corner ff_cold, 60.8 deg with every block extracted); note
       on the crossings
   * - D4
     - Start-up was taken with SENSE at 0.90 V only. At 0 V it settles in 0.79 us with
       the same VREG peak.
     - minor
     - none, the case held
     - the run of the finding
   * - D5
     - The function ramp crosses a threshold in about a nanosecond, and the slow ramps
       kept only the first crossing of each output, so chatter at a trip point could
       not show.
     - minor
     - the hysteresis bench counts every transition of each Q_k over its slow ramp up
       and down
     - project row ``chatter`` at every corner, -40, 27 and 125 C and both VDDL ends;
       tests/test_transitions.py; note on the chatter count
   * - D6
     - Command benches ran the machine's python3, not the venv into which CI installs
       numpy.
     - minor
     - .ci/run puts build/venv/bin first on PATH
     - .ci/run on a clean clone
   * - D7
     - Two lists of what is not met, and the unmet stretch figure in neither.
     - minor
     - signoff/pending is the one list, with listed misses and unmet stretch figures
       under keys with no colon; tests/misses is gone
     - ``make pending`` in CI
   * - D8
     - benches/production.py carried a copy of the sign-off's log patterns to decide
       whether ngspice failed.
     - minor
     - the bench fails on ngspice's exit status and on a missing or short table of its
       own
     - tests of the bench's reader with truncated, late and thinned tables
       (tests/test_production.py)
   * - D9
     - ``make`` on a fresh clone did not build the layouts, and its grep let signoff's
       "there is no file build/layout/tiq_bank.gds" through with exit 0.
     - moderate
     - the target builds the layouts first and fails unless T1 to T7 are printed
     - ``make`` on a fresh clone

Review of the plan for the drawn regulator
------------------------------------------

The plan for drawing the regulator and the mux was read by a reviewer with no part in
it, from the as-built netlists, the design notes and the kit's files. Its finding on the
regulator is marked T.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T2
     - With the reservoir under the Miller MIMs, the bottom plate of the MIM on GATE
       adds about 137 fF there over metal 1, and the heavy-load margin falls to
       41.4 deg at fs and 43.1 deg at ss (whole-circuit run with 137 fF more on GATE).
     - serious
     - Miller branch reordered as GATE, nulling resistor, MIM, MIM, VREG, each bottom
       plate on the node nearer VREG
     - pm_heavy at every corner with the regulator extracted (61.6 deg at fs, CI run of
       8763fd2, 18.4 fF of wiring on GATE); the regulator's own row ``pm_heavy_alone``
       (63.3 deg at ss); notes on the Miller branch order and the regulator layout

Review of the drawn regulator and mux
-------------------------------------

The landed work with every block drawn was run again on a clean clone, and single benches
were run with VIN moving in time, which no row did. Its findings are marked E.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - CI's cost had grown, and wall time alone could not compare landings made on
       different machines. The loop, delay and model benches were the longest runs, and
       the model bench ran again at every corner under its planted fault.
     - moderate
     - CPU time (user and system) of each configuration and of the whole CI run printed
       by CI and recorded in the README; the longest benches cut in work with the same
       corners, points, steps and limits
     - the README's CPU-minutes, both runs on one machine: the whole-circuit
       configuration took 100.5 CPU-min before and 90.9 after with the new rows, the
       whole of CI 109.1 and 99.9 (CI run of 6ac05f9). Run for run the machine varies by
       some 10%, so the two designs' whole-circuit configurations were also run side by
       side on four cores each: 124.7 against 105.9 CPU-min. Design note on the CPU cost
       of the loop, delay and model benches
   * - E2
     - The Miller branch tied GATE to VREG above the loop's zero, so VIN reached VREG at
       -23 dB near 2 MHz (tt) and -21 dB at worst, and 200 mV of square ripple moved
       VREG by about 12 mV. No row moved VIN in time.
     - serious for the 4-bit quantizer, moderate for the 3-bit one
     - compensation branch tied to VIN, so GATE follows VIN above the loop's bandwidth;
       wider mirror for the DC shift
     - project rows ``ripple``, ``ripple_vreg`` (0.91 mV at worst), ``line_step``,
       ``line_vreg`` (1.53 mV), ``supply_dc`` (0.88 mV) and ``psrr`` (-45.5 dB) at
       every corner, every block extracted (CI run of 6ac05f9); the datasheet's PSRR
       curve; design note on the regulator's supply rejection
   * - E3
     - The production bins compared gaps and hysteresis with the limits directly, so a
       true gap of 24.9 mV read 25.0 mV and passed.
     - moderate
     - test limits guard-banded by the screen's own error (30 mV and 2.619 mV), with the
       derivation and yield cost in the datasheet's production section
     - cases gap_24_9_reads_25 and gap_one_guard_band_above_limit in
       tests/cases/production; design note on the guard band
   * - E4
     - A part with a comparator that never switched inside the ramp made the screen
       raise the error meant for a tester fault, so it got no bin and no thresholds.
     - moderate
     - bin ``no_crossing``, checked first, with every threshold that was found; tester
       faults still raise
     - cases t7_above_window, q4_stuck_low, q1_stuck_high and the other no-crossing cases
       in tests/cases/production

Review of the supply-rejection plan
-----------------------------------

The plan for the supply-rejection rows was read by a reviewer with no part in it, who
ran three short decks of its own. Its findings are marked P.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A native NMOS follower cannot supply the pass device at VIN 2.7 V: at ss,
       -40 C and 300 uA it drops 0.66 to 0.85 V and leaves the pass device in triode.
     - serious
     - struck as the pass device's supply; the chosen rail adds nothing between VIN and
       the pass device
     - headroom table at VIN 2.7 V, -40 C, ss and sf, 300 uA, in the note on supply
       rejection; ``pm_heavy_alone`` at 150 and 300 uA at every corner (56.2 deg at ss
       and 300 uA, extracted)
   * - P2
     - A square ripple is worst at the lowest switching frequency, and the worst
       rejection lies at crossings outside the five corners.
     - serious
     - ripple at 1, 2 and 3 MHz; ripple and psrr at fs, 125 C, 5.5 V and sf, -40 C,
       2.7 V in the recorded crossings run
     - row ``ripple``; ``make crossings`` with every block extracted, recorded in the
       note on crossings (-46.1 dB and 0.90 mV at fs, 125 C; -46.7 dB and 0.87 mV at
       sf, -40 C)
   * - P3
     - A flat -36 dB turns each 200 mV edge into a 3.2 mV rail step, beyond the ripple
       budget.
     - moderate
     - psrr at most -40 dB from 1 kHz to 10 MHz
     - row ``psrr``
   * - P4
     - A rail that passes the 3-bit code rows (sensitivity 0.72) can still move a 4-bit
       threshold (0.9) past its share.
     - moderate
     - the ripple and line-step benches print VREG's peak excursion
     - rows ``ripple_vreg`` and ``line_vreg``
   * - P5
     - The line-step budget counted a DC shift that no row held, and left noise out.
     - minor
     - a row holds the DC shift at 1.2 mV, leaving 3.3 mV of VREG movement for the step
     - row ``supply_dc``

Review of the plan for the 4-bit quantizer
------------------------------------------

The plan for the 4-bit quantizer with per-threshold trim was read by a reviewer with no
part in it. Its findings are marked T (T2 belongs to the drawn regulator, above). The
figures below come from the CI run of commit 5c2f065, with tiq_bank4 from its schematic
and the other blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Offset-binary trim puts its major carry on the zero code, where most parts trim;
       the MSB segment and the six below it mismatch by more than a step, so about one
       comparator in five steps backwards there.
     - serious
     - unary upper steps over four binary ones; each comparator keeps at least the 3-bit
       bank's gate area; the search keeps the nearer of two measured codes
     - rows ``trim_step``, ``trim_step_min`` and ``trim_range`` on the bank alone, 20
       samples at every corner; ``trimmed_error``. With 20 samples at every corner the
       bank keeps at least 4 codes to spare, but its steps reach 32.8 mV and step back
       by up to 23.4 mV (ss and ff), from mismatch of the small binary units and stack
       pieces; both rows stand open on the pending list.
   * - T3
     - Seven binary bits cannot give T15 both the range and a 4 mV step, because near the
       rail a switched width barely moves the threshold.
     - moderate
     - unary steps graded so that each equals sixteen binary steps, sized by simulation
       at tt and 27 C (``ip/tiq_bank4.py solve``); range and step stated at 27 C for
       each corner
     - row ``trim_step``; design note on the trim segments. Without mismatch at tt the
       solver's steps run from 0.3 to 4.2 mV with 119 to 166 mV of range each way; with
       mismatch the step row is open (T1).
   * - T4
     - Successive approximation keeps the largest code below nominal, so its error
       reaches a whole step.
     - moderate
     - the last code and its neighbour are measured in 1 mV steps within 4 mV of nominal
       and the nearer is kept
     - the search bench (benches/window4/search.py); row ``trimmed_error``. The trimmed
       error is 1.4 mV at tt without mismatch; with two samples at each corner it reached
       6.0 mV at sf and 3.17 mV at tt, three samples of ten over the limit, and the row
       stands open. production4 is not built yet and stands on the pending list.
   * - T5
     - A reset of the trim register, or power-up before a load, gives the zero code
       while the bank runs, and nothing tells the buck loop.
     - moderate
     - tiq_trim has its own reset and a TRIMMED flag that reset clears and tload sets;
       Q1 to Q15 are held low through the shifters' CLR while TRIMMED and TEST are both
       low; the README gives the order reset, load, EN
     - rows ``trim_logic`` and ``trim_reset`` (Icarus); rows ``hold4`` and
       ``hold4_release`` (whole circuit with TRIMMED low, then high). 0 failures, 0
       unknown outputs; no Q_k rose above 6.2 mV with TRIMMED low at any corner, and all
       fifteen switched once it rose.
   * - T6
     - A whole-circuit ramp of the 4-bit quantizer costs about 4.5 times the 3-bit one,
       so 20 samples of the trimmed rows at every corner do not fit in CI.
     - moderate
     - mismatch statistics on the bank alone (20 samples); two samples of the
       whole-circuit trimmed rows at every corner, written in the configuration; a
       recorded 200-sample target (``make trimmed4``); the search reads 411 pad levels
     - CI time of the landing. The tiq_window4 configuration took 225.4 CPU-minutes
       (30.3 minutes on 8 cores), and CI of both quantizers 48.2 minutes, over the 30
       minutes of the plan; this stands on the pending list.
   * - T7
     - Trim segments load IN, so with 8 uA comparators the delay reaches 30 to 38 ns on a
       full-range step.
     - moderate
     - comparators at about 15 uA, IN at most 1.4 pF with every segment's gate counted,
       the regulator's loop rows run again on the 4-bit load
     - rows ``delay4``, ``delay4_hot``, ``in_cap4``, ``pm4_light``, ``pm4_heavy``. The
       quantizer draws 243 uA from VIN at tt, but IN is 3.78 pF between thresholds and
       the delay reaches 36.7 ns at tt, 45.0 ns at sf and 50.5 ns hot
       (ss); the three rows stand open.
       The heavy-load margin, in 2 mV steps through every threshold, is at least 57.9 deg
       (fs).
   * - T8
     - The PMOS switch leakage was to be checked at ff, where VDDL is 1.98 V and every
       switch is far off, and not at fs, 125 C, VDDL 1.62 V, where the lvt threshold is
       about 0.14 V.
     - minor
     - hvt switches only, no bit shifted into VREG; leakage checked at fs, 125 C,
       VDDL 1.62 V
     - row ``leak4``, one bench of every comparator's off-segment leakage. A shift of
       0.14 uV at fs, 125 C, VDDL 1.62 V with hvt switches 0.5 um long.
