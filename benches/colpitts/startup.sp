colpitts startup: 4 us from en rising, with a fixed-seed noise current across the tank

* SUPPLIES
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Ven en 0 pulse(0 {vdd} 20n 1n 1n 10u 20u)
Xdut vdd vcc 0 en outp outn colpitts

* LOADS: the prescaler's input on each output
Cloadp outp 0 20f
Cloadn outn 0 20f

* NOISE: 30 nA rms, a new value every 100 ps; trrandom repeats with the run's seed
Inoise outn outp dc 0 trrandom(2 100p 0 30n 0)

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)
tran 40p 4u 0 40p
write startup.raw v(outp) v(outn)
.endc

.end
