* Regulator with the real bank, VREG at each threshold, for the model
* The runner writes model_settings.ctl with levels (V), temp_bench and temps_other, the two
* other temperatures.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xreg vin vddl 0 vref ibias en fb fb vreg clr tiq_regulator
xbank in vreg 0 c1 c2 c3 c4 c5 c6 c7 tiq_bank

* SUPPLIES AND BIAS
* as in the whole-circuit fixture
vvin vin_source 0 {vdd}
rvin vin_source vin 2
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 2
vvref vref_source 0 1.2
rvref vref_source vref 10k
cvref vref 0 10p
ibias vin ibias 5u
ribias vin ibias 50Meg
ven en_drive 0 {vddl}
xben en_drive 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* INPUT
vin in_drive 0 dc 0.9 pwl(0 0.9 1n 0.9)
rin in_drive in 1k
cw_in in 0 20f

* LOADS
* estimated wires of the top level, and a shifter's gate load on every bank output
cw_vreg vreg 0 50f
cw_c1 c1 0 7f
cw_c2 c2 0 7f
cw_c3 c3 0 7f
cw_c4 c4 0 7f
cw_c5 c5 0 7f
cw_c6 c6 0 7f
cw_c7 c7 0 7f

.control
set num_threads=1
.include model_settings.ctl
set mv = _mv
save v(in) v(vreg)

* LEVELS
* IN rests 8 us at the first level while the regulator starts, then 2 us at each
* further level. VREG is read at the end of each rest.
set pwl_points = ( 0 $levels[1] 8u $levels[1] )
let rest_end = 8u
foreach level $levels
  let rest_start = rest_end + 10n
  let rest_end = rest_end + 2u
  set pwl_points = ( $pwl_points $&rest_start $level $&rest_end $level )
end
alter @vin[pwl] = [ $pwl_points ]
let stop = rest_end
tran 5n $&stop 0 20n
let rest_end = 8u
set index = 0
foreach level $levels
  let index = $index + 1
  set index = "$&index"
  let rest_end = rest_end + 2u
  let at_time = rest_end - 1n
  let vreg_v = -0.001
  meas tran vreg_v find v(vreg) at=$&at_time
  let vreg_mv = 1000 * vreg_v
  echo "vreg$index$mv = $&vreg_mv"
end

* RAIL AGAINST TEMPERATURE
* IN at the fourth level, at each other temperature
alter @vin[pwl] = [ 0 $levels[4] 1 $levels[4] ]
set index = 0
foreach other_temp $temps_other
  let index = $index + 1
  set index = "$&index"
  option temp = $other_temp
  tran 5n 8u 0 20n
  let vreg_v = -0.001
  meas tran vreg_v find v(vreg) at=7.999u
  let vreg_mv = 1000 * vreg_v
  echo "vreg_temp$index$mv = $&vreg_mv"
end
.endc
