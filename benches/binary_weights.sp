binary_weights: group weights of binary_array seen from the floating top plate

* The top plate floats. Each group's bottom plate is pulsed from 0 to the
* supply and back in its own slot while the others stay at 0 V, and each
* step of the top plate is that group's share of the top plate's total
* capacitance. Each weight is a step over the termination unit's (group g),
* and its error from 2^k is in units of that unit.
xdut top a b c d e f g dtop dbot binary_array
va a 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
vb b 0 pwl(0 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)
vc c 0 pwl(0 0 5u 0 5.01u {vdd} 6u {vdd} 6.01u 0)
vd d 0 pwl(0 0 7u 0 7.01u {vdd} 8u {vdd} 8.01u 0)
ve e 0 pwl(0 0 9u 0 9.01u {vdd} 10u {vdd} 10.01u 0)
vf f 0 pwl(0 0 11u 0 11.01u {vdd} 12u {vdd} 12.01u 0)
vg g 0 pwl(0 0 13u 0 13.01u {vdd} 14u {vdd} 14.01u 0)
vdt dtop 0 dc 0
vdb dbot 0 dc 0
* A leak of 1e15 ohm gives the floating top plate its DC point.
rleak top 0 1e15

.control
set num_threads=1
set numdgt=9
tran 10n 15u
* Read on an even time grid, because a measure keeps only seven digits.
linearize v(top)
let grid = time[1] - time[0]
let step_a = v(top)[1.9u/grid] - v(top)[0.9u/grid]
let step_b = v(top)[3.9u/grid] - v(top)[2.9u/grid]
let step_c = v(top)[5.9u/grid] - v(top)[4.9u/grid]
let step_d = v(top)[7.9u/grid] - v(top)[6.9u/grid]
let step_e = v(top)[9.9u/grid] - v(top)[8.9u/grid]
let step_f = v(top)[11.9u/grid] - v(top)[10.9u/grid]
let step_g = v(top)[13.9u/grid] - v(top)[12.9u/grid]
let weight_a = step_a/step_g
let error_a = weight_a - 32
let weight_b = step_b/step_g
let error_b = weight_b - 16
let weight_c = step_c/step_g
let error_c = weight_c - 8
let weight_d = step_d/step_g
let error_d = weight_d - 4
let weight_e = step_e/step_g
let error_e = weight_e - 2
let weight_f = step_f/step_g
let error_f = weight_f - 1
let step_g_mv = step_g*1000
compose errors values error_a error_b error_c error_d error_e error_f
let error_cu = vecmax(abs(errors))
print step_g_mv weight_a weight_b weight_c weight_d weight_e weight_f
print error_a error_b error_c error_d error_e error_f
print error_cu
.endc
.end
