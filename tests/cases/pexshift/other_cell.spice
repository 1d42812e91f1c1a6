* a netlist of the core alone, without the block
.subckt colpitts_core vcc vss outp outn vbias tail
L1 outp outn 10n
.ends colpitts_core
