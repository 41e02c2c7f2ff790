TIQ test mux, current out of IN through the PAD path in SENSE mode, SENSE 1.1 to 1.6 V
.include ../ip/tiq_test_mux.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vvin vin_source 0 {vdd}
rvin vin_source vin 2
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 2

* TEST LOW
vtest test_drive 0 0
xbuf test_drive 0 0 vddl vddl test sky130_fd_sc_hd__buf_2

* SENSE AND PAD
* SENSE follows vlevel through 1 kohm, from above the window up to the 1.6 V that a
* full-range SENSE step reaches, and the idle tester holds PAD at 0 V through 1 kohm.
* IN has no other DC path here, so the current that leaves it through the PAD gate
* returns through rpad, together with any leakage into PAD.
vlevel level 0 1.1
rsense level sense 1k
rpad pad 0 1k
xdut sense pad test vin vddl 0 in tiq_test_mux

.control
set num_threads=1
save pad in sense vin xdut.sel_sense xdut.sel_pad

* SWEEP
* An operating point at each level. A shifter that is not at its rails leaves
* ipad_max_ua unprinted, which fails the row.
setplot const
let ipad_max = 0
let level_worst = 0
let level_now = 0
let bad_states = 0
let step = 0
while step < 26
  let const.level_now = 1.1 + 0.02 * step
  alter vlevel dc = const.level_now
  op
  set op_plot = $curplot
  let vin_now = v(vin)
  if v(xdut.sel_sense) < 0.95 * vin_now
    let const.bad_states = const.bad_states + 1
  end
  if v(xdut.sel_pad) > 0.05 * vin_now
    let const.bad_states = const.bad_states + 1
  end
  let ipad = abs(v(pad)) / 1e3 * 1e6
  let in_now = v(in)
  echo "level $&const.level_now V: IN $&in_now V, PAD path $&ipad uA"
  if ipad > const.ipad_max
    let const.ipad_max = ipad
    let const.level_worst = const.level_now
  end
  setplot const
  destroy $op_plot
  let step = step + 1
end

* RESULTS
echo "ipad_worst_level_v = $&level_worst"
if bad_states > 0
  echo "ERROR: shifter not at its rails in $&bad_states cases, ipad_max_ua withheld"
else
  echo "ipad_max_ua = $&ipad_max"
end
.endc
.end
