spiral_6t impedance at 2 GHz, from LA with LB grounded and from LA to LB floating, LC open, substrate grounded

* LA TO GROUND
Xdut la 0 lc 0 spiral_6t
Idrive 0 la dc 0 ac 1
Rdc lc 0 1e9

* LA TO LB
Xdiff diff_a diff_b diff_c 0 spiral_6t
Idiff diff_b diff_a dc 0 ac 1
Rdiff diff_c 0 1e9

.control
set num_threads=1
ac lin 1 2e9 2e9
let z = v(la)
let l_nh = imag(z) / (2 * pi * 2e9) * 1e9
let r_ohm = real(z)
let q = imag(z) / real(z)
let z_diff = v(diff_a) - v(diff_b)
let q_diff = imag(z_diff) / real(z_diff)
echo "l_nh = $&l_nh"
echo "r_ohm = $&r_ohm"
echo "q = $&q"
echo "q_diff = $&q_diff"
.endc

.end
