switch_resistance hand point: 10 mV across transmission_gate at 0.6 V

xdut a b en enb vdd 0 transmission_gate
vsupply vdd 0 dc {vdd}
ven en 0 dc {vdd}
venb enb 0 dc 0
va a 0 dc 0.605
vb b 0 dc 0.595

.control
set num_threads=1
set numdgt=9
op
let into_a = -i(va)
let out_of_b = i(vb)
let across = v(a) - v(b)
print into_a out_of_b across
.endc
.end
