colpitts_core startup: 4 us from the tail turning on, with a fixed-seed noise current across the tank

* SUPPLIES AND BIAS
* vbias is vdd less a PTAT drop of 0.10 V at 27 C rising 0.3 mV/K, as the bias cell will make it
.param itail=0.6m
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Bbias vbias 0 V = vdd - 0.10 - 0.3m*(temper - 27)
Itail vdd tail pulse(0 {itail} 20n 1n 1n 10u 20u)
Xdut vcc 0 outp outn vbias tail colpitts_core

* LOADS: the prescaler's input on each output
Cloadp outp 0 20f
Cloadn outn 0 20f

* NOISE: 30 nA rms, a new value every 100 ps; trrandom repeats with the run's seed
Inoise outn outp dc 0 trrandom(2 100p 0 30n 0)

* Trapezoidal integration rings on the collector-base conduction of the open-loop swing at
* fast_cold and stops the run (timestep too small), so it is damped a little. The damping
* slows the growth, which lengthens the start-up time it reads.
.option xmu=0.3

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)
tran 20p 4u 0 20p
write startup.raw v(outp) v(outn)
.endc

.end
