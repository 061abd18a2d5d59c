* zero crossings of the vector net against the vector swept, both of the current plot; leaves crossings,
* falling_crossings (from sourcing to sinking) and cross_v, the swept value at the last crossing
.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let points = length(net)
let crossings = 0
let falling_crossings = 0
let cross_v = 0
let index = 1
while index lt points
  if (net[index - 1] gt 0) & (net[index] le 0) | (net[index - 1] lt 0) & (net[index] ge 0)
    let crossings = crossings + 1
    let fraction = net[index - 1] / (net[index - 1] - net[index])
    let cross_v = swept[index - 1] + fraction * (swept[index] - swept[index - 1])
  end
  if (net[index - 1] gt 0) & (net[index] le 0)
    let falling_crossings = falling_crossings + 1
  end
  let index = index + 1
end
.endc
