* Delay from a 20 mV overdrive step, every comparator, both directions, near and full-range steps
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive) v(xdut.xcore.in) v(xdut.xcore.vreg)
.include find_thresholds.ctl

* SOLVER
* Set only after the threshold ramp, which keeps its own solver and time steps.
option klu

* STEPS
* Each step ends 20 mV past T_k. The near steps are 100 mV, and the far ones start at 0 V
* or 1.6 V, the ends of a full-range SENSE swing, as a buck load transient gives. The
* source edge is 1 ns and times count from its midpoint. Vectors do not outlive their
* analysis, so the running worst values are kept in variables.
* Each transient starts from the operating point at the start level, where the circuit
* is already settled, so the edge comes 5 ns in and 99 ns follow it.
set ns = _ns
set mv = _mv
set delay_max = 0
set in_max = 0
set vreg_max = 0
foreach k 1 2 3 4 5 6 7
  foreach kind 1 2 3 4
    let threshold = $thresholds[$k]
    if $kind = 1
      set side = up
      let start = threshold - 0.08
      let stop = threshold + 0.02
    end
    if $kind = 2
      set side = down
      let start = threshold + 0.08
      let stop = threshold - 0.02
    end
    if $kind = 3
      set side = rise
      let start = 0
      let stop = threshold + 0.02
    end
    if $kind = 4
      set side = fall
      let start = 1.6
      let stop = threshold - 0.02
    end
    alter @vsense[pwl] = [ 0 $&start 5n $&start 6n $&stop ]
    tran 0.05n 105n 0 0.1n

    let threshold = $thresholds[$k]
    let q_edge = v(q$k) - v(vddl) / 2
    let in_edge = v(xdut.xcore.in) - threshold
    meas tran t_q when q_edge=0 cross=1 from=5n
    meas tran t_in when in_edge=0 cross=1 from=5n
    meas tran vreg_before find v(xdut.xcore.vreg) at=5n
    meas tran vreg_high max v(xdut.xcore.vreg) from=5n
    meas tran vreg_low min v(xdut.xcore.vreg) from=5n

    let delay_ns = (t_q - 5.5n) * 1e9
    let in_ns = (t_in - 5.5n) * 1e9
    let vreg_mv = 1000 * max(abs(vreg_high - vreg_before), abs(vreg_low - vreg_before))
    echo "delay_$side$k$ns = $&delay_ns"
    echo "in_$side$k$ns = $&in_ns"
    echo "vreg_$side$k$mv = $&vreg_mv"

    let delay_max = max($delay_max, delay_ns)
    let in_max = max($in_max, in_ns)
    let vreg_max = max($vreg_max, vreg_mv)
    set delay_max = "$&delay_max"
    set in_max = "$&in_max"
    set vreg_max = "$&vreg_max"
  end
end

echo "delay_max_ns = $delay_max"
echo "in_max_ns = $in_max"
echo "vreg_excursion_max_mv = $vreg_max"
.endc
.end
