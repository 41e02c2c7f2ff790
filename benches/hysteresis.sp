TIQ hysteresis, quasi-static ramp of SENSE up and back down
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 {vddl}
vtest test_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)
vpad pad_drive 0 0

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive)
set rising_unit = _rise_mv
set falling_unit = _fall_mv
set hysteresis_unit = _hysteresis_mv
set both_directions
* 100 ns steps, as in the thresholds bench
set ramp_step = 100n
.include find_thresholds.ctl

* RISING MINUS FALLING
* The ramp's own lag counts twice here, about 0.3 mV at 4 mV/us.
let hysteresis_mv = vector(7)
foreach k 1 2 3 4 5 6 7
  let rising_mv = 1000 * tk$k
  let falling_mv = 1000 * tf$k
  let hysteresis_mv[$k - 1] = rising_mv - falling_mv
  let each_mv = hysteresis_mv[$k - 1]
  echo "t$k$rising_unit = $&rising_mv"
  echo "t$k$falling_unit = $&falling_mv"
  echo "t$k$hysteresis_unit = $&each_mv"
end
let hysteresis_max_mv = vecmax(abs(hysteresis_mv))
echo "hysteresis_max_mv = $&hysteresis_max_mv"

.include transitions.ctl
.endc
.end
