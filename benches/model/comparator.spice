* Single comparators with their shifters on a bench rail: ramps and steps, for the model
* The runner writes model_settings.ctl with vreg_bench, slopes (mV/ns), ramp_low and
* ramp_high (V), overdrives (mV), and the static thresholds rises and falls (V).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xbank in vreg 0 c1 c2 c3 c4 c5 c6 c7 tiq_bank
xsh1 c1 0 vddl 0 q1 tiq_shifter
xsh2 c2 0 vddl 0 q2 tiq_shifter
xsh3 c3 0 vddl 0 q3 tiq_shifter
xsh4 c4 0 vddl 0 q4 tiq_shifter
xsh5 c5 0 vddl 0 q5 tiq_shifter
xsh6 c6 0 vddl 0 q6 tiq_shifter
xsh7 c7 0 vddl 0 q7 tiq_shifter

* SUPPLIES
* The bench rail stands in for the regulator behind 2 ohm, at the rail's design value.
vvreg vreg_source 0 1.8
rvreg vreg_source vreg 2
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 2

* INPUT
* through 1 kohm, with the estimated wire of the top level on IN
vin in_drive 0 dc 0.5 pwl(0 0.5 1n 0.5)
rin in_drive in 1k
cw_in in 0 20f

* LOADS
* as in the whole circuit: 5 fF between bank and shifter, a kit inverter and 10 fF on Q
cw_c1 c1 0 5f
cw_c2 c2 0 5f
cw_c3 c3 0 5f
cw_c4 c4 0 5f
cw_c5 c5 0 5f
cw_c6 c6 0 5f
cw_c7 c7 0 5f
xload1 q1 0 0 vddl vddl y1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vddl vddl y2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vddl vddl y3 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vddl vddl y4 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vddl vddl y5 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vddl vddl y6 sky130_fd_sc_hd__inv_1
xload7 q7 0 0 vddl vddl y7 sky130_fd_sc_hd__inv_1
cwire1 q1 0 10f
cwire2 q2 0 10f
cwire3 q3 0 10f
cwire4 q4 0 10f
cwire5 q5 0 10f
cwire6 q6 0 10f
cwire7 q7 0 10f

.control
set num_threads=1
.include model_settings.ctl
set mv = _mv
set ns = _ns
set under = _
set rise = _rise
set fall = _fall
set up = _up
set down = _down
save v(in_drive) v(vddl) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
alter vvreg dc = $vreg_bench

* RAMPS
* IN_drive ramps from ramp_low to ramp_high and back at each slope, after 0.2 us at rest
* from the operating point, as in the whole-circuit ramp of the model. A ramp threshold
* is the value of in_drive where Q_k crosses VDDL/2. The time step is held to 0.1 mV of
* ramp.
set index = 0
foreach slope $slopes
  let index = $index + 1
  set index = "$&index"
  let rate = $slope * 1e6
  let t_top = 0.2u + ($ramp_high - $ramp_low) / rate
  let t_back = t_top + 0.2u
  let t_end = t_back + ($ramp_high - $ramp_low) / rate
  let step = 1e-4 / rate
  alter @vin[pwl] = [ 0 $ramp_low 0.2u $ramp_low $&t_top $ramp_high $&t_back $ramp_high $&t_end $ramp_low ]
  tran $&step $&t_end 0 $&step
  foreach k 1 2 3 4 5 6 7
    let rise_v = -0.001
    let fall_v = -0.001
    let edge = v(q$k) - v(vddl) / 2
    meas tran rise_v find v(in_drive) when edge=0 rise=1
    meas tran fall_v find v(in_drive) when edge=0 fall=1
    let rise_mv = 1000 * rise_v
    let fall_mv = 1000 * fall_v
    echo "ramp$index$rise$k$mv = $&rise_mv"
    echo "ramp$index$fall$k$mv = $&fall_mv"
  end
end

* DELAY AGAINST OVERDRIVE
* Each step has a 1 ns edge and ends its overdrive past the static threshold, from 80 mV on
* the other side. Delay counts from the midpoint of the source edge. The transient starts
* from the operating point at the start level, so the edge comes 5 ns in. The run stops
* 60 ns after the edge, over twice the slowest delay (5 mV) at any corner. A step that
* has not crossed by then leaves t_q at 0, which the runner rejects.
foreach k 1 2 3 4 5 6 7
  foreach direction 1 -1
    if $direction > 0
      set side = $up
    else
      set side = $down
    end
    foreach overdrive $overdrives
      if $direction > 0
        let start = $rises[$k] - 0.08
        let stop = $rises[$k] + $overdrive / 1000
      else
        let start = $falls[$k] + 0.08
        let stop = $falls[$k] - $overdrive / 1000
      end
      alter @vin[pwl] = [ 0 $&start 5n $&start 6n $&stop ]
      tran 0.1n 65n 0 0.2n
      let t_q = 0
      let edge = v(q$k) - v(vddl) / 2
      meas tran t_q when edge=0 cross=1 from=5n
      let delay_ns = (t_q - 5.5n) * 1e9
      echo "delay$side$k$under$overdrive$ns = $&delay_ns"
    end
  end
end

.endc
