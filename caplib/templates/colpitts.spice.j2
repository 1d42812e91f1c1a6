* colpitts_enable: enb is high while en is low
* The pull-down is an npn fed from en through a resistor, so with en low the only path from
* vdd through the inverter holds an npn with its base at vss.
.subckt colpitts_enable vdd vss en enb
XM enb en vdd vdd sg13_lv_pmos w={{ enable.pull_up_w }}u l={{ enable.pull_up_l }}u ng=1
XQ enb base vss vss npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XR en base vss enable_base
.ends colpitts_enable

* colpitts: differential Colpitts oscillator with its bias, amplitude loop and enable
.subckt colpitts vdd vcc vss en outp outn
XE vdd vss en enb colpitts_enable
XB vdd vss en enb vbias pptat pctat nptat nctat colpitts_bias
XD vdd vss en enb outp outn vbias det ref pptat pctat nptat nctat colpitts_detector
XA vdd vss en enb det ref tail pptat pctat nptat nctat colpitts_amp
XC vcc vss outp outn vbias tail colpitts_core
.ends colpitts
