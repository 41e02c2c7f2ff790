TIQ VIN current over SENSE from 0.5 to 1.3 V
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 pwl(0 0 1u 0 1.001u {vddl})
vtest test_drive 0 0
vsense sense_drive 0 dc 0.5 pwl(0 0.5 1n 0.5)
vpad pad_drive 0 0

.control
set num_threads=1
save i(vvin) v(xdut.xcore.vreg)

* LEVELS
* SENSE from 500 to 1300 mV in 10 mV steps, which include every nominal threshold.
* The first level also holds through the start-up after EN rises at 1 us.
let first_mv = 500
let step_mv = 10
let levels = 81
let first_hold = 40u
let hold = 4u
let edge = 100n
let window = 1u

* DRIVE
let time = first_hold
set drive = ( 0 0.5 $&time 0.5 )
let index = 1
while index < levels
  let volts = (first_mv + index * step_mv) / 1000
  let time = time + edge
  set drive = ( $drive $&time $&volts )
  let time = time + hold
  set drive = ( $drive $&time $&volts )
  let index = index + 1
end
let stop_time = time
alter @vsense[pwl] = [ $drive ]
tran 10n $&stop_time

* CURRENT AT EACH LEVEL
* Averaged over the last 1 us of each level and compared with the 1 us before. A level
* whose current still moves by more than 1% withholds ivin_max_ua, so the row fails.
set unit = _ua
let largest = 0
let unsettled = 0
let index = 0
while index < levels
  let level_mv = first_mv + index * step_mv
  let stop = first_hold + index * (edge + hold)
  let middle = stop - window
  let start = middle - window
  meas tran ivin_early avg i(vvin) from=$&start to=$&middle
  meas tran ivin_late avg i(vvin) from=$&middle to=$&stop
  let current = -ivin_late * 1e6
  echo "ivin_$&level_mv$unit = $&current"
  if abs(ivin_late - ivin_early) > 0.01 * abs(ivin_late)
    echo "ERROR: VIN current still moving at SENSE $&level_mv mV"
    let unsettled = unsettled + 1
  end
  if current > largest
    let largest = current
  end
  let index = index + 1
end

* RESULT
if unsettled > 0
  echo "ERROR: ivin_max_ua withheld"
else
  echo "ivin_max_ua = $&largest"
end
.endc
.end
