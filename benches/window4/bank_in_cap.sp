TIQ 4-bit bank alone, IN capacitance at the zero code
.include ../../ip/tiq_bank4.spice

xbank in vreg 0
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ hi hi hi hi hi hi hi lo lo lo lo
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 tiq_bank4

* SUPPLIES
* VREG is the regulator's rail at 27 C, 1.80 V at every corner. Every comparator's lines
* sit at the zero code, T0..T6 high and T7..T10 low.
vvreg vreg 0 1.8
vhi hi 0 {vddl}
vlo lo 0 0

* INPUT
vin in 0 dc 0.9 ac 1

.control
set num_threads=1

* LEVELS
* The row is taken midway between thresholds and at both ends of the window, where no
* comparator is in transition; this is the load that a step's RC time sees. At a
* threshold the Miller effect of the comparator in transition adds to it, and that
* figure is printed apart.
set in_cap_max = 0
set in_cap_level = 0
foreach level 0.6 0.705 0.735 0.765 0.795 0.825 0.855 0.885 0.915 0.945 0.975 1.005 1.035 1.065 1.095 1.2
  alter vin dc = $level
  ac lin 1 1meg 1meg
  let cap_pf = -imag(i(vin)) / (2 * pi * 1e6) * 1e12
  if cap_pf > $in_cap_max
    set in_cap_max = "$&cap_pf"
    set in_cap_level = $level
  end
  destroy
end
set threshold_cap_max = 0
foreach level 0.69 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11
  alter vin dc = $level
  ac lin 1 1meg 1meg
  let cap_pf = -imag(i(vin)) / (2 * pi * 1e6) * 1e12
  if cap_pf > $threshold_cap_max
    set threshold_cap_max = "$&cap_pf"
  end
  destroy
end

* RESULT
if $in_cap_max > 0
  echo "threshold_cap_max_pf = $threshold_cap_max"
  echo "in_cap_level_v = $in_cap_level"
  echo "in_cap_pf = $in_cap_max"
else
  echo "ERROR: no positive capacitance, in_cap_pf withheld"
end
.endc
.end
