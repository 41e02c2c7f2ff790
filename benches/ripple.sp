* Code and VREG under 200 mV square ripple on VIN, SENSE 3 mV from T1, T4 and T7
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive) v(vin_source) v(xdut.xcore.vreg)
.include find_thresholds.ctl
let vin_corner = v(vin_source)[0]

* RIPPLE
* 200 mV square waves with 5 ns edges, at 1, 2 and 3 MHz in turn, 3 us each, after
* 0.5 us at the corner's VIN. VIN steps toward the middle of its range, so that it stays
* within 2.7 to 5.5 V.
let swing = 0.2
if vin_corner gt 4.1
  let swing = -0.2
end
let edge = 5n
let time = 0.5u
set drive = ( 0 $&vin_corner $&time $&vin_corner )
let level = vin_corner
foreach frequency 1e6 2e6 3e6
  let half = 0.5 / $frequency
  let cycles = 0
  while cycles < 6 * $frequency / 1e6
    let level = 2 * vin_corner + swing - level
    let time = time + edge
    set drive = ( $drive $&time $&level )
    let time = time + half - edge
    set drive = ( $drive $&time $&level )
    let cycles = cycles + 1
  end
end
set stop_time = "$&time"
alter @vvin[pwl] = [ $drive ]

* HELD LEVELS
* 3 mV below and above T1, T4 and T7, each in its own transient from an operating
* point. The thresholds are read from their list variable, which outlives the ramp's plot.
set code_changes = 0
set vreg_excursion_mv = 0
set held_from = 0.4u
foreach comparator 1 4 7
  foreach side 0 1
    let held_level = $thresholds[$comparator] - 0.003 + 0.006 * $side
    alter @vsense[pwl] = [ 0 $&held_level 1 $&held_level ]
    tran 1n $stop_time 0 20n
    .include held_code.ctl
  end
end
echo "code_changes = $code_changes"
echo "vreg_excursion_mv = $vreg_excursion_mv"
.endc
.end
