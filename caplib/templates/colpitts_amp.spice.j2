* colpitts_amp: amplitude error amplifier, tail drive and its 0.6 mA clamp
* det above ref raises the integrating node, so the tail current falls.
.subckt colpitts_amp vdd vss en enb det ref tail pptat pctat nptat nctat

* INPUT PAIR
XPT common pptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={{ amp.pair_units }}
* Units of the drive add a share of the tail current to the pair, so the slew is fastest
* at the clamp and the pair's gain rises with the current the core needs.
XPR common integ vdd vdd sg13_lv_pmos w={{ amp.drive_w }}u l={{ amp.drive_l }}u ng={{ amp.drive_ng }} m={{ amp.pair_share }}
XP1 mirror det common vdd sg13_lv_pmos w={{ amp.pair_w }}u l={{ amp.pair_l }}u ng={{ amp.pair_ng }}
XP2 integ ref common vdd sg13_lv_pmos w={{ amp.pair_w }}u l={{ amp.pair_l }}u ng={{ amp.pair_ng }}
XN1 mirror mirror foot vss sg13_lv_nmos w={{ amp.load_w }}u l={{ amp.load_l }}u ng={{ amp.load_ng }}
XN2 integ mirror foot vss sg13_lv_nmos w={{ amp.load_w }}u l={{ amp.load_l }}u ng={{ amp.load_ng }}
* With en low the integrating node is pulled to vdd, and the input pair conducts from it
* backwards, so the load stands on an npn fed from en.
XQFT foot foot_base vss vss npn13G2 Nx={{ amp.foot_nx }} le=0.9u we=0.07u selft=0
XRFT en foot_base vss amp_foot

* INTEGRATING NODE
* The series resistor adds a zero near the loop's crossover.
XRZ integ zero vss amp_zero
XCI zero vdd cap_cmim w={{ amp.cap_side }}u l={{ amp.cap_side }}u m={{ amp.cap_units }}

* TAIL DRIVE
XPO tail integ vdd vdd sg13_lv_pmos w={{ amp.drive_w }}u l={{ amp.drive_l }}u ng={{ amp.drive_ng }} m={{ amp.drive_ratio }}

* CLAMP
* The sense device is one unit of the drive. Above the clamp its current exceeds the sinks,
* sense rises and the follower holds the integrating node, so it never winds past the clamp.
XPS sense integ vdd vdd sg13_lv_pmos w={{ amp.drive_w }}u l={{ amp.drive_l }}u ng={{ amp.drive_ng }}
XQP sense nptat vss vss npn13G2 Nx=1 le=0.9u we=0.07u selft=0 m={{ amp.clamp_ptat }}
XQC sense nctat vss vss npn13G2 Nx=1 le=0.9u we=0.07u selft=0 m={{ amp.clamp_ctat }}
* keeps the sinks out of saturation while the drive is under the clamp
XQF vdd vdd sense vss npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XCS sense vss cap_cmim w={{ amp.sense_cap_side }}u l={{ amp.sense_cap_side }}u
XNF vdd sense integ vss sg13_lv_nmos w={{ amp.follower_w }}u l={{ amp.follower_l }}u ng=1

* ENABLE
XNE tail enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPE integ en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends colpitts_amp
