* inductor3, symmetric octagonal TopMetal2 spiral with centre tap, model from drawn geometry
* The kit's deck orders the ports by x, and caplib's spiral draws LC right of LB, so the order is LA LB LC.
* Valid for caplib's own spiral only: the port leads follow its 30 um marker margin and its odd-turn routing.
.subckt inductor3 LA LB LC SUB w=6u s=2.1u d=173u nr_r=5 cox=1

* PROCESS
.param mu0 = {{ mu0 }}
.param sheet = {{ sheet }}
.param eps = {{ eps_r * eps0 }}
.param oxide = {{ oxide }}
.param sheet_tc1 = {{ tc1 }}
.param lead_sheet = {{ lead_sheet }}
.param lead_tc1 = {{ lead_tc1 }}
.param lead_oxide = {{ lead_oxide }}
.param margin = {{ margin }}
* k = {{ coupling }}: Greenhouse sum over the two drawn halves of the nominal spiral, leads included
.param coupling = {{ coupling }}

* GEOMETRY
.param d_out = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param d_avg = {(d + d_out)/2}
.param fill = {(d_out - d)/(d_out + d)}
.param trace = {8*{{ octant_tan }}*nr_r*d_avg}
* TopMetal1 port leads; with odd turns they also cross the hole, strapped there with TopMetal2
.param odd = {nr_r - 2*floor(nr_r/2)}
.param lead_single = {margin + (nr_r - 1)*(w + s) + w/2 + odd*(s + w)}
.param lead_strapped = {odd*(d - s)}
.param lead = {lead_single + lead_strapped}

* ELEMENTS
.param l_sheet = {mu0*nr_r*nr_r*d_avg*{{ c1 }}/2*(ln({{ c2 }}/fill) + {{ c3 }}*fill + {{ c4 }}*fill*fill)}
.param l_half = {l_sheet/(2*(1 + coupling))}
.param r_half = {sheet*trace/w/2}
.param c_half = {cox*eps*trace*w/oxide/2}
.param c_lead = {cox*eps*lead*w/lead_oxide}

* The model's own tnom keeps the sheet resistance referred to {{ reference }} C whatever .option tnom is.
.model tm2_spiral r (tc1={{ tc1 }} tnom={{ reference }})

* The leads' two sheets have their own coefficients, so their resistance follows temper itself.
R3 LA turn_a r={(lead_sheet*(1 + lead_tc1*(temper - {{ reference }}))*lead_single + lead_sheet*(1 + lead_tc1*(temper - {{ reference }}))*sheet*(1 + sheet_tc1*(temper - {{ reference }}))/(lead_sheet*(1 + lead_tc1*(temper - {{ reference }})) + sheet*(1 + sheet_tc1*(temper - {{ reference }})))*lead_strapped)/w}
L1 turn_a mid_a {l_half}
R1 mid_a LC tm2_spiral r={r_half}
L2 LC mid_b {l_half}
R2 mid_b turn_b tm2_spiral r={r_half}
R4 turn_b LB r={(lead_sheet*(1 + lead_tc1*(temper - {{ reference }}))*lead_single + lead_sheet*(1 + lead_tc1*(temper - {{ reference }}))*sheet*(1 + sheet_tc1*(temper - {{ reference }}))/(lead_sheet*(1 + lead_tc1*(temper - {{ reference }})) + sheet*(1 + sheet_tc1*(temper - {{ reference }})))*lead_strapped)/w}
K1 L1 L2 {coupling}
C1 LA SUB {c_half + c_lead}
C2 LB SUB {c_half + c_lead}
.ends inductor3
