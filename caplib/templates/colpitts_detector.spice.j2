* colpitts_detector: peak detector on the tank nodes, its replica on vbias and the amplitude reference
* With en low the bias takes vbias and the tank to vss and pptat and pctat to vdd, so every
* follower and reference unit is off and the sinks carry no current.
.subckt colpitts_detector vdd vss en enb outp outn vbias det ref pptat pctat nptat nctat

* DETECTOR
{%- for index in range(1, detector.followers + 1) %}
XQP{{ index }} vdd outp det vss npn13G2 Nx={{ detector.follower_nx }} le=0.9u we=0.07u selft=0
XQN{{ index }} vdd outn det vss npn13G2 Nx={{ detector.follower_nx }} le=0.9u we=0.07u selft=0
{%- endfor %}
XRD det vss vss detector_sink
XCH det vss cap_cmim w={{ detector.hold_w }}u l={{ detector.hold_l }}u m=1

* REPLICA
{%- for index in range(1, detector.replica_followers + 1) %}
XQR{{ index }} vdd vbias replica vss npn13G2 Nx={{ detector.follower_nx }} le=0.9u we=0.07u selft=0
{%- endfor %}
XRR replica vss vss detector_replica_sink

* REFERENCE
{%- if detector.reference_ptat > 0 %}
XMP ref pptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={{ detector.reference_ptat }}
{%- endif %}
{%- if detector.reference_ctat > 0 %}
XMC ref pctat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={{ detector.reference_ctat }}
{%- endif %}
XRF ref replica vss detector_reference
.ends colpitts_detector
