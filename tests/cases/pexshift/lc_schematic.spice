* ideal tank in the block's shape: 10 nH across the outputs, 1.2 pF from each to vss
.subckt lc_tank outp outn vss
L1 outp outn 10n
Cp outp vss 1.2p
Cn outn vss 1.2p
.ends lc_tank

* a 40 fC kick across the tank at 2 ns, so that the lossless tank rings from the operating point
.subckt colpitts vdd vcc vss en outp outn
Xtank outp outn vss lc_tank
Ikick outp outn pulse(0 1m 2n 10p 10p 30p 1)
.ends colpitts
