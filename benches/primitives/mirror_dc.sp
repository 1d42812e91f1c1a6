mirror_tail output currents against the drawn ratio, each output held at the input's gate voltage

* INPUT: 0.6 mA, the tail's design current, at a ratio of 6:6:6 units
Vsupply vdd 0 {vdd}
Iin vdd in 0.6m
Xdut in out1 out2 0 mirror_tail

* OUTPUTS held at v(in), current read in the sense sources
Eout1 hold1 0 in 0 1
Vsense1 hold1 out1 0
Eout2 hold2 0 in 0 1
Vsense2 hold2 out2 0

.control
set num_threads=1
op
let gain = 6 / 6
let iin = 0.6m
let dev1 = (i(vsense1) / (gain * iin) - 1) * 100
let dev2 = (i(vsense2) / (gain * iin) - 1) * 100
let error1 = abs(dev1)
let error2 = abs(dev2)
let worst = dev1
if abs(dev2) > abs(dev1)
  let worst = dev2
end
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
echo "ratio_dev_out1_pct = $&dev1"
echo "ratio_dev_out2_pct = $&dev2"
echo "ratio_dev_pct = $&worst"
.endc

.end
