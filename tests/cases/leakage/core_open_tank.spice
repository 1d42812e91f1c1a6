* colpitts_core: an extraction that lost its spiral, so nothing holds outp and outn with en low
.subckt colpitts_core vcc vss outp outn vbias tail
X1 outp vbias vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
C1 outp vss 20f
.ends colpitts_core
