* Regulator start-up: EN low, high, then low again, SENSE at 0.90 V
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 pwl(0 0 10u 0 10.001u {vddl} 40u {vddl} 40.001u 0)
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 0.9

.control
set num_threads=1
save v(en) v(vddl) v(vin) v(xdut.xcore.vreg) v(xdut.xcore.xreg.compr) v(xdut.xcore.xreg.compm)
tran 5n 70u
let vreg = v(xdut.xcore.vreg)

* SETTLING
* Counted from EN crossing half of VDDL, to the last entry into a 1% band around
* VREG just before EN falls.
let en_edge = v(en) - v(vddl) / 2
* A measure that fails leaves its sentinel of -100.
let t_enable = -100
let vreg_final = -100
let t_settled = -100
meas tran t_enable when en_edge=0 rise=1
meas tran vreg_final avg vreg from=39u to=39.9u
let band_error = abs(vreg - vreg_final) - 0.01 * vreg_final
meas tran t_settled when band_error=0 fall=last from=10u to=39.9u
let settle = (t_settled - t_enable) * 1e6
let vreg_peak = -100
let vreg_high = -100
meas tran vreg_peak max vreg
meas tran vreg_high max vreg from=10u to=39.9u
let overshoot = (vreg_high - vreg_final) * 1000

* COMPENSATION STRESS
* Both series MIMs, over the whole run with both EN low phases
let vcap_vin = abs(v(vin) - v(xdut.xcore.xreg.compm))
let vcap_gate = abs(v(xdut.xcore.xreg.compr) - v(xdut.xcore.xreg.compm))
let vcap_vin_max = -100
let vcap_gate_max = -100
meas tran vcap_vin_max max vcap_vin
meas tran vcap_gate_max max vcap_gate
let vcap_max = max(vcap_vin_max, vcap_gate_max)

* OFF STATE
let vreg_off = -100
meas tran vreg_off find vreg at=69.9u

let missing = (t_enable lt -99) + (vreg_final lt -99) + (t_settled lt -99) + (vreg_peak lt -99)
let missing = missing + (vreg_high lt -99) + (vcap_vin_max lt -99) + (vcap_gate_max lt -99) + (vreg_off lt -99)
if missing > 0
  echo "Error: a start-up measure failed"
else
  echo "settle_us = $&settle"
  echo "vreg_peak_v = $&vreg_peak"
  echo "vreg_final_v = $&vreg_final"
  echo "overshoot_mv = $&overshoot"
  echo "vcap_max_v = $&vcap_max"
  echo "vreg_off_v = $&vreg_off"
end

* WAVEFORM FOR THE DATASHEET
* Every stride-th point, about 350 in all, is copied into a plot of its own so that
* wrdata gets a matching time scale.
let stride = floor(length(time) / 350)
let kept = floor(length(time) / stride)
let time_kept = vector(kept)
let vreg_kept = vector(kept)
let en_kept = vector(kept)
let index = 0
while index < kept
  let time_kept[index] = time[index * stride]
  let vreg_kept[index] = vreg[index * stride]
  let en_kept[index] = v(en)[index * stride]
  let index = index + 1
end
set tran_plot = $curplot
setplot new
let time_s = {$tran_plot}.time_kept
let vreg_v = {$tran_plot}.vreg_kept
let en_v = {$tran_plot}.en_kept
setscale time_s
set wr_vecnames
set wr_singlescale
wrdata startup_waveform.txt vreg_v en_v
.endc
.end
