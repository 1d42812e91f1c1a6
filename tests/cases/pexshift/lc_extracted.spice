* the tank of lc_schematic.spice, flat, each output's capacitance with the deck's 20 fF load raised 8.16 %
.subckt colpitts vdd vcc vss en outp outn
L1 outp outn 10n
Cp outp vss 1.2p
Cn outn vss 1.2p
Cpp outp vss 99.552f
Cpn outn vss 99.552f
Ikick outp outn pulse(0 1m 2n 10p 10p 30p 1)
.ends colpitts
