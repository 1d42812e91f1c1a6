* colpitts: a device whose model the kit lacks
.subckt colpitts vdd vcc vss en outp outn
X1 vdd vss vss vss sg13_lv_nmoz w=1e-06 l=1.3e-07
.ends colpitts
