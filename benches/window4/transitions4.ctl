* TRANSITIONS
* Each Q_k must cross VDDL/2 once on the way up and once on the way down, so every further
* crossing over the ramp is chatter at a trip point. Reads q_edge1..q_edge15 of the current
* plot. The comparison is written gt because a > inside a loop is taken as output
* redirection. A failed let keeps the old vector, so high is reset first and a missing
* edge withholds the count. The mean times the length is rounded, because it can come out
* a few 1e-15 below the whole number and a negative count would then be printed.
set crossing_unit = _crossings
let extra = 0
let missing = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = vector(1)
  let high = q_edge$k gt 0
  let points = length(high)
  if points < 3
    echo "Error: q_edge$k is missing, no transitions counted"
    let missing = missing + 1
  else
    let changes = abs(high[1,points - 1] - high[0,points - 2])
    let crossings = floor(mean(changes) * length(changes) + 0.5)
    let extra = extra + crossings - 2
    echo "q$k$crossing_unit = $&crossings"
  end
end
if missing = 0
  echo "extra_transitions = $&extra"
end
