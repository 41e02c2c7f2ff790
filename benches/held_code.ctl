* HELD CODE
* SENSE is held just below (side 0) or just above (side 1) threshold
* comparator while the supply moves. Counts every crossing of VDDL/2 by any Q_k over the
* whole transient, and one more if the code at the start is not the one that the level
* must give, so that a threshold found wrongly cannot pass as a quiet code. Keeps the
* running totals in the variables code_changes and vreg_excursion_mv, the latter the
* peak of VREG from its value at held_from, because vectors do not outlive their plot.
* The comparison is written gt because a > inside a loop is taken as output redirection.
let q_half = v(vddl) / 2
let points = length(q_half)
let changes = 0
let expected_high = $comparator - 1 + $side
let count_high = 0
foreach k 1 2 3 4 5 6 7
  let high = vector(1)
  let high = (v(q$k) - q_half) gt 0
  if length(high) < 3
    echo "Error: v(q$k) is missing, no changes counted"
    let changes = changes + 100
  else
    let changes = changes + mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1)
    let count_high = count_high + high[0]
  end
end
if count_high ne expected_high
  echo "Error: $&count_high outputs high at the start where $&expected_high are expected"
  let changes = changes + 1
end
let vreg_before = -100
meas tran vreg_before find v(xdut.xcore.vreg) at=$held_from
let vreg_high = -100
let vreg_low = -100
meas tran vreg_high max v(xdut.xcore.vreg) from=$held_from
meas tran vreg_low min v(xdut.xcore.vreg) from=$held_from
let excursion = 1000 * max(vreg_high - vreg_before, vreg_before - vreg_low)
if vreg_before < -99
  echo "Error: VREG was not measured"
  let excursion = 1000
end
let total = $code_changes + changes
set code_changes = "$&total"
let worst = max($vreg_excursion_mv, excursion)
set vreg_excursion_mv = "$&worst"
