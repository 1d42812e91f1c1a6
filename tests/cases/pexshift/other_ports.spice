* the block with its enable left off the ports
.subckt colpitts vdd vcc vss outp outn
L1 outp outn 10n
Cp outp vss 1.2p
Cn outn vss 1.2p
.ends colpitts
