* colpitts: extraction stopped part way
.subckt colpitts vdd vcc vss en outp outn
X1 vdd en enb vdd sg13_lv_pmos w=1e-06 l=1.3e-07
