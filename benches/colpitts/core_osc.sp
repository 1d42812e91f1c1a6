colpitts_core osc: 0.5 us from the operating point after a differential kick of 50 fC

* SUPPLIES AND BIAS
* vbias is vdd less a PTAT drop of 0.10 V at 27 C rising 0.3 mV/K, as the bias cell will make it
.param itail=0.6m
.param kick=50f
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Bbias vbias 0 V = vdd - 0.10 - 0.3m*(temper - 27)
Itail vdd tail {itail}
Xdut vcc 0 outp outn vbias tail colpitts_core

* LOADS: the prescaler's input on each output
Cloadp outp 0 20f
Cloadn outn 0 20f

* KICK: a 50 ps pulse into outp and out of outn; an .ic across the tank would drive amperes through the spiral
Ikick outn outp pulse(0 {kick/50p} 1n 10p 10p 40p 1)

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) i(vcc)
tran 5p 500n 0 5p
write osc.raw v(outp) v(outn) i(vcc)
.endc

.end
