* colpitts_core: a small extraction with the core's ports
.subckt colpitts_core vcc vss outp outn vbias tail
X1 outp vbias vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
C1 outp vss 20f
.ends colpitts_core
