* TRANSITIONS
* Each Q_k must cross VDDL/2 once on the way up and once on the way down. Every further
* crossing over the whole ramp is chatter at a trip point, which the first-crossing
* measures cannot see. Reads q_edge1..q_edge7 of the current plot.
* The comparison is written gt because a > inside a loop is taken as output redirection.
* A failed let keeps the old vector, so high is reset first and a missing edge withholds
* the count.
set crossing_unit = _crossings
let extra = 0
let missing = 0
foreach k 1 2 3 4 5 6 7
  let high = vector(1)
  let high = q_edge$k gt 0
  let points = length(high)
  if points < 3
    echo "Error: q_edge$k is missing, no transitions counted"
    let missing = missing + 1
  else
    let changes = abs(high[1,points - 1] - high[0,points - 2])
    let crossings = mean(changes) * length(changes)
    let extra = extra + crossings - 2
    echo "q$k$crossing_unit = $&crossings"
  end
end
if missing = 0
  echo "extra_transitions = $&extra"
end
