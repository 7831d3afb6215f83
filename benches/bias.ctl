* =============================================================================
* bias.ctl    Unit current of the reference copies
* =============================================================================

* Each of the 30 copies drives a loop tail at f0 code 31, 310 units of the
* gate-line diode, whose drain is held by its own source vdrainN.

.control
set noaskquit
op

let copies = 30
let units = 155
let currents = vector(copies) * 0

* Unit current of each copy. A copy whose source is missing, or whose
* operating point failed, keeps a current of 0 and fails the check below.
let copy = 1
repeat 30
  set name = vdrain$&copy
  let slot = copy - 1
  let currents[slot] = -{$name}#branch / units
  let copy = copy + 1
end

* Copies above a tenth of the mean
let unit_mean = mean(currents)
let biased = 0
let copy = 1
repeat 30
  let slot = copy - 1
  if currents[slot] > unit_mean / 10 & currents[slot] > 0
    let biased = biased + 1
  else
    echo "error: copy $&copy of the reference is not biased"
  end
  let copy = copy + 1
end

* Sample standard deviation over the mean
let unit_copies = biased
print unit_copies
if biased = copies
  let spread = sqrt(mean((currents - unit_mean)^2) * copies / (copies - 1))
  let unit_sigma = spread / unit_mean
  print unit_mean unit_sigma
end
.endc
