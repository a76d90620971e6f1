pair_offset: gate-voltage difference of nmos_pair at equal drain currents

* Each device is diode-connected and fed the same current, so the
* difference of the gate voltages is the pair's input offset.
xdut da db da db 0 0 nmos_pair
vsupply vdd 0 dc {vdd}
ia vdd da dc 10u
ib vdd db dc 10u

.control
set num_threads=1
set numdgt=9
op
let offset_mv = (v(da) - v(db))*1000
let vgs_v = v(da)
print vgs_v offset_mv
.endc
.end
