* Whole-circuit ramp of SENSE, against which the model is judged
* The runner writes model_settings.ctl with slope (mV/ns), ramp_low and ramp_high (V).
xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
.include model_settings.ctl
set mv = _mv
set rise = _rise
set fall = _fall
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive) v(xdut.xcore.vreg)

* RAMP
* SENSE rests 0.2 us at ramp_low, then ramps up and back at the given slope with a time
* step of 0.1 mV of ramp. EN is high from the start, so the transient begins from the
* regulator's settled operating point and the rest only lets the time step grow.
let rate = $slope * 1e6
let t_top = 0.2u + ($ramp_high - $ramp_low) / rate
let t_back = t_top + 0.2u
let t_end = t_back + ($ramp_high - $ramp_low) / rate
let step = 1e-4 / rate
alter @vsense[pwl] = [ 0 $ramp_low 0.2u $ramp_low $&t_top $ramp_high $&t_back $ramp_high $&t_end $ramp_low ]
tran $&step $&t_end 0 $&step

* THRESHOLDS
* SENSE where Q_k crosses VDDL/2 on the way up and on the way down, with VREG there
foreach k 1 2 3 4 5 6 7
  let rise_v = -0.001
  let fall_v = -0.001
  let vreg_rise_v = -0.001
  let vreg_fall_v = -0.001
  let edge = v(q$k) - v(vddl) / 2
  meas tran rise_v find v(sense_drive) when edge=0 rise=1
  meas tran fall_v find v(sense_drive) when edge=0 fall=1
  meas tran vreg_rise_v find v(xdut.xcore.vreg) when edge=0 rise=1
  meas tran vreg_fall_v find v(xdut.xcore.vreg) when edge=0 fall=1
  let rise_mv = 1000 * rise_v
  let fall_mv = 1000 * fall_v
  let vreg_rise_mv = 1000 * vreg_rise_v
  let vreg_fall_mv = 1000 * vreg_fall_v
  echo "whole$rise$k$mv = $&rise_mv"
  echo "whole$fall$k$mv = $&fall_mv"
  echo "vreg$rise$k$mv = $&vreg_rise_mv"
  echo "vreg$fall$k$mv = $&vreg_fall_mv"
end
.endc
