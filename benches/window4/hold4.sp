TIQ 4-bit output hold, SENSE ramped across the window with TRIMMED low, then high
* Every comparator at the zero code, from zero_code.spice, whose TRIMMED is changed here.
.include dut.spice
.include zero_code.spice

ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0.5 pwl(0 0.5 1u 0.5 11u 1.3)

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
save v(q15) v(vddl) v(sense_drive) v(xdut.xcore.clrq)
option klu noopiter

* RAMPS
* 0.5 V to 1.3 V in 10 us, first with TRIMMED at VDDL from zero_code.spice, then with it
* low. TEST is low in both. An output counts as high once it passes half of VDDL.
set q_unit = _max_mv
set held = 0
set switched = 0
set held_level = 0
foreach trimmed 1 0
  if $trimmed = 0
    alter vtrimmed dc = 0
  end
  tran 0.1u 11u 0 50n
  let q_half = v(vddl)[0] / 2
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q_start = v(q$k)[0]
    let q_end = v(q$k)[length(time) - 1]
    let q_max = vecmax(v(q$k))
    if $trimmed = 0
      let level_mv = 1000 * q_max
      echo "q$k$q_unit = $&level_mv"
      let held_level = max($held_level, level_mv)
      set held_level = "$&held_level"
      if q_max gt q_half
        let next = $held + 1
        set held = "$&next"
      end
    else
      if q_start lt q_half
        if q_end gt q_half
          let next = $switched + 1
          set switched = "$&next"
        end
      end
    end
  end
end

echo "held_high_outputs = $held"
echo "q_held_max_mv = $held_level"
echo "switched_outputs = $switched"
.endc
.end
