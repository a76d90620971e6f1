mirror_ratio: output-to-reference current error of current_mirror

* The output drain is held at the reference's own drain voltage by a
* follower, so only the devices' mismatch shows in the error.
xdut iref iout 0 current_mirror
vsupply vdd 0 dc {vdd}
iref vdd iref dc 20u
efollow out 0 iref 0 1
vout out iout dc 0

.control
set num_threads=1
set numdgt=9
op
let error_pct = (i(vout)/20u - 1)*100
let vgs_v = v(iref)
print vgs_v error_pct
.endc
.end
