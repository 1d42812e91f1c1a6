spiral_5t impedance from LA at 2 GHz, LB and the substrate grounded, LC open

Xdut la 0 lc 0 spiral_5t
Idrive 0 la dc 0 ac 1
Rdc lc 0 1e9

.control
set num_threads=1
ac lin 1 2e9 2e9
let z = v(la)
let l_nh = imag(z) / (2 * pi * 2e9) * 1e9
let r_ohm = real(z)
let q = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "r_ohm = $&r_ohm"
echo "q = $&q"
.endc

.end
