cap_tank capacitance of each group at 100 MHz, driven at its top plate with every other terminal grounded

* ports: c1p_top c1p_bottom c1n_top c1n_bottom c2p_top c2p_bottom c2n_top c2n_bottom vss
Xc1p c1p 0 0 0 0 0 0 0 0 cap_tank
Xc1n 0 0 c1n 0 0 0 0 0 0 cap_tank
Xc2p 0 0 0 0 c2p 0 0 0 0 cap_tank
Xc2n 0 0 0 0 0 0 c2n 0 0 cap_tank
Vc1p c1p 0 dc 0 ac 1
Vc1n c1n 0 dc 0 ac 1
Vc2p c2p 0 dc 0 ac 1
Vc2n c2n 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e8 1e8
let omega = 2 * pi * 1e8
let c_c1p_ff = -imag(i(vc1p)) / omega * 1e15
let c_c1n_ff = -imag(i(vc1n)) / omega * 1e15
let c_c2p_ff = -imag(i(vc2p)) / omega * 1e15
let c_c2n_ff = -imag(i(vc2n)) / omega * 1e15
echo "c_c1p_ff = $&c_c1p_ff"
echo "c_c1n_ff = $&c_c1n_ff"
echo "c_c2p_ff = $&c_c2p_ff"
echo "c_c2n_ff = $&c_c2n_ff"
.endc

.end
