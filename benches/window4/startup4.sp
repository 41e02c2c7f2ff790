TIQ 4-bit regulator start-up, EN rising with SENSE at mid-code
* Every comparator at the zero code, from zero_code.spice.
.include dut.spice
.include zero_code.spice

ven en_drive 0 pwl(0 0 2u 0 2.001u {vddl})
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 0.885

.control
set num_threads=1
save v(en) v(vddl) v(xdut.xcore.vreg)
save v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.c3) v(xdut.xcore.c4) v(xdut.xcore.c5)
save v(xdut.xcore.c6) v(xdut.xcore.c7) v(xdut.xcore.c8) v(xdut.xcore.c9) v(xdut.xcore.c10)
save v(xdut.xcore.c11) v(xdut.xcore.c12) v(xdut.xcore.c13) v(xdut.xcore.c14) v(xdut.xcore.c15)

* TRANSIENT
* SENSE sits between the nominal T7 and T8. Steps of up to 20 ns resolve the 1% band to a
* few tens of nanoseconds, against a 20 us limit.
tran 10n 30u 0 20n
let vreg = v(xdut.xcore.vreg)

* SETTLING
* Counted from EN crossing half of VDDL, to the last entry into a 1% band around the
* final VREG. A measure that fails leaves its sentinel of -100.
let en_edge = v(en) - v(vddl) / 2
let t_enable = -100
let vreg_early = -100
let vreg_final = -100
let t_settled = -100
let vreg_high = -100
meas tran t_enable when en_edge=0 rise=1
meas tran vreg_early avg vreg from=24u to=27u
meas tran vreg_final avg vreg from=27u to=30u
let band_error = abs(vreg - vreg_final) - 0.01 * vreg_final
meas tran t_settled when band_error=0 fall=last from=2u to=30u
meas tran vreg_high max vreg from=2u
let settle = (t_settled - t_enable) * 1e6
let overshoot = (vreg_high - vreg_final) * 1000
let drift = abs(vreg_final - vreg_early) * 1000

* COMPARATOR STATES
* every C_k within 0.1 V of a rail at the end, or SENSE sits on a trip point
let unsettled = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c_end = v(xdut.xcore.c$k)[length(time) - 1]
  if c_end gt 0.1
    if c_end lt vreg_final - 0.1
      let unsettled = unsettled + 1
    end
  end
end

let missing = (t_enable lt -99) + (vreg_early lt -99) + (vreg_final lt -99) + (t_settled lt -99)
let missing = missing + (vreg_high lt -99)
if missing > 0
  echo "Error: a start-up measure failed"
else
  if drift > 1
    echo "Error: VREG still moving at the end of the run, settle_us withheld"
  else
    echo "settle_us = $&settle"
  end
  echo "vreg_final_v = $&vreg_final"
  echo "overshoot_mv = $&overshoot"
  echo "vreg_drift_mv = $&drift"
  echo "unsettled_comparators = $&unsettled"
end
.endc
.end
