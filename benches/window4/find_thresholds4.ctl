* THRESHOLDS OF THE 4-BIT BANK
* A ramp of SENSE from 0.5 V to 1.3 V at 4 mV/us, as for the 3-bit bank. The operating
* point is taken at 0.5 V, where the ramp starts, so it rests only 1 us there. Each time
* step is at most 100 ns (0.4 mV of ramp), or ramp_step.
* With both_directions set, the ramp returns to 0.5 V at the same rate and the falling
* crossings are left in tf1..tf15 and falling_thresholds as well.
* The ramped source is vsense (node sense_drive) unless ramp_source and ramp_node name
* another PWL source. Leaves T1..T15 in volts in the list variable thresholds, which
* later analyses can still read. A crossing that is not found voids the run.
if $?ramp_source = 0
  set ramp_source = vsense
  set ramp_node = sense_drive
end
if $?ramp_step = 0
  set ramp_step = 100n
end
alter $ramp_source dc = 0.5
if $?both_directions
  alter $ramp_source pwl = [ 0 0.5 1u 0.5 201u 1.3 206u 1.3 406u 0.5 ]
  tran 0.1u 406u 0 $ramp_step
else
  alter $ramp_source pwl = [ 0 0.5 1u 0.5 201u 1.3 ]
  tran 0.1u 201u 0 $ramp_step
end

* RISING THRESHOLDS
let q_half = v(vddl) / 2
set thresholds = ( )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q_edge$k = v(q$k) - q_half
  meas tran tk$k find v($ramp_node) when q_edge$k=0 rise=1
  let found = tk$k
  set thresholds = ( $thresholds $&found )
end

* FALLING THRESHOLDS
if $?both_directions
  set falling_thresholds = ( )
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran tf$k find v($ramp_node) when q_edge$k=0 fall=1 from=203u
    let found = tf$k
    set falling_thresholds = ( $falling_thresholds $&found )
  end
end
