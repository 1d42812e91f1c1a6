mirror_tail output current with each output at the tail's lowest emitter voltage

* INPUT: 0.6 mA, the clamp current a side, at a ratio of 6:6:6 units
* OUTPUTS held at 0.22 V, the emitter's low peak at slow_hot
Vsupply vdd 0 {vdd}
Iin vdd in 0.6m
Xdut in out1 out2 0 mirror_tail
Vout1 out1 0 0.22
Vout2 out2 0 0.22

.control
set num_threads=1
op
let iout1 = -i(vout1) * 1e3
let iout2 = -i(vout2) * 1e3
echo "iout_ma = $&iout1"
echo "iout_ma = $&iout2"
.endc

.end
