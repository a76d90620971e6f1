cap_ratio: groups A and B of cap_array seen from the shared top plate

* The top plate floats, as in a charge-redistribution converter. Group A's
* bottom plate is pulsed from 0 to the supply and back, then group B's, and
* each step of the top plate is that group's share of the top plate's total
* capacitance, so the ratio of the two steps is C_A / C_B. Both steps start
* from the same state, so the leak below moves them alike.
xdut top a b dtop dbot cap_array
va a 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
vb b 0 pwl(0 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)
vdt dtop 0 dc 0
vdb dbot 0 dc 0
* A leak of 1e15 ohm gives the floating top plate its DC point.
rleak top 0 1e15

.control
set num_threads=1
set numdgt=9
tran 10n 5u
* Read on an even time grid, because a measure keeps only seven digits.
linearize v(top)
let grid = time[1] - time[0]
let before_a = v(top)[0.9u/grid]
let after_a = v(top)[1.9u/grid]
let before_b = v(top)[2.9u/grid]
let after_b = v(top)[3.9u/grid]
let step_a = after_a - before_a
let step_b = after_b - before_b
let step_a_mv = step_a*1000
let step_b_mv = step_b*1000
let signed_error_ppm = (step_a/step_b - 1)*1e6
let error_ppm = abs(signed_error_ppm)
print step_a_mv step_b_mv signed_error_ppm error_ppm
.endc
.end
