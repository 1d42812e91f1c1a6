* colpitts_core: extracted without the tail pin
.subckt colpitts_core vcc vss outp outn vbias
X1 outp vbias vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
.ends colpitts_core
