TIQ 4-bit delay from a 15 mV overdrive step, every comparator, both directions, near and full-range steps
* Every comparator at the zero code, from zero_code.spice.
.include dut.spice
.include zero_code.spice

ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
save v(q15) v(vddl) v(sense_drive) v(xdut.xcore.in) v(xdut.xcore.vreg)
.include find_thresholds4.ctl
let vddl_level = v(vddl)[0]
set vddl_level = "$&vddl_level"

* SOLVER
* Set after the ramp. noopiter goes straight to gmin stepping, which took a third of the
* time of the default at each operating point.
option klu noopiter

* NEAR START LEVELS
* A near step starts at the centre of the code two below (above) T_k and ends 15 mV past
* it, about 60 mV in all. Below T1 and above T15 the codes are taken 30 mV wide.
let t_low = $thresholds[1]
let t_high = $thresholds[15]
let below_1 = t_low - 0.03
let below_2 = t_low - 0.06
let above_1 = t_high + 0.03
let above_2 = t_high + 0.06
set extended = ( $&below_2 $&below_1 $thresholds $&above_1 $&above_2 )
set near_up = ( )
set near_down = ( )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $k + 1
  set second = "$&index"
  let index = $k + 3
  set third = "$&index"
  let index = $k + 4
  set fourth = "$&index"
  let level = ($extended[$k] + $extended[$second]) / 2
  set near_up = ( $near_up $&level )
  let level = ($extended[$third] + $extended[$fourth]) / 2
  set near_down = ( $near_down $&level )
end

* STEPS
* Each step ends 15 mV past T_k. The far ones start at 0 V or 1.6 V, the ends of a
* full-range SENSE swing. Each transient starts from the operating point at its start
* level, because the circuit keeps a memory of the input for microseconds and a rest
* after a previous step gave delays up to 12 ns shorter. The
* source edge is 1 ns and times count from its midpoint. The transient stops once Q_k is
* three quarters of the way across, so a slow comparator costs only its own delay, and a
* step with no crossing within 1 us withholds the figure. The VREG excursion is read up to
* that point.
set ns = _ns
set mv = _mv
set delay_max = 0
set in_max = 0
set vreg_max = 0
set late = 0
let level = 0.75 * $vddl_level
set q_high = "$&level"
let level = 0.25 * $vddl_level
set q_low = "$&level"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach kind 1 2 3 4
    let threshold = $thresholds[$k]
    if $kind = 1
      set side = up
      let start = $near_up[$k]
      let stop = threshold + 0.015
    end
    if $kind = 2
      set side = down
      let start = $near_down[$k]
      let stop = threshold - 0.015
    end
    if $kind = 3
      set side = rise
      let start = 0
      let stop = threshold + 0.015
    end
    if $kind = 4
      set side = fall
      let start = 1.6
      let stop = threshold - 0.015
    end
    alter vsense dc = $&start
    alter @vsense[pwl] = [ 0 $&start 5n $&start 6n $&stop ]
    if $kind = 1
      stop when v(q$k) > $q_high
    end
    if $kind = 3
      stop when v(q$k) > $q_high
    end
    if $kind = 2
      stop when v(q$k) < $q_low
    end
    if $kind = 4
      stop when v(q$k) < $q_low
    end
    tran 0.05n 1006n 0 2n
    delete all

    let threshold = $thresholds[$k]
    let t_q = -1
    let t_in = -1
    let q_edge = v(q$k) - v(vddl) / 2
    let in_edge = v(xdut.xcore.in) - threshold
    meas tran t_q when q_edge=0 cross=1 from=5n
    meas tran t_in when in_edge=0 cross=1 from=5n
    meas tran vreg_before find v(xdut.xcore.vreg) at=5n
    meas tran vreg_high max v(xdut.xcore.vreg) from=5n
    meas tran vreg_low min v(xdut.xcore.vreg) from=5n
    if t_q < 0
      echo "Error: Q$k did not switch within 1 us of the $side step"
      set late = 1
    else
      let delay_ns = (t_q - 5.5n) * 1e9
      let vreg_mv = 1000 * max(abs(vreg_high - vreg_before), abs(vreg_low - vreg_before))
      echo "delay_$side$k$ns = $&delay_ns"
      echo "vreg_$side$k$mv = $&vreg_mv"
      let delay_max = max($delay_max, delay_ns)
      let vreg_max = max($vreg_max, vreg_mv)
      set delay_max = "$&delay_max"
      set vreg_max = "$&vreg_max"
    end

    * On a full-range step Q_k can switch before IN reaches the T_k of the slow ramp, so
    * t_in may find nothing.
    if t_in gt 0
      let in_ns = (t_in - 5.5n) * 1e9
      echo "in_$side$k$ns = $&in_ns"
      let in_max = max($in_max, in_ns)
      set in_max = "$&in_max"
    end
  end
end

if $late = 0
  echo "delay_max_ns = $delay_max"
  echo "in_max_ns = $in_max"
  echo "vreg_excursion_max_mv = $vreg_max"
end
.endc
.end
