* Code and VREG while VIN steps from 2.7 V to 5.5 V and back, SENSE 5 mV from T1, T4 and T7
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive) v(xdut.xcore.vreg)
.include find_thresholds.ctl

* LINE STEP
* The thresholds are those at the corner's VIN. Each transient starts from an operating
* point at 2.7 V, ramps VIN to 5.5 V in 10 us, holds it 10 us, and ramps back.
alter vvin dc = 2.7
alter @vvin[pwl] = [ 0 2.7 2u 2.7 12u 5.5 22u 5.5 32u 2.7 40u 2.7 ]

* HELD LEVELS
set code_changes = 0
set vreg_excursion_mv = 0
set held_from = 1.9u
foreach comparator 1 4 7
  foreach side 0 1
    let held_level = $thresholds[$comparator] - 0.005 + 0.01 * $side
    alter @vsense[pwl] = [ 0 $&held_level 1 $&held_level ]
    tran 10n 40u 0 100n
    .include held_code.ctl
  end
end
echo "code_changes = $code_changes"
echo "vreg_excursion_mv = $vreg_excursion_mv"
.endc
.end
