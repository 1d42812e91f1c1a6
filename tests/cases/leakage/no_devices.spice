* colpitts: wiring capacitance and no devices
.subckt colpitts vdd vcc vss en outp outn
C1 vdd vss 12.5f
C2 outp outn 0.4f
.ends colpitts
