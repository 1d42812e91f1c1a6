colpitts osc: 0.5 us from the enabled operating point after a differential kick of 50 fC

* SUPPLIES
.param kick=50f
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Ven en 0 {vdd}
Xdut vdd vcc 0 en outp outn colpitts

* LOADS: the prescaler's input on each output
Cloadp outp 0 20f
Cloadn outn 0 20f

* KICK: a 50 ps pulse into outp and out of outn; an .ic across the tank would drive amperes through the spiral
Ikick outn outp pulse(0 {kick/50p} 1n 10p 10p 40p 1)

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) i(vcc)
tran 40p 500n 0 40p
write osc.raw v(outp) v(outn) i(vcc)
.endc

.end
