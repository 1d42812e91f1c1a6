* The cells of bench pex_shift
* colpitts
.subckt colpitts vdd vcc vss en outp outn
Xtank outp outn vss lc_tank
Ikick outp outn pulse(0 1m 2n 10p 10p 30p 1)
.ends colpitts

.subckt LC_tank outp outn vss
L1 outp  outn 10n
Cp outp vss 1.2p
Cn outn vss 1.2p
.ends
