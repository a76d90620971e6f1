switch_resistance: transmission_gate on-resistance at 10 mV across

xdut a b en enb vdd 0 transmission_gate
vsupply vdd 0 dc {vdd}
ven en 0 dc {vdd}
venb enb 0 dc 0
* A sits 5 mV above the level and B 5 mV below it.
vlevel level 0 dc 0
va a level dc 5m
vb b level dc -5m

.control
set num_threads=1
set numdgt=9
dc vlevel 0 1.2 0.1
let across = v(a) - v(b)
let current = -i(va)
let ron = across/current
let n = 0
while n < length(ron)
  let level_v = v(level)[n]
  let current_ua = current[n]*1e6
  let ron_ohm = ron[n]
  print level_v current_ua ron_ohm
  let n = n + 1
end
.endc
.end
