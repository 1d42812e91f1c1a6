* colpitts: two extractions written into one file
.subckt colpitts vdd vcc vss en outp outn
X1 vdd vss vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
.ends colpitts
.subckt colpitts vdd vcc vss en outp outn
X1 vdd vss vss vss sg13_lv_nmos w=1e-06 l=1.3e-07
.ends colpitts
