colpitts leak: current into vdd and vcc with en low

Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Ven en 0 0
Xdut vdd vcc 0 en outp outn colpitts

.control
set num_threads=1
op
let ileak_ua = -(i(vdd) + i(vcc)) * 1e6
echo "ileak_ua = $&ileak_ua"
.endc

.end
