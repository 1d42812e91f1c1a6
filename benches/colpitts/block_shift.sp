colpitts block_shift: 250 ns from the enabled operating point at tt, for the extracted frequency test

* SUPPLIES
* Enabled from the start: at tt Newton's method finds the enabled operating point, and the tank then
* rings up within the run, where from en rising the bias alone takes about 200 ns.
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Ven en 0 {vdd}
Xdut vdd vcc 0 en outp outn colpitts

* LOADS: the prescaler's input on each output
Cloadp outp 0 20f
Cloadn outn 0 20f

* START: 1 uA across the tank, against milliamperes of tank current, tips the symmetric core as soon
* as it has gain; a pulse would be lost while the bias is still coming up.
Ikick outn outp dc 1u

* Newton's method needs more than its 100 iterations and some source stepping to find the extracted
* block's enabled operating point.
.option itl1=5000 itl6=500

* A 40 ps step read the schematic's frequency within 0.01 % of a 5 ps run, once caplib.osc had
* pulled it back for the trapezoid rule.
.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) i(vcc)
tran 40p 251n 0 40p
write osc.raw v(outp) v(outn) i(vcc)
.endc

.end
