* colpitts_core: a small extraction with the core's ports, its spiral holding the tank at vbias
.subckt colpitts_core vcc vss outp outn vbias tail
XL1 outp outn vbias vss inductor3 w=6u s=2.1u d=173u nr_r=6 cox=0
X1 outp vbias vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
C1 outp vss 20f
.ends colpitts_core
