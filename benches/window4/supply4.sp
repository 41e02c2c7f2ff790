TIQ 4-bit threshold shift with VIN from 2.7 to 5.5 V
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
set separator = _
set unit = _mv
set low = vin2v7
set typical = vin3v6
set high = vin5v5

* THRESHOLDS AT EACH SUPPLY
* VIN is set here, over the corner's own. The transient takes VIN from its PWL, so that
* is set with the DC value.
alter vvin dc = 2.7
alter @vvin[pwl] = [ 0 2.7 1 2.7 ]
.include find_thresholds4.ctl
set at_low = ( $thresholds )
alter vvin dc = 3.6
alter @vvin[pwl] = [ 0 3.6 1 3.6 ]
.include find_thresholds4.ctl
set at_typical = ( $thresholds )
alter vvin dc = 5.5
alter @vvin[pwl] = [ 0 5.5 1 5.5 ]
.include find_thresholds4.ctl
set at_high = ( $thresholds )

* SHIFT
let spans = vector(15)
let trio = vector(3)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trio[0] = 1000 * $at_low[$k]
  let trio[1] = 1000 * $at_typical[$k]
  let trio[2] = 1000 * $at_high[$k]
  let spans[$k - 1] = vecmax(trio) - vecmin(trio)
  let low_mv = trio[0]
  let typical_mv = trio[1]
  let high_mv = trio[2]
  echo "t$k$separator$low$unit = $&low_mv"
  echo "t$k$separator$typical$unit = $&typical_mv"
  echo "t$k$separator$high$unit = $&high_mv"
end
let shift_max_mv = vecmax(spans)
echo "shift_max_mv = $&shift_max_mv"
.endc
.end
