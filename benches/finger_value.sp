finger_value: capacitance between A and B of finger_cap from a charge step

* A steps from 0 to the supply while a source holds B at 0 V, and the charge
* that this source takes from B over the step is C_AB times the step. The
* substrate is held at 0 V as well, so its capacitance moves no charge
* into B.
xdut a b finger_cap
va a 0 pwl(0 0 1n 0 1.1n {vdd})
vb b 0 dc 0

.control
set num_threads=1
set numdgt=9
tran 1p 3n
* Read on an even time grid, because a measure keeps only seven digits.
linearize
let grid = time[1] - time[0]
let charge = integ(i(vb))
let before = 0.5n/grid
let after = 2.5n/grid
let step_v = v(a)[after] - v(a)[before]
let charge_fc = (charge[after] - charge[before])*1e15
let capacitance_ff = charge_fc/step_v
print charge_fc step_v capacitance_ff
.endc
.end
