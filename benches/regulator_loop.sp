* Regulator alone at the heavy bank load, loop gain through a Tian probe between FB and FBIN
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut vin vddl 0 vref ibias en fb fbin vreg clr tiq_regulator

* SUPPLIES AND REFERENCE
vvin vin_source 0 {vdd}
rvin vin_source vin 2
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 2
vvref vref_source 0 1.2
rvref vref_source vref 10k
cvref vref 0 10p
ibias vin ibias 5u
ribias vin ibias 50Meg

* ENABLE
ven en_drive 0 {vddl}
xben en_drive 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* HEAVY LOAD
* bank_load is set by the row, and 2 pF stands for the bank's gates and wiring, about twice
* the 3-bit bank's own (some 0.7 pF of thin-oxide gate and 0.15 pF of wire).
iload vreg 0 {bank_load}
cload vreg 0 2p

* The rail that the corner expects, read back by the control section
vrail rail 0 {vreg}

* PROBE
* Both sources are 0 at DC, so the loop stays closed for the operating point.
vprobe fbin fb dc 0 ac 0
iprobe 0 fbin dc 0 ac 0

.control
set num_threads=1
save v(vreg) v(fbin) v(vref) v(rail) i(vprobe)
set failed = 0

* OPERATING POINT
* VREG within 20 mV of the corner's rail and the OTA's inputs within 10 mV of each other,
* else the loop is not in regulation and no margin is printed.
op
let vreg_op = v(vreg)
let offset = v(fbin) - v(vref)
set vreg_at_op = "$&vreg_op"
if abs(vreg_op - v(rail)) > 0.02
  echo "Error: VREG is $&vreg_op V at the heavy load, not in regulation"
  set failed = 1
end
if abs(offset) > 0.01
  echo "Error: FB is $&offset V from VREF, not in regulation"
  set failed = 1
end

* voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 1g
set voltage_plot = $curplot

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g

.include tian_gain.ctl

* MARGIN
* Both the first and the last falling crossing of 0 dB are taken, and the lower margin
* kept. A measure that fails leaves its sentinel in place.
let margin = 1000
foreach which 1 last
  let crossing = -1
  let phase_at = 1000
  meas ac crossing when gain_db=0 fall=$which
  meas ac phase_at find phase when gain_db=0 fall=$which
  if crossing < 0
    echo "Error: the loop gain has no unity crossing"
    set failed = 1
  end
  if phase_at > 999
    echo "Error: no phase at the unity crossing"
    set failed = 1
  end
  if phase_at > 0
    let phase_at = phase_at - 360
  end
  if 180 + phase_at < margin
    let margin = 180 + phase_at
    let unity_mhz = crossing / 1e6
  end
end
let dc_gain_db = gain_db[0]

if $failed = 0
  echo "pm_heavy_deg = $&margin"
  echo "fu_heavy_mhz = $&unity_mhz"
  echo "dc_gain_db = $&dc_gain_db"
  echo "vreg_v = $vreg_at_op"
end
.endc
.end
