TIQ 4-bit regulator loop gain through a Tian probe between FB and FBIN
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
save v(q15) v(vddl) v(sense_drive) v(fbin) i(vprobe) i(vvin) v(xdut.vreg)
save v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8)
save v(xdut.c9) v(xdut.c10) v(xdut.c11) v(xdut.c12) v(xdut.c13) v(xdut.c14) v(xdut.c15)
set failed = 0
set wr_vecnames
set wr_singlescale
.include find_thresholds4.ctl

* SOLVER
* Set after the ramp. noopiter goes straight to gmin stepping, which took a third of the
* time of the default at each operating point.
option klu noopiter

* HEAVY-LOAD POINT
* The bank draws most just off a trip point, so the candidates are T_k - 10 mV and
* T_k + 10 mV, kept where they are at least 10 mV from every threshold. The heavy point is
* the candidate of highest VIN current at which every C_k is within 0.1 V of a rail. The
* other currents from VIN do not depend on SENSE.
set candidates = ( )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach offset -0.01 0.01
    let point = $thresholds[$k] + $offset
    let clear = 1
    foreach threshold $thresholds
      if abs(point - $threshold) lt 0.0099
        let clear = 0
      end
    end
    if clear = 1
      set candidates = ( $candidates $&point )
    end
  end
end

set ivin_heavy = 0
set settled_count = 0
set candidate_count = 0
foreach point $candidates
  alter vsense dc = $point
  op
  let settled = 1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if v(xdut.c$k) gt 0.1
      if v(xdut.c$k) lt v(xdut.vreg) - 0.1
        let settled = 0
      end
    end
  end
  let ivin = -i(vvin) * 1e6
  if settled = 1
    let next = $settled_count + 1
    set settled_count = "$&next"
    if ivin gt $ivin_heavy
      set ivin_heavy = "$&ivin"
      set sense_heavy = $point
    end
  end
  let next = $candidate_count + 1
  set candidate_count = "$&next"
  destroy $curplot
end

* LIGHT LOAD
* SENSE at 0 V, where no first-stage inverter conducts
alter vsense dc = 0
op
let ivin = -i(vvin) * 1e6
set ivin_light = "$&ivin"
destroy $curplot

* MARGINS
* Near a trip point the bank loads VREG with a negative conductance and cph may then
* report the phase 360 deg too high. The gain can also cross 0 dB more than once, so both
* the first and the last falling crossing are taken.
if $settled_count = 0
  echo "Error: no candidate point had every comparator settled"
  set failed = 1
  set sense_heavy = 0
end
foreach heavy 0 1
  if $heavy = 0
    set load = light
    set curve = loop4_light.txt
    alter vsense dc = 0
  else
    set load = heavy
    set curve = loop4_heavy.txt
    alter vsense dc = $sense_heavy
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 1g
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  .include ../tian_gain.ctl

  let gain_low = gain_db[0]
  if gain_low < 0
    echo "Error: loop gain below 0 dB at 10 Hz, $load load"
    set failed = 1
  end
  let margin = 1000
  let unity_mhz = 0
  foreach which 1 last
    let crossing = -1
    let phase_at = 1000
    meas ac crossing when gain_db=0 fall=$which
    meas ac phase_at find phase when gain_db=0 fall=$which
    if crossing < 0
      echo "Error: no unity-gain crossing, $load load"
      set failed = 1
    end
    if phase_at > 999
      echo "Error: no phase at the crossing, $load load"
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
  set pm_$load = "$&margin"
  set fu_$load = "$&unity_mhz"
  wrdata $curve gain_db phase
  destroy $voltage_plot
  destroy $curplot
end

if $failed = 0
  echo "pm_light_deg = $pm_light"
  echo "fu_light_mhz = $fu_light"
  echo "ivin_light_ua = $ivin_light"
  echo "pm_heavy_deg = $pm_heavy"
  echo "fu_heavy_mhz = $fu_heavy"
  echo "ivin_heavy_ua = $ivin_heavy"
  echo "sense_heavy_v = $sense_heavy"
  echo "points_settled = $settled_count"
  echo "points_near = $candidate_count"
end
.endc
.end
