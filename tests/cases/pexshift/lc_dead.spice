* the tank with no kick and a 100 Ohm damper, so it never rings
.subckt colpitts vdd vcc vss en outp outn
L1 outp outn 10n
Cp outp vss 1.2p
Cn outn vss 1.2p
Rd outp outn 100
.ends colpitts
