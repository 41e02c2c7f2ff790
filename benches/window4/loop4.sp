* 4-bit regulator loop gain through a Tian probe between FB and FBIN
* Every comparator at the zero code, from zero_code.spice. The core keeps FB and FBIN
* apart, so this deck includes dut_loop.spice in place of dut.spice.
.include dut_loop.spice
.include zero_code.spice

ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

* PROBE
* Both sources are 0 at DC, so the loop stays closed for the operating point. The voltage
* source points into the OTA input and the current source injects at the same node.
vprobe fbin fb dc 0 ac 0
iprobe 0 fbin dc 0 ac 0

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
save v(q15) v(vddl) v(sense_drive) v(fbin) i(vprobe) v(xdut.vreg)
save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
save v(xdut.c9) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15)
set failed = 0
set wr_vecnames
set wr_singlescale

.include find_thresholds4.ctl

* OPERATING POINTS
* SENSE at 0 V first (lightest bank load), then 2 mV steps from 4 mV below to 4 mV above
* each threshold, one of them exactly on it, where the comparator's current peaks. The
* 3-bit bench's 1 mV steps over 15 mV either side would take 466 points here.
set points = ( 0 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let offset = -0.004
  while offset < 0.0045
    let point = tk$k + offset
    set points = ( $points $&point )
    let offset = offset + 0.002
  end
end

* SOLVER
* Set only after the threshold ramp, which keeps its own solver and time steps. Direct
* Newton fails at almost every point at tt, ss and sf, and gmin stepping starts again
* from zero, so noopiter goes straight to it.
option klu noopiter

* Each AC analysis solves its own operating point. keepopinfo keeps it as a plot, and the
* voltage injection's serves the settling check in place of a separate op.
option keepopinfo

* SCAN
* The scan's AC sweeps start at 10 kHz on the grid of the 10 Hz sweep, so they give the
* same crossings while the loop gain there is above 0 dB, which is checked. The first
* point, whose curve is drawn, is swept from 10 Hz.
set pm_heavy = 1000
set pm_resolved = 1000
set count = 0
set resolved_count = 0
set low = 10
foreach point $points
  alter vsense dc = $point

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 $low 1g
  set voltage_plot = $curplot

  * The lowest margin is also kept over the points where every comparator output C_k
  * is within 0.1 V of a rail. At the other points a comparator is mid-transition and
  * feeds VREG back to its own trip point through the bank current.
  setplot previous
  set op_plot = $curplot
  set resolved = 1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if v(xdut.c$k) > 0.1
      if v(xdut.c$k) < v(xdut.vreg) - 0.1
        set resolved = 0
      end
    end
  end
  destroy $op_plot
  setplot $voltage_plot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 $low 1g
  set current_plot = $curplot
  setplot previous
  destroy $curplot
  setplot $current_plot

  .include ../tian_gain.ctl
  let gain_low = gain_db[0]
  if gain_low < 0
    echo "Error: loop gain below 0 dB at the start of the sweep at sense = $point"
    set failed = 1
  end

  * Near a trip point the bank loads VREG with a negative conductance, the loop gain
  * starts at -180 deg and rises towards the crossing, and cph may then report the
  * phase 360 deg too high. The gain can also cross 0 dB more than once, so both the
  * first and the last falling crossing are taken. A measure that fails leaves its
  * sentinel in place.
  let margin = 1000
  foreach which 1 last
    let crossing = -1
    let phase_at = 1000
    meas ac crossing when gain_db=0 fall=$which
    meas ac phase_at find phase when gain_db=0 fall=$which
    if crossing < 0
      echo "Error: no unity-gain crossing at sense = $point"
      set failed = 1
    end
    if phase_at > 999
      echo "Error: no phase at the crossing at sense = $point"
      set failed = 1
    end
    if phase_at > 0
      let phase_at = phase_at - 360
    end
    if 180 + phase_at < margin
      let margin = 180 + phase_at
      let unity_mhz = crossing / 1e6
    end
  end

  * Gain and phase of the lightest point are written for the datasheet here, those of the
  * point behind pm_heavy_deg after the scan.
  if $count = 0
    set pm_light = "$&margin"
    set fu_light = "$&unity_mhz"
    wrdata loop_light.txt gain_db phase
    set low = 10k
  else
    if margin < $pm_heavy
      set pm_heavy = "$&margin"
      set fu_heavy = "$&unity_mhz"
      set sense_heavy = $point
    end
    if $resolved = 1
      let next = $resolved_count + 1
      set resolved_count = "$&next"
      if margin < $pm_resolved
        set pm_resolved = "$&margin"
        set fu_resolved = "$&unity_mhz"
        set sense_resolved = $point
      end
    end
  end
  let next = $count + 1
  set count = "$&next"
  destroy $voltage_plot
  destroy $current_plot
end

* HEAVY-LOAD CURVE
* the point behind pm_heavy_deg again, from 10 Hz
alter vsense dc = $sense_heavy
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
.include ../tian_gain.ctl
wrdata loop_heavy.txt gain_db phase

if $count < 76
  echo "Error: only $count of 76 operating points were run"
  set failed = 1
end
if $pm_resolved > 999
  echo "Error: no heavy-load point had every comparator settled"
  set failed = 1
end
if $failed = 0
  echo "pm_light_deg = $pm_light"
  echo "fu_light_mhz = $fu_light"
  echo "pm_heavy_deg = $pm_heavy"
  echo "fu_heavy_mhz = $fu_heavy"
  echo "sense_heavy_v = $sense_heavy"
  echo "pm_resolved_deg = $pm_resolved"
  echo "fu_resolved_mhz = $fu_resolved"
  echo "sense_resolved_v = $sense_resolved"
  echo "points_resolved = $resolved_count"
end
.endc
.end
