* colpitts: a small extraction with the block's ports
.subckt colpitts vdd vcc vss en outp outn
X1 vdd vss vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
C1 vdd vss 12.5f
.ends colpitts
