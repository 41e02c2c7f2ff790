TIQ 4-bit VIN current, input at mid-code
.include dut.spice
.include zero_code.spice

ven en_drive 0 pwl(0 0 1u 0 1.001u {vddl})
vtest test_drive 0 0
vsense sense_drive 0 0.9
vpad pad_drive 0 0

.control
set num_threads=1
save i(vvin) v(xdut.xcore.vreg) v(q1) v(q8) v(q15)

* TRANSIENT
* EN rises at 1 us from a disabled start, so every latch begins from a defined state.
* The current is averaged over the last 20 us, after the regulator has settled.
tran 10n 60u
meas tran ivin_early avg i(vvin) from=40u to=50u
meas tran ivin_late avg i(vvin) from=50u to=60u
meas tran vreg_early avg v(xdut.xcore.vreg) from=40u to=50u
meas tran vreg_late avg v(xdut.xcore.vreg) from=50u to=60u

let ivin = -(ivin_early + ivin_late) / 2 * 1e6
let ivin_drift = abs(ivin_late - ivin_early) * 1e6
let vreg_drift = abs(vreg_late - vreg_early) * 1000
echo "vreg_v = $&vreg_late"
echo "vreg_drift_mv = $&vreg_drift"
echo "ivin_drift_ua = $&ivin_drift"

* RESULT
* A window that has not settled gives no figure, so the row fails.
if ivin_drift > 0.01 * ivin
  echo "ERROR: VIN current still moving, ivin_ua withheld"
else
  if vreg_drift > 1
    echo "ERROR: VREG still moving, ivin_ua withheld"
  else
    echo "ivin_ua = $&ivin"
  end
end
.endc
.end
