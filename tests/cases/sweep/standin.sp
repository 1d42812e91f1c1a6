stand-in osc: a sine whose frequency follows the temperature and the supply
* f = fnom (1 + 40e-6 (T - 27) - 0.4e-6 (T - 27)^2 + 2e-3 (vdd - 1.2)), fading above tstop
.param fnom=2g
.param amp=0.05
.param tstop=200
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd}
Xload vcc 0 standin_load
Bp outp 0 V = 0.6 + amp*(temper < tstop)*sin(2*pi*fnom*(1 + 40e-6*(temper-27) - 0.4e-6*(temper-27)*(temper-27) + 2e-3*(vdd-1.2))*time)
Bn outn 0 V = 0.6 - amp*(temper < tstop)*sin(2*pi*fnom*(1 + 40e-6*(temper-27) - 0.4e-6*(temper-27)*(temper-27) + 2e-3*(vdd-1.2))*time)

.control
set filetype=binary
tran 5p 250n 0 5p
write osc.raw v(outp) v(outn) i(vcc)
.endc

.end
