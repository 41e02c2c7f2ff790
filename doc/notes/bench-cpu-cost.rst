CPU cost of the loop, delay and model benches
=============================================

The whole-circuit configuration runs the loop bench once per corner, the delay bench
twice per corner (rows delay and delay_hot) and the model bench once per corner and again
under the planted fault fault_circuit_model. These three benches now do the same analyses
with less simulated work. Corners, SENSE points, thresholds, step kinds, overdrives and
limits are those of commit 939edf4.

Loop bench
----------

- Each SENSE point runs the two AC analyses of the Tian probe and no separate op. An AC
  analysis solves its own operating point anyway, and with keepopinfo the voltage
  injection's operating point is kept as a plot and read for the settling check.
- After the threshold ramp the bench sets KLU and noopiter. Before the change, direct
  Newton failed and gmin stepping took over in 646 of the 655 operating points of a run
  at tt (the ramp's and three per SENSE point), 631 at ss, 643 at sf, 387 at fs and 220
  at ff. Gmin stepping starts from zero, so the direct attempt can be skipped without
  moving those points. At ff and fs the points that used to converge directly now also
  go through gmin stepping. This costs a little time there and moved no margin.
- The scan's AC sweeps run from 10 kHz (101 points) in place of 10 Hz (161 points). The
  frequencies are points of the same grid, so the crossings and the phase are the same
  while the loop gain at 10 kHz is above 0 dB. The bench fails any point where it is not.
  The lowest gain at 10 kHz over the 218 points of all five corners was 32.5 dB.
- SENSE at 0 V is still swept from 10 Hz, and the point behind pm_heavy_deg is swept
  again from 10 Hz after the scan, so both datasheet curves keep their range.

Delay bench
-----------

Each transient starts from the operating point at the start level. In a scratch copy of
the tt deck, VREG, IN and Q_k at 0 and at 100 ns agreed to every printed digit for all
28 steps, so the edge now comes 5 ns in. The 99 ns after the edge are kept, because the
VREG excursion is read over them. KLU is set after the threshold ramp.

Model bench
-----------

- Whole-circuit ramp: SENSE rests 0.2 us at ramp_low in place of 10 us. EN is high from
  the start, so the transient begins from the regulator's operating point. In a scratch
  copy at tt, VREG was 1.80343 V both at 0 and at 10 us.
- Comparator deck: the ramps rest 0.2 us in place of 2 us. The steps put the edge 5 ns in
  (was 20 ns) and stop 60 ns after it (was 100 ns). The slowest step before the change
  was 25.9 ns (5 mV, comparator 7 falling, sf), so a step still has over twice its
  delay to cross. One that does not leaves t_q at 0 and the runner rejects it.
- Static deck: the sweeps at the other rails cover T1 - 50 mV to T7 + 50 mV, and those at
  the other temperatures T1 - 150 mV to T7 + 150 mV, on the 0.25 mV grid of the first
  sweeps. Before the change the largest shifts were 14.1 mV for a 20 mV rail step and
  48.1 mV between temperatures (ss at 125 C). A threshold outside its sweep keeps -1 mV,
  which the runner rejects.

Left as they were
-----------------

- The threshold ramp (``benches/find_thresholds.ctl``). In a scratch run at ss, KLU in
  the ramp saved 1 s of 9 s and moved T6 by 0.02 mV, which moves every point of the
  loop bench with it.
- The hysteresis bench. Its only idle time is the ramp's 10 us start and 5 us top, under
  4% of a run, and the span outside T1 to T7 is part of what the chatter count covers.
- The rail deck of the model bench, about 2 s.

Tried and not taken
-------------------

- An sp analysis with the probe as two ports gives both injections from one operating
  point. Port 2 couples into FBIN through 1 uF (with 1 F the solution was ill-conditioned,
  about 1e-4 of the loop gain). On five points of a scratch tt deck the loop gain matched
  the two AC analyses within 3e-9, and a loop run at ss took 68.9 s of CPU under signoff
  sim, against 103.8 s for the bench as committed. The ports also change the netlist of
  the threshold ramp, which moved T_k by up to 0.042 mV (sf). With the points moved,
  pm_heavy_deg changed by up to 0.15 deg (64.843 to 64.689 deg at sf) and
  points_resolved by one at tt. It would need the thresholds from a run without the
  ports.
- 10 AC points per decade lowered the margins of the light and heavy curves by 0.03 to
  0.10 deg, read as meas reads them.
- On 20 points of a scratch tt deck, gminfactor 30 took 9% fewer iterations than the
  default 10 but moves every gmin stepping path, and gminfactor 100 or 1000, gminsteps = 3
  and source stepping took more. KLU made the comparator deck slower (38.0 s against
  36.5 s, scratch, tt).

CPU time
--------

Before is commit 939edf4, after the benches of commits 946ce19 (loop), a6da27c (delay)
and a46d0aa (model). The decks that ``signoff sim signoff/tiq_window.toml BENCH --corner
C -j 1`` wrote (every block extracted) were run again with ``ngspice -b``, four at a
time, one per core, each bench before and after side by side. Times are user plus system
CPU in seconds of one run.

==============================  =========  ========  =========  ========
Run                             tt before  tt after  ss before  ss after
==============================  =========  ========  =========  ========
loop                            170.9      87.1      185.2      92.7
delay, VDDL 1.62 V              105.2      62.3      107.2      65.2
delay_hot, 125 C, VDDL 1.98 V   104.7      63.7      103.5      64.4
model, static deck              21.7       15.6      21.1       14.4
model, rail deck                2.2        2.2       2.3        2.3
model, comparator deck          42.9       31.4      41.1       29.3
model, whole-circuit ramp       29.5       17.6      27.0       15.6
model, all four decks           96.2       66.8      91.4       61.5
==============================  =========  ========  =========  ========

The longest run is now the loop bench at ss, 92.7 s. Over the five corners, the
``signoff sim`` commands themselves (extraction included) took:

=======================  ======  =====
Bench, five corners      Before  After
=======================  ======  =====
loop                     736     418
delay, both rows         1049    625
model                    511     361
=======================  ======  =====

The planted fault reruns the model bench at every corner, so it saves about as much as
the model row.

Figures
-------

We hold each figure that a row judges to a tolerance well inside what the bench resolves:

- Phase margin within 0.01 deg and unity-gain frequency within 0.05%, about a tenth of
  what 10 points per decade would move.
- Delay within 0.01 ns, a tenth of the 0.1 ns time step.
- Model error within 0.05 mV, half the 0.1 mV of ramp per time step.

Every judged figure came out the same to the printed digits at all five corners:

======  ============  ============  ============  =============  ============
Corner  pm_light_deg  pm_heavy_deg  delay_max_ns  delay_max_ns   error_max_mv
                                    (1.62 V)      (125 C, 1.98)
======  ============  ============  ============  =============  ============
tt      77.3466       63.697        11.9376       12.724         0.772
ss      75.6726       62.4274       12.7614       15.1898        0.558
ff      77.3109       72.6051       11.1441       10.782         1.163
sf      77.87         64.8427       13.9787       13.4671        0.944
fs      76.4864       61.5881       10.1395       11.2133        0.686
======  ============  ============  ============  =============  ============

Below the judged figures:

- Loop: a copy of each bench that printed every point gave the same margin, crossing and
  settled flag at all 218 points and five corners, to six significant digits. The
  datasheet curves differ by at most 1e-6 dB and 1e-5 deg.
- Delay: each of the 28 step delays and input crossings of both rows moved by at most
  0.0001 ns, and every VREG excursion is unchanged.
- Model: each threshold error moved by at most 0.03 mV (fs, T5 falling), where the
  whole-circuit ramp moved by that much. The comparator ramps moved by at most 0.01 mV and
  the step delays by 0.00001 ns. The static, rail and noise figures are unchanged.

With fault_circuit_model planted, ``signoff run signoff/tiq_window.toml --only faults``
gave error_max_mv of 2.982 (tt), 1.748 (ss), 6.253 (ff), 1.864 (sf) and 7.936 mV (fs),
so the model row still fails under the fault. The whole-circuit ramp deck of commit
939edf4, run with ngspice on the same faulted netlists, gave the same 2.982 mV at tt and
7.936 mV at fs.
