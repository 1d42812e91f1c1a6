res_100k DC resistance from a to b at 0.1 V, substrate and dummies grounded

Xdut a 0 0 res_100k
Vdrive a 0 dc 0.1

.control
set num_threads=1
op
let r_ohm = 0.1 / (-i(vdrive))
echo "r_ohm = $&r_ohm"
.endc

.end
