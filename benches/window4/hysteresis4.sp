TIQ 4-bit hysteresis, quasi-static ramp of SENSE up and back down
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
save v(q15) v(vddl) v(sense_drive)
set rising_unit = _rise_mv
set falling_unit = _fall_mv
set hysteresis_unit = _hysteresis_mv
set both_directions
.include find_thresholds4.ctl

* RISING MINUS FALLING
* The ramp's lag counts twice here, and a comparator that is slow near its trip point lags
* most. At tt with VDDL 1.8 V, T3 gave 3.8 mV at this rate and 0.9 mV at 1 mV/us.
let hysteresis_mv = vector(15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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

.include transitions4.ctl
.endc
.end
