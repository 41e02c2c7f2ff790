* Bank alone on a bench rail: static thresholds, their sensitivities and noise, for the model
* The runner writes model_settings.ctl with vreg_bench, vreg_delta, temp_bench, and
* temps_other and rails_other, the two other temperatures and the rail's design value at
* each.
* The shifters are left out because a DC sweep through their latches takes ten times as
* long. A comparator's output C_k swings across VREG within about 2 mV of IN, so the
* shifter moves the point where Q_k switches by well under 0.1 mV, and what it adds is
* held in the lag of the comparator ramps.
xbank in vreg 0 c1 c2 c3 c4 c5 c6 c7 tiq_bank

* SUPPLY
vvreg vreg_source 0 1.8
rvreg vreg_source vreg 2

* INPUT
vin in_drive 0 dc 0.5 ac 1
rin in_drive in 1k
cw_in in 0 20f

* LOADS
* a shifter's gate load and the estimated wire on every output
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
set uv = _uv
set plus = _plus
set minus = _minus
set rise = _rise
save v(in) v(vreg) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)

* STATIC THRESHOLDS
* T_k is IN where C_k crosses VREG/2, from DC sweeps up and down at 0.25 mV steps. A
* failed meas keeps its old value, so every figure starts at -1 and the runner rejects
* any figure outside the sweep.
alter vvreg dc = $vreg_bench
set static_rise = ( )
set static_fall = ( )
dc vin 0.5 1.3 0.25m
foreach k 1 2 3 4 5 6 7
  let rise_v = -0.001
  let edge = v(c$k) - v(vreg) / 2
  meas dc rise_v find v(in) when edge=0 rise=1
  let rise_mv = 1000 * rise_v
  echo "static_rise$k$mv = $&rise_mv"
  set static_rise = ( $static_rise $&rise_v )
end
dc vin 1.3 0.5 -0.25m
foreach k 1 2 3 4 5 6 7
  let fall_v = -0.001
  let edge = v(c$k) - v(vreg) / 2
  meas dc fall_v find v(in) when edge=0 fall=1
  let fall_mv = 1000 * fall_v
  echo "static_fall$k$mv = $&fall_mv"
  set static_fall = ( $static_fall $&fall_v )
end

* SWEEP SPANS
* The later sweeps cover T1 to T7 with 50 mV to spare at the other rails and 150 mV at the
* other temperatures, over three times the largest shift seen at any corner, on the grid of
* the first sweeps. A threshold beyond them keeps its -1 mV, which the runner rejects.
* The ends are kept in variables because each sweep starts a new plot.
let low = 0.5 + 0.25m * floor(($static_rise[1] - 0.05 - 0.5) / 0.25m)
let high = 0.5 + 0.25m * ceil(($static_rise[7] + 0.05 - 0.5) / 0.25m)
set rail_span = ( $&low $&high )
let low = 0.5 + 0.25m * floor(($static_rise[1] - 0.15 - 0.5) / 0.25m)
let high = 0.5 + 0.25m * ceil(($static_rise[7] + 0.15 - 0.5) / 0.25m)
set wide_span = ( $&low $&high )

* RAIL SENSITIVITY
set plus = _plus
set minus = _minus
foreach sign 1 -1
  let rail = $vreg_bench + $sign * $vreg_delta
  if $sign > 0
    set side = $plus
  else
    set side = $minus
  end
  alter vvreg dc = $&rail
  dc vin $rail_span 0.25m
  foreach k 1 2 3 4 5 6 7
    let each_v = -0.001
    let edge = v(c$k) - v(vreg) / 2
    meas dc each_v find v(in) when edge=0 rise=1
    let each_mv = 1000 * each_v
    echo "rail$side$k$mv = $&each_mv"
  end
end
alter vvreg dc = $vreg_bench

* TEMPERATURE SENSITIVITY
* At each other temperature the rail takes its design value there, so that the rail gain
* only has to carry the regulator's small departure from it.
set index = 0
foreach other_temp $temps_other
  let index = $index + 1
  set index = "$&index"
  option temp = $other_temp
  alter vvreg dc = $rails_other[$index]
  dc vin $wide_span 0.25m
  foreach k 1 2 3 4 5 6 7
    let each_v = -0.001
    let edge = v(c$k) - v(vreg) / 2
    meas dc each_v find v(in) when edge=0 rise=1
    let each_mv = 1000 * each_v
    echo "temp$index$rise$k$mv = $&each_mv"
  end
end
option temp = $temp_bench
alter vvreg dc = $vreg_bench

* NOISE
* Input-referred noise at each static rising threshold, taken at inverter 1's output and
* divided by the gain at 1 kHz, as in the whole-circuit noise bench. The saves of the
* sweeps are dropped so that .noise keeps its own vectors.
delete all
foreach k 1 2 3 4 5 6 7
  alter vin dc = $static_rise[$k]
  alter @vin[pwl] = [ 0 $static_rise[$k] 1 $static_rise[$k] ]
  noise v(xbank.o$k) vin dec 20 1k 10g
  setplot previous
  let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])
  set gain = "$&gain"
  setplot next
  let rms_uv = 1e6 * onoise_total / $gain
  echo "gain$k = $gain"
  echo "noise$k$uv = $&rms_uv"
end
.endc
