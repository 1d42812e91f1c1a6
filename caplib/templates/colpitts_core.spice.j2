* colpitts_core: differential common-collector Colpitts core and tank
* The bases are the tank nodes and take vbias through the spiral's centre tap.
.subckt colpitts_core vcc vss outp outn vbias tail
XL outp outn vbias vss {{ spiral }}
XQ vcc outp emitter_p vcc outn emitter_n vss {{ pair }}
* C1 from base to emitter, C2 from emitter to vss, top plates on the upper node
XC outp emitter_p outn emitter_n emitter_p vss emitter_n vss vss {{ tank }}
XT tail emitter_p emitter_n vss {{ tail }}
.ends colpitts_core
