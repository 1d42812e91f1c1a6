{%- set unit = "w=%gu l=%gu ng=1" % (bias.unit_w, bias.unit_l) -%}
{%- set switch = "w=%gu l=%gu ng=1" % (bias.switch_w, bias.switch_l) -%}
{%- set npn = "le=0.9u we=0.07u selft=0" -%}
.subckt colpitts_bias vdd vss en enb vbias pptat pctat nptat nctat
* Self-heating is switched off on every npn13G2 here. They carry microamperes, so it is well under
* 0.1 K, but its thermal node turns a cold start of the operating point into NaN in some seeds.

* PTAT CORE
XMP1 pptat pptat vdd vdd sg13_lv_pmos {{ unit }} m={{ bias.ptat_mirror_m }}
XMP2 nptat pptat vdd vdd sg13_lv_pmos {{ unit }} m={{ bias.ptat_mirror_m }}
{%- for index in range(1, bias.ptat_instances + 1) %}
XQS{{ index }} nptat nptat vss vss npn13G2 Nx={{ bias.ptat_small_nx }} {{ npn }}
{%- endfor %}
{%- for index in range(1, bias.ptat_instances + 1) %}
XQL{{ index }} pptat nptat emitter vss npn13G2 Nx={{ bias.ptat_large_nx }} {{ npn }}
{%- endfor %}
XRE emitter vss vss bias_emitter

* START-UP
* The kicker feeds nptat until the sense device, a double PTAT unit, lifts kick against bias_start.
XMK nptat kick vdd vdd sg13_lv_pmos w={{ bias.kicker_w }}u l={{ bias.kicker_l }}u ng=1
XMKS kick pptat vdd vdd sg13_lv_pmos {{ unit }} m={{ bias.sense_m }}
XRK kick enb vss bias_start

* CTAT CORE
* QA's collector is fed from a PTAT unit, so the only loop through QB is the negative one.
* QA then runs at the PTAT current, and nctat gets its own diode on a CTAT unit. QB is degenerated
* so that it cannot collapse pctat and start a relaxation oscillation at -40 C.
XMC1 pctat pctat vdd vdd sg13_lv_pmos {{ unit }} m={{ bias.ctat_diode_m }}
XMC2 ctat_collector pptat vdd vdd sg13_lv_pmos {{ unit }}
XMC3 ctat_base pctat vdd vdd sg13_lv_pmos {{ unit }} m={{ bias.ctat_mirror_m }}
XQA ctat_collector ctat_base vss vss npn13G2 Nx=1 {{ npn }}
XQB pctat ctat_collector degeneration vss npn13G2 Nx=1 {{ npn }}
XRB degeneration vss vss bias_emitter
XRC ctat_base vss vss bias_ctat
XCC ctat_collector ctat_base cap_cmim w={{ bias.loop_cap_w }}u l={{ bias.loop_cap_l }}u m={{ bias.loop_cap_m }}

* CTAT LINE
XMC4 nctat pctat vdd vdd sg13_lv_pmos {{ unit }}
XQN nctat nctat vss vss npn13G2 Nx=1 {{ npn }}

* VBIAS SINKS
* The replica and follower sinks are NMOS mirrors from PTAT units, because every npn13G2 carries its
* own 10 % area mismatch whatever its size. Their sources share a foot switched by an npn, so with
* en low the foot rises until the NMOS leakage stops.
{%- set sink = "w=%gu l=%gu ng=1" % (bias.sink_w, bias.sink_l) %}
XMPS sink pptat vdd vdd sg13_lv_pmos {{ unit }} m={{ bias.sink_units }}
XMND sink sink foot vss {{ bias.sink_model }} {{ sink }} m={{ bias.sink_units }}
XMPT foot_base pptat vdd vdd sg13_lv_pmos {{ unit }}
XQT foot foot_base vss vss npn13G2 Nx={{ bias.foot_nx }} {{ npn }}

* VBIAS REFERENCE
XMS string_top enb vdd vdd sg13_lv_pmos w={{ bias.string_switch_w }}u l={{ bias.string_switch_l }}u ng=1
XRD string_top reference vss bias_drop
XMR shift shift reference vdd sg13_lv_pmos w={{ bias.follower_w }}u l={{ bias.follower_l }}u ng=1 m={{ bias.replica_m }}
XMNR shift sink foot vss {{ bias.sink_model }} {{ sink }} m={{ bias.replica_m }}
XCS shift vdd cap_cmim w={{ bias.shift_cap_w }}u l={{ bias.shift_cap_l }}u m={{ bias.shift_cap_m }}

* VBIAS FOLLOWER
XMF pass_gate shift vbias vdd sg13_lv_pmos w={{ bias.follower_w }}u l={{ bias.follower_l }}u ng=1 m={{ bias.follower_m }}
XMNF pass_gate sink foot vss {{ bias.sink_model }} {{ sink }} m={{ bias.follower_m }}
XMP vbias pass_gate vdd vdd sg13_lv_pmos w={{ bias.pass_w }}u l={{ bias.pass_l }}u ng=1
XRZ pass_gate compensation vss bias_compensation
XCZ compensation vdd cap_cmim w={{ bias.node_cap_w }}u l={{ bias.node_cap_l }}u m={{ bias.node_cap_m }}
XCO vbias vss cap_cmim w={{ bias.output_cap_w }}u l={{ bias.output_cap_l }}u m={{ bias.output_cap_m }}

* DISABLE
XMEP pptat en vdd vdd sg13_lv_pmos {{ switch }}
XMEC pctat en vdd vdd sg13_lv_pmos {{ switch }}
XMEG pass_gate en vdd vdd sg13_lv_pmos {{ switch }}
XMES shift en vdd vdd sg13_lv_pmos {{ switch }}
XMDN nptat enb vss vss sg13_lv_nmos {{ switch }}
XMDC ctat_collector enb vss vss sg13_lv_nmos {{ switch }}
XMDK nctat enb vss vss sg13_lv_nmos {{ switch }}
XMDV vbias enb vss vss sg13_lv_nmos {{ switch }}
XMDT foot_base enb vss vss sg13_lv_nmos {{ switch }}
.ends colpitts_bias
