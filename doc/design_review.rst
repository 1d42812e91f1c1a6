Design review findings
======================

These are the faults found in the plan before any layout was drawn (R1 to R15), the cases raised later by a second reading of it (S1 to S3), the findings on our change to the spiral and its model (C1 to C6), the faults found by planting layout faults in the built spiral (R16), what building the device primitives showed (D1 to D5), the start-up budget found by simulating the core (R17), the review of the move to a six-turn spiral (V1 to V10), the findings on the oscillator block (R18 to R22 and B1 to B8), the review of its benches' step and run length (W1 to W8), and the core's layout and extraction (R23 to R26, the review L1 to L9, and K1 to K5). Each row gives the failing case in our words, what we changed, and the test or run that covers it. Where that test does not exist yet, the pending row that holds it is named.

Status words: *covered* means the named test or sign-off item runs in CI and passes; *not built* means the part does not exist yet and its pending row stands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Bases fed from ``vbias`` through 20 kOhm resistors make the oscillator squeg at tt from about 160 uA a side, because the base RC is far slower than the envelope.
     - high
     - The bases take ``vbias`` through the spiral's centre tap, and ``vbias`` is buffered and decoupled to under 200 Ohm from 1 to 100 MHz.
     - The open-loop tail sweep on the schematic core runs in ``make study`` (report *Colpitts core study*, section Open-loop tail sweep). The ``settled`` row passes on the block's schematic at every corner, with ``vbias`` from the bias's follower (under 130 Ohm from 1 to 100 MHz, ``tests/test_colpitts_bias.py``). The sweep on the extracted block waits for the layout (``colpitts:spec:*``).
   * - R2
     - The kit's deck reads a custom inductor with a substrate terminal, takes the last net of a schematic line as that substrate, and counts one turn per separate TopMetal2 piece, so a two-terminal model or a continuous spiral with an underpass fails LVS.
     - high
     - Our spiral has one TopMetal2 piece a turn, joined by TopMetal1 crossovers, a centre tap, and the inductor3 marking. The model is ``inductor3 LA LB LC SUB`` with SUB on ``vss``. The deck orders the terminals by x, so LC leaves the marker right of LB.
     - Covered: ``tests/test_spiral.py::test_deck_reads_the_drawn_geometry`` (nets LA LB LC vss, nr_r exact) and signoff's lvs on ``spiral_5t`` and ``spiral_min``.
   * - R3
     - With ``en`` low, the rppd string that makes the PTAT drop still joins VDD to the pulled-down ``vbias``, about 90 uA against the 1 uA limit.
     - high
     - A PMOS switch, off when disabled, sits at the top of every resistor string. No string may join a supply to a pulled-down node without one.
     - The ``leakage`` row passes on the block's schematic at 125 C at every corner (0.109, 0.054 and 0.291 uA), and ``make leakage`` lists the disabled block part by part (report ``doc/colpitts_leakage.rst``). The datasheet is ``unbuilt:datasheets``.
   * - R4
     - The amplitude loop was budgeted with a 1.5 kT/q detector term. The detector's real law is VT ln(I0(A/VT)), about 20 mV and flat over temperature, and with the base drop and the error amplifier's offset the amplitude leaves the window at slow_hot.
     - high
     - Centre-tap feed, a replica follower pair at ``vbias``, a reference sized from the exact Bessel law with a PTAT and CTAT mix, and an input pair sized for under 0.7 mV sigma.
     - The ``amplitude`` and ``amplitude_mismatch`` rows pass on the block's schematic (R18, R22, B5).
   * - R5
     - An .ic of 80 mV across the tank drives 12.5 mA through the spiral at time zero, and the loop starts from overload.
     - high
     - The osc bench starts from the enabled operating point with a differential kick of about 50 fC, and the start-up bench injects fixed-seed noise.
     - The core's benches (``benches/colpitts/core_osc.sp``, ``core_startup.sp``) kick the tank with 50 fC from the operating point or inject 30 nA rms of trrandom noise. The block's osc bench starts from the disabled operating point instead (B1) and tips the tank with 1 uA, so no charge is driven through the spiral at time zero. ``tests/test_envelope.py`` covers an envelope that never settles, one that bursts on and off, and a run with no oscillation. The ``settled`` row passes on the block's schematic.
   * - R6
     - A ring-closure check that reads the rings from the records of the guard-ring primitive passes when a patch removes the ring together with its record.
     - high
     - The rings a block needs are listed in its design file, and the check rebuilds each from the GDS.
     - The check is covered. Each ``[[cell.ring]]`` entry of a design file names the ring, its kind, its net and what it must enclose (placed cells, or the IND marker). ``caplib.layoutcheck`` rebuilds every listed ring from the final GDS (Activ, pSD or NWell and Metal1 closed around it, contacts within LU.d1 or LU.d, the net's label on its Metal1) and runs in ``make test`` on every cell of ``designs/primitives.toml``. ``tests/test_layoutcheck.py`` covers an open ring, a missing ring, a ring moved off its spiral, a name that is not in the layout, a ring around a placed cell, a contact gap on both sides of LU.d1 and a wrong net. The tank-ring fault itself is ``unbuilt:fault_tank_ring``.
   * - R7
     - The register file's output latch was open whenever ``clk`` was high, so a cycle with ``re`` low lost the held data.
     - medium
     - The latch is transparent only while ``clk`` and ``re`` are both high and closes before precharge.
     - Not built. The ``pattern_errors`` row with ``re``-low cycles (``unbuilt:regfile_rows``).
   * - R8
     - The CI budget failed by the plan's own numbers.
     - high
     - Shorter runs, the bitcell fault on the cheap row, concurrent configurations, and every stage's time measured.
     - Measured for the stages built so far in ``doc/verification.rst``. The other stages are their ``unbuilt:`` rows.
   * - R9
     - At slow_hot the tail mirror cannot deliver 0.7 mA at the emitter's low point, so the start-up loop gain is 2.3 rather than 2.8.
     - medium
     - Smaller PTAT drop, the clamp at 0.6 mA, and the start-up gain budgeted at slow_hot with the model's Q there.
     - The sizing script prints the start-up gain at slow_hot with 0.6 mA into the real tail mirror (R17). The ``startup`` row passes on the block's schematic (0.264, 0.408 and 0.246 us). The spiral's differential Q at slow_hot is held at 10 or more by the binding ``spiral_quality`` row, now on the six-turn ``spiral_6t`` (V2). The tail's current at the emitter's low point is printed by the stretch row ``tail_headroom_current`` (D2).
   * - R10
     - If klayout-pex fails, Magic sees the spiral as wiring and shorts ``outp`` to ``outn``.
     - medium
     - The fallback removes the metal inside the marker and stitches the model in.
     - klayout-pex runs here, so the fallback is not built. ``caplib.pex`` names the extractor in every netlist it writes, and ``tests/test_pex.py::test_spiral_extraction`` runs it on a spiral. The oscillator's report is ``unbuilt:colpitts``.
   * - R11
     - One turn fewer at the same outer diameter moves the frequency only to about 2.30 GHz.
     - medium
     - The spiral is parameterised by its inner diameter, so one turn fewer gives 6.0 nH.
     - The model's part is covered: ``tests/test_spiral_model.py::test_one_turn_fewer`` (5.98 nH), and the deck reads the 4-turn spiral right in ``tests/test_spiral.py``. The fault is planted as ``tests/faults/spiral_turn.patch``, and ``frequency/schematic`` fails it.
   * - R12
     - Trapezoidal integration at 25 ps reads 2 GHz about 0.8 % low.
     - medium
     - Frequency benches use a maximum step of 5 ps.
     - Covered. The osc bench steps at 5 ps at most, and ``tests/test_sizing.py::test_frequency_against_a_short_osc_run_at_tt`` holds the sizing script's frequency against an osc run of 250 ns at tt within 3 %.
   * - R13
     - The deck measures the kit's own inductor3 PCell wrong from 3 turns up (w 4.738, s 0), so a spiral drawn like it fails LVS.
     - high
     - Our spiral keeps the full width through every bend, crossover and pad, and no TopMetal2 space is under s. The 45-degree edges are placed so that width and space round up, never down.
     - Covered: the deck reads w, s and d exactly on the 5-turn, 4-turn and smallest spirals (``tests/test_spiral.py``), and signoff's lvs passes. The first drawing passed, so no further attempt was needed.
   * - R14
     - klayout-pex recognises the inductors but its SPICE writer has no mapping for them, so no netlist comes out.
     - high
     - ``caplib.pex`` adds the mapping of the deck's inductor classes to our models through klayout-pex's own technology data and runs it unchanged.
     - Covered: signoff's pex on ``spiral_5t`` and ``spiral_min``, and ``tests/test_pex.py``.
   * - R15
     - signoff refuses an extraction with under half of Magic's wiring capacitance, and klayout-pex leaves the metal inside the marker out.
     - high
     - The extracted netlist carries the spiral's substrate capacitance as wiring capacitors from the drawn metal, with ``cox=0`` on the model's instance.
     - Covered: signoff's pex (82.9 fF on ``spiral_5t`` against Magic's 85.9 fF), and the hand calculations in ``tests/test_pex.py``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Inputs may change as ``clk`` falls while the word line is still open. A new ``wd`` or ``wa`` can then reach the array before the old word line closes, and corrupt the word just written or pulse another word line.
     - high
     - Rule for the register file: every word line closes before a changed ``wa``, ``wd`` or ``we`` can act, by delaying those paths or the write data. The pattern bench changes every input exactly at the falling ``clk`` edge, at every corner.
     - Not built. Recorded on ``unbuilt:regfile_rows``.
   * - S2
     - The plan's osc bench judged ``settled`` over the last 100 ns, while the locked row asks for 200 ns, so an amplitude drifting 0.8 % per 100 ns would pass.
     - medium
     - The osc bench measures the drift over the last 200 ns of its 0.5 us run. Its post script gets a case that drifts under 1 % in 100 ns and over 1 % in 200 ns, which must print 0.
     - The post script is built and tested. ``tests/test_envelope.py`` has an amplitude drifting 0.8 % per 100 ns and one that settles only within the last 100 ns, both printing 0, and cases at 0.99 and 1.01 % on each side. The row passes on the block's schematic at every corner.
   * - S3
     - The reduced characterisation netlist keeps one row and one column, so it cannot store most words, and a logic check on it either fails a correct model or compares 31 of 256 bits.
     - high
     - The reduced netlist serves Liberty timing only. The logic check runs on the complete ``regfile16x4`` netlist with a Verilog model parameterised by width, and the 16-bit model is held against the full array in the release study.
     - Not built. Recorded on ``unbuilt:liberty`` and ``unbuilt:verilog``.

Spiral as drawn
---------------

The kit's deck forces all three pins onto one marker edge and orders the terminals by x. Our spiral therefore brings LC out right of LB, and with an odd number of turns its TopMetal1 port leads cross the hole to the innermost turn. The model was extended to count the leads. This change was worked through the oscillator at the worst corner before it was kept, with hand calculations and ngspice runs of the rendered model and of a passive tank.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - With the leads counted, the nominal spiral's Q at 2 GHz and 125 C fell from 12.9 to 10.5, so the slow_hot start-up gain gm Q omega (L/2)/4 read 2.60 at 2 GHz and 2.36 at the 1.91 GHz the tank runs at there, against 2.5.
     - high
     - TopMetal2 straps over the leads across the hole, joined to the innermost turn's pads so the deck still counts one piece a turn. The leads drop from 1.47 to 0.83 Ohm at 27 C and from 2.00 to 1.13 Ohm at 125 C, and the model's Q at 125 C is 11.4. By the same hand formula the gain is then 2.83 at 2 GHz and about 2.57 at 1.91 GHz. The sizing script must hold the gain at 2.5 or more at the tank's own slow_hot frequency, with a test case just under it.
     - The strapped leads: ``tests/test_spiral_model.py::test_nominal_against_hand_calculation`` and the ngspice comparison at 125 C. The gain is now the simulated one at the tank's own slow_hot frequency (R17), and the sizing script refuses a design whose predicted gain there is under 2.5 (``tests/test_sizing.py::test_design_just_under_the_gain_bar_is_refused``). The ``startup`` row passes on the block's schematic.
   * - C2
     - The leads add about 16 fF to LA and LB.
     - holds
     - The tank moves by 0.4 % if it is not resized. The sizing script takes C_ox from the model (80.4 fF for the nominal spiral).
     - Covered. The sizing script takes C_ox from the model, half of it on each tank node, and its frequency is held against the osc bench (R12).
   * - C3
     - The tap's one-sided run couples 15 pH to the LA half and 31 pH to the LB half, which puts about 0.6 % common mode on the tank nodes. The amplitude detector takes the higher side, so the loop may settle up to 2 mV low. Neither the schematic nor the extraction sees it.
     - low
     - Kept. A straight tap at x = 0 would reverse the deck's terminal order. The 6 mV amplitude margin covers it.
     - None yet. The ``amplitude`` rows on the extracted block will not show it, so the datasheet must state it (``unbuilt:datasheets``).
   * - C4
     - The odd-turn leads cost 19 % of the nominal spiral's Q, although their inductance nets out to +0.02 nH against the turns.
     - medium
     - The straps of C1. An even number of turns keeps the leads short (57 um for 4 turns).
     - ``tests/test_spiral.py::test_model_lead_length_is_the_drawn_lead`` and the hand calculations of odd and even leads in ``tests/test_spiral_model.py``.
   * - C5
     - The fault with one turn fewer lands only 2.4 % out of the window at slow_hot, and with a 6-turn design its 5-turn fault would stay inside the window there.
     - low
     - If the oscillator moves to 6 turns, the fault must be planned again.
     - The oscillator moved to 6 turns (V3). The 5-turn fault then leaves the window at tt and fast_cold only, and stays inside it at slow_hot, which still fails the ``frequency`` row because the row must hold at every corner. The fault is planted as ``tests/faults/spiral_turn.patch``, and ``frequency/schematic`` fails it.
   * - C6
     - The Greenhouse sum over the drawn spiral is 5.6 % under the current-sheet value, so the real frequency may sit about 3 % above the model's. The model's leads depend on our generator's margin and odd-turn routing, which the deck does not extract.
     - medium
     - The Greenhouse cases stay as listed misses. The model says that it serves our own spiral only.
     - ``tests/test_spiral.py::test_greenhouse_sum_agrees_with_the_current_sheet``, two listed misses.

Spiral winding
--------------

A copy of the built ``spiral_5t`` with one crossover's TopVia2 array removed passed signoff's drc, lvs and pex. Of 14 layout and netlist faults planted in copies of the built primitives, this was the one signoff missed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R16
     - With the TopVia2 array at one crossover end removed, the winding is open, yet signoff's drc, lvs and pex pass. The kit's deck recognises the spiral from its marker and counts the TopMetal2 pieces, and our extraction computes the spiral from the drawn metal, so nothing traces the winding. A removed TopMetal1 crossover or a cut port lead passes the same way, and the oscillator's benches would simulate the model of an open tank.
     - high
     - ``caplib.layoutcheck`` traces every spiral in the final GDS alone. The TopMetal1 and TopMetal2 pieces that touch the IND marker are the nodes and the TopVia2 arrays the links, and the check passes only when LA, LC and LB lie in that order on one unbranched path, every TopMetal2 piece is on it and their count is the design file's turns, every array holds the full square of vias the trace width allows, and each link has its arrays (two where a strap doubles an odd-turn lead). It runs in ``make test`` before signoff, on every cell of ``designs/primitives.toml``.
     - Covered. ``tests/test_layoutcheck.py``: the nominal and smallest spirals pass; a removed crossover array (in both), a removed TopMetal1 crossover, a cut lead, one via fewer, a removed strap array, shorted leads, four turns against a design of five and five against four fail with the break named; a missing GDS, a garbled or truncated GDS, a missing cell and bad design files fail. Two ``[[fault]]`` entries in ``signoff/primitives.toml`` patch the generator (``tests/faults/spiral_open_crossover.patch``, ``tests/faults/spiral_via_short.patch``), and signoff's faults check holds that ``make layoutcheck`` fails on each.

Device primitives
-----------------

Found while the four device primitives were built and taken through sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The kit's PCells draw broken devices without a word for some sizes, and KLayout ignores a parameter name the PCell does not declare, so a misspelt ``ng`` gives a one-finger device.
     - high
     - ``caplib.kit`` refuses the known broken sizes with the rule that would break, refuses undeclared parameters, and fails on a PCell that complains or draws nothing.
     - Covered. ``tests/test_kit.py``, a case at and just past each limit, and the missing-tool and garbled-output cases.
   * - D2
     - With 0.6 mA into ``mirror_tail`` and each output at 0.22 V, the emitter's low peak at slow_hot, the outputs carry 0.567 to 0.572 mA at the three corners, about 5 % under the clamp current the plan budgets.
     - medium
     - The loop's clamp must set about 0.63 mA into the mirror, or the tail must grow. The sizing script takes the figure from the bench.
     - Stretch row ``tail_headroom_current`` in ``signoff/primitives.toml`` at every corner; the clamp itself is held by the ``startup`` and ``core_current`` rows, which pass on the block's schematic (B8).
   * - D3
     - signoff's lvs drops the pair's dummies because every terminal is on ``vss``, so a pair drawn without dummies would still pass. A copy of the pair with one dummy's substrate terminal moved to another net also passed signoff's lvs when the pair was built.
     - low
     - The dummies' count, nets and place are our own tests.
     - Covered for count, nets and symmetry (``tests/test_hbt_pair.py``). The dummy's substrate net is not checked, a listed weakness.
   * - D4
     - In ``cap_tank`` the port loops of ``c2p`` and ``c2n`` lie inside those of ``c1p`` and ``c1n`` on the same layers, so the block can reach them only from TopMetal2 or Metal4.
     - medium
     - The oscillator's layout takes C2 up through TopVia2 and down through Via4, both unused in the array.
     - Not built (``unbuilt:colpitts``).
   * - D5
     - signoff's extraction makes every finger of the tail mirror a device of its own, so the extracted tail holds 144 PSP instances against 24 in the schematic, which costs simulation time in every colpitts bench (R21).
     - medium
     - The colpitts CI budget is measured on the extracted block before its benches are fixed.
     - The stage is measured on the block's schematic (``doc/verification.rst``, CI budget); the extracted block waits for the layout (``unbuilt:colpitts``).

Start-up gain
-------------

Found by simulating the core before the core was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - The start-up budget was the hand expression gm Q omega (L/2) / 4, at least 2.5 at slow_hot. With the 5-turn spiral and ideal 0.6 mA tails it reads 2.52, while the gain simulated from the envelope's growth, 1 + 2 Q sigma / omega, is 1.71. The expression overstates the gain 1.5 to 1.9 times, so a core that met it would start slowly or not at all once the skin effect lowers Q.
     - high
     - The budget is the simulated gain, at least 2.5 at slow_hot with 0.6 mA into the real tail mirror. The sizing script's own model is the linear half circuit of the core (the spiral model, C1 and C2 with their series resistance, the loads, and the admittances of the core device and the tail from ngspice at their bias), whose complex root gives sigma and omega. The spiral moved to 6 turns (V1 to V10).
     - Covered. ``tests/test_sizing.py::test_gain_against_the_simulated_growth_at_slow_hot`` holds the model against the simulated growth within 20 % and the simulated gain at 2.5 or more. ``test_ideal_transconductor_meets_the_hand_expression`` holds the model to the hand expression where that expression is exact. ``test_design_just_under_the_gain_bar_is_refused`` runs the script on the design with 0.52 mA (predicted 2.49, refused) and 0.53 mA (2.52). The report *Colpitts core sizing* gives 2.72 simulated at slow_hot against 4.20 by the hand expression.

Six-turn spiral
---------------

The start-up gain moved the oscillator from 5 to 6 turns of 6 um at the same inner diameter (12.69 nH), with the tank resized and the tail mirror's schematic written with one instance a side. Before the core was built on it, the change was worked through the core at every corner from the specification and the plan alone, with ngspice runs of the primitives' netlists. Those runs used the tank of the change (1.87 pF) and one re-centred for 2.00 GHz at tt (1.76 pF). The tank as sized now is 1.749 pF.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - Open loop at the 0.6 mA clamp the 6-turn core swings 1.61, 0.99 and 2.05 V differential zero-to-peak at tt, slow_hot and fast_cold, within about 5 ns of the kick, and the bases forward-bias the collector-base junctions by up to 0.95 V. The loop therefore starts every osc run from an overload far larger than the 0.3 V error that R19 budgeted, and the 5-turn tank swung 1.4 to 1.9 times less.
     - high
     - For the loop's issue. The loop must recover from this swing within the settling budget: a fast limiting path from the detector to the mirror's input, or a clamp that follows the corner, and a hold node that discharges from 2.05 V at fast_cold.
     - The ``settled`` row passes at every corner and ``make loop`` settles to 0.5 % within 127 ns at fast_cold from a peak of 2.02 V (R19). The open-loop swing at the clamp is in the report *Colpitts core study*.
   * - V2
     - The model's resistance for 6 turns rests on its even-turn leads (73.5 um each), which had never been drawn. Drawn like the odd-turn leads, R would rise to 8.88 Ohm and the start-up gain at slow_hot would fall under 2.5.
     - medium
     - A 6-turn test cell, ``spiral_6t``, in ``designs/primitives.toml`` and ``signoff/primitives.toml``. The spiral rows now measure it.
     - Covered. ``tests/test_spiral.py`` reads w, s, d and nr_r 6 exactly from the kit's deck and holds the model's lead length to the drawn lead for 6 turns. signoff's drc, lvs and pex pass it (88.2 fF of wiring), ``make layoutcheck`` traces its winding, and ``spiral_quality`` reads 18.06, 13.16 and 24.22 at tt, slow_hot and fast_cold on the extracted cell (model 18.08, 13.18, 24.25).
   * - V3
     - The planned fault, one turn fewer at the same inner diameter, is now 5 turns and 9.03 nH. It leaves the window at tt and fast_cold only: the sizing script predicts 2.374, 2.274 and 2.487 GHz, so the tt catch is 3 % over the limit and slow_hot stays inside. The plan's fault table still gives 9.0 to 6.0 nH and about 2.46 GHz at every corner.
     - medium
     - The fault is planned on fast_cold, 8 % out, with tt as the second catch while the tank stays centred at 2.00 GHz. The pending row of the fault gives the 6-turn figures.
     - ``tests/faults/spiral_turn.patch`` is a ``[[fault]]`` of ``signoff/colpitts.toml``, and ``frequency/schematic`` fails it. The predicted fault frequencies are in the report *Colpitts core sizing*.
   * - V4
     - The start-up gain at slow_hot is thin: 2.57 with the tank of the change and 2.71 re-centred, against 2.5. The tail mirror costs 8.9 % of the gain rather than the plan's 5 %, through its 0.24 pF of drain capacitance and 2.9 kOhm of output resistance at 2 GHz.
     - low
     - The sizing script models the tail from its own admittance at the emitter's bias, and takes the spiral's differential Q (V7).
     - Covered by R17's tests. The report *Colpitts core sizing* gives 2.72 from the model and from the simulation at slow_hot.
   * - V5
     - The tank of the change sits low: 1.944 GHz at tt at about 175 mV. A small-signal run at the clamp reads 2.7 % above the regulated frequency, close to the 3 % the sizing check allows.
     - low
     - The tank is sized by the sizing script (8 units of 12.02 um), and its check runs the osc bench at 90 uA, near the amplitude the loop regulates to, not at the clamp.
     - Covered. ``tests/test_sizing.py::test_frequency_against_a_short_osc_run_at_tt``. A 0.5 us osc run at tt with 90 uA read 2.0026 GHz and 176 mV against the predicted 1.9998 GHz.
   * - V6
     - With 0.6 mA into the mirror each tail carries 0.589, 0.588 and 0.605 mA at the emitter's bias. For 175 mV the loop must feed 90, 178 and 50 uA into the mirror, and the outputs deliver 9 to 20 % more than that (Early voltage about 1.7 V). At the clamp the core draws 1.364, 1.262 and 1.428 mA, so fast_cold is 4.8 % under the 1.5 mA limit.
     - low
     - For the loop's issue: design the loop from these currents, with fast_cold at the highest loop gain.
     - ``make loop`` at each corner (fast_cold has the highest gain, 70.4 degrees), and the ``core_current`` row, which passes on the block's schematic (0.205, 0.392 and 0.125 mA).
   * - V7
     - The change quoted the spiral's Q as omega L / R (18.9 at 27 C, 13.8 at 125 C). The gain is defined with the differential Q from LA to LB with the oxide capacitance, which is 18.08 and 13.18.
     - low
     - ``caplib.spiral_model`` gives the differential impedance and Q, and the sizing script uses them for the gain and for Q_L in the frequency equation.
     - Covered. ``tests/test_spiral_model.py::test_differential_quality_by_hand`` (15.2 for 5 turns at 27 C, the plan's figure) and ``::test_differential_quality_against_spice`` (6 turns at -40 and 125 C within 0.5 %).
   * - V8
     - The tail mirror's schematic with one instance a side and m gave the same currents and gain as one instance a unit, at a third of the CPU time. The kit draws the length and width offsets once an instance, so the mismatch could differ, and the ``mirror_mismatch`` row's bias was not stated. At the loop's tt current the schematic's sigma is 0.72 to 0.76 % against 1 %.
     - holds
     - The merged schematic is kept. The row is measured at 0.6 mA, as its bench says.
     - signoff's lvs passes both mirrors with the merged schematic (4 devices and 4 ports). The sigma at loop currents is not measured by any row.
   * - V9
     - Emitter headroom holds: 0.276, 0.264 and 0.306 V at DC at the clamp, 0.280 V at the low peak at slow_hot with 175 mV. At the open-loop clamp swing the emitter dips to 0.18 V.
     - holds
     - None.
     - The ``amplitude`` row passes on the block's schematic at every corner.
   * - V10
     - The outer diameter grows from 249.8 to 266.0 um, and the spiral's square with its 30 um keep-out from 309.8 to 326 um. On the schematic the CTAT vbias still compensates (1.8 ppm/C open loop, 3.6 with vbias fixed), pushing is 667 ppm/V, and 20 fF on each base moves the frequency by -0.99 % (-1.20 % with 20 fF on each emitter as well).
     - holds
     - The wiring budget of under 20 fF a tank node stands.
     - The ``tempco`` row reads 2.56 ppm/C and ``supply_pushing`` 4269 ppm/V on the block's schematic (both stretch); ``extracted_shift`` waits for the layout.

That work did not cover the amplitude loop, the detector, the PTAT cell or the ``vbias`` buffer, the 20-sample rows of the core, the startup bench with its noise, the layout of the core, the skin effect, leakage with ``en`` low, common-mode stability with a real ``vbias`` source impedance, or the stress on the core devices during the open-loop overshoot.

Oscillator block
----------------

The findings of the plan's second oscillator review (R18 to R22), and what building the block's bias, loop and enable on the schematic showed (B1 to B8). Figures marked *signoff* come from ``signoff run signoff/colpitts.toml`` on this release, those marked *loop* from ``make loop`` (report ``doc/colpitts_loop.txt``) and those marked *detector* from ``make detector`` (report ``doc/colpitts_detector.txt``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R18
     - The kit's npn13G2 mismatch varies each instance's area by 10 % sigma whatever its Nx, so a single detector follower against a single replica moves the differential amplitude by about 10 mV sigma against a window of plus or minus 25 mV.
     - high
     - The detector has four separate Nx=1 followers on each tank node, the replica sixteen (twice the detector's size, on ``vbias``, so they load nothing), and each side of the PTAT pair four separate instances. The detector sizing budgets the amplitude's sigma from a Monte Carlo of the detector, replica, reference current and resistor over 20 seeds, with the error amplifier's 0.7 mV in quadrature.
     - The ``amplitude_mismatch`` row with 20 samples at tt (*signoff*). ``caplib.spread`` holds the sizing's sigma against the spread of those samples within a factor of 1.5 after every sign-off run in ``make test``; ``tests/test_spread.py`` covers it.
   * - R19
     - The osc bench starts with the error amplifier saturated and the tails at the clamp, so a slow loop would not settle before the 200 ns over which ``settled`` is judged.
     - high
     - The pair's tail takes a share of the drive (a tenth of the tail current), so it slews about five times faster at the clamp than at the steady point. A follower holds the integrating node at the clamp level, so it cannot wind up. A 2 kOhm resistor in series with the integrating capacitor adds a zero near the crossover.
     - ``make loop`` breaks the loop at the tail current and multiplies the envelope's response to tones from 2 to 30 MHz by the amplifier's AC transfer, and runs the closed loop from the enabled operating point at each corner. It fails under 60 degrees at the highest-gain corner or a settling time over 250 ns. ``tests/test_loop_sizing.py`` covers the extraction and the judgement on made-up data. The ``settled`` row at every corner (*signoff*).
   * - R20
     - The plan's bench table judged ``settled`` over the last 100 ns.
     - medium
     - The table says 200 ns, as the locked row does.
     - Covered. ``tests/test_envelope.py::test_osc_settled[settles_in_last_100ns]`` prints 0.
   * - R21
     - A block-sized deck costs several times the bare core, so the planned runs would overrun the colpitts stage's 35 CPU-minutes.
     - high
     - One instance a device with ng and m, self-heating off where it only costs convergence (B1), a 40 ps step in the osc and startup benches with the frequency pulled back for the trapezoid rule (W4), and no run longer than its bench needs.
     - The colpitts stage is measured in ``doc/verification.rst`` (CI budget).
   * - R22
     - The detected level is VT ln(I0(A/VT)) with the replica pair, 54.3, 48.2 and 40.8 mV at -40, 27 and 125 C for 87.5 mV a side, so a flat reference misses the window.
     - medium
     - The reference is a rppd string carrying three PTAT and three CTAT units, sized by ``caplib.sizing.detector`` from the simulated characteristic at the three corners with the reference current in place and with the error amplifier's systematic offset at each corner (B5). The replica's sink is sized so that the replica runs at the detector's current density with that reference current (B6).
     - ``tests/test_detector_sizing.py::test_bessel_law_against_the_transistor_level_run`` holds det minus the replica at 175 mV at tt to the law within 2 mV. The ``amplitude`` row at every corner (*signoff*).
   * - B1
     - Newton's method finds no operating point of the enabled block at slow_hot and fast_cold. The kit's npn13G2 thermal network returns NaN on the way, and the rppd model (r3_cmc) warns of voltages over its vmax during gmin stepping. ``.nodeset`` hints and ngspice's gmin and source stepping options did not make it converge reliably.
     - high
     - Self-heating is switched off (the kit's ``selft=0``) on every npn13G2 of the bias, detector, amplifier and enable, which carry microamperes, and on the core pair (``self_heating = false`` in the design file), which heats by about 1 K at the loop's steady current. The osc bench starts from the disabled operating point and raises ``en`` at 1 ns, with 1 uA across the tank to tip it, and runs 0.7 us.
     - The osc bench at every corner and in 20 samples, and the tempco and pushing commands at five temperatures and two supplies (*signoff*). ``tests/test_hbt_pair.py`` holds the switch. The loop runs still start from the enabled operating point, which converges in their deck.
   * - B2
     - The enable's npn pull-down, fed from ``en`` through 100 kOhm and saturated with no collector current, stopped the fast_cold startup run with 'timestep too small'.
     - medium
     - A 1 MOhm base string (``enable_base``) and no self-heating. ``en`` draws about 0.4 uA while high.
     - The startup bench at fast_cold (*signoff*).
   * - B3
     - With ``en`` low the error amplifier's integrating node is pulled to ``vdd``, and its input pair, with ``det`` and ``ref`` at ``vss``, conducts backwards into the load mirror: 80 to 127 uA into ``vdd`` at 125 C against the 1 uA limit.
     - high
     - The load mirror stands on an npn foot fed from ``en`` through ``amp_foot``, which is off with its base at ``vss`` when disabled.
     - The ``leakage`` row at 125 C at every corner (*signoff*), and ``make leakage`` (report ``doc/colpitts_leakage.rst``), which holds the parts' own leakage against the whole block within 10 % (``tests/test_leakage.py``).
   * - B4
     - The detector loads each tank node with 16 to 21 fF and about 0.5 to 1.8 MOhm, which the core's sizing does not count.
     - low
     - None. The block reads 0.7 % under the core's own osc run at tt and the window has over 200 MHz of margin at every corner.
     - The ``frequency`` row at every corner (*signoff*).
   * - B5
     - The error amplifier has a systematic offset of 3.7, -0.3 and 12.8 mV at tt, slow_hot and fast_cold (*loop*). At fast_cold the drive runs in weak inversion and the integrating node sits at 0.84 V, so the reference-side input device is close to triode. Uncorrected, fast_cold settled at 208 mV.
     - medium
     - The detector sizing takes the offset at each corner from ``make loop`` (``amplifier_offset_mv``) and places the reference so that every corner lands near 175 mV.
     - ``tests/test_detector_sizing.py`` covers the offset's sign and its pick in both orders. The ``amplitude`` row at every corner (*signoff*).
   * - B6
     - The reference current flows into the replica's sink, so a larger reference starves the replica's followers and det minus the replica read 46.0 mV against the law's 49.2 mV at tt.
     - low
     - The replica's sink was cut from 4.90 to 4.64 kOhm for the reference's current.
     - ``tests/test_detector_sizing.py::test_bessel_law_against_the_transistor_level_run``.
   * - B7
     - The first bias had a flipped voltage follower and a CTAT cell with a positive local loop: its operating points ended in NaN, the CTAT cell oscillated after ``en`` rose, and the ``vbias`` drop varied by 10.5 mV sigma.
     - high
     - QA's collector is fed from a PTAT unit, so the CTAT cell holds one negative loop, compensated by a Miller capacitor, and it starts once the PTAT cell runs. The follower's sinks are NMOS mirrors on an npn-switched foot, and a 100 pF cap_cmim decouples ``vbias``. The bias now starts from a plain operating point at every corner and in 20 seeds.
     - ``tests/test_colpitts_bias.py``: the drop at tt, the disabled rails, and ``|Z(vbias)|`` under 200 Ohm at 1, 10 and 100 MHz.
   * - B8
     - The clamp is set by three PTAT and three CTAT npn units against one unit of the drive, so it follows their mix: 634, 582 and 682 uA into the tail at tt, slow_hot and fast_cold (*loop*), not 0.6 mA at every corner.
     - low
     - None yet. The start-up gain was sized at 0.6 mA, so slow_hot has 3 % less; the core current at the clamp is only drawn during start-up.
     - The ``startup`` and ``core_current`` rows at every corner (*signoff*).

The bench change (a 40 ps step, the frequency pulled back for the trapezoid rule, and the startup run) was worked through by one reviewer from the specification and the plan alone, with ngspice runs of the core at 2.5, 5, 10 and 20 ps, the one-turn-fewer core, and made-up start-up waveforms read by the post script:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - A startup run of 1 us passes a start-up that squegs with a period of about 2 us, which the planned 4 us run fails.
     - high
     - The startup bench runs 4 us again, and the post script refuses a run that ends less than 3.5 us after ``en``.
     - ``tests/test_envelope.py::test_startup_needs_three_and_a_half_us_after_turn_on``.
   * - W2
     - The same 1 us run fails a start-up that settles between about 0.8 and 5 us.
     - medium
     - As W1.
     - As W1.
   * - W3
     - The startup post script's drift limit of 5 % passes an envelope that still droops.
     - medium
     - 1 %, as the osc bench.
     - ``tests/test_envelope.py::test_startup_drift_limit`` at 0.98 and 1.02 %.
   * - W4
     - At 20 ps the frequency reads 0.45 to 0.54 % low, so a block truly at 2.300 to 2.316 GHz would pass.
     - medium
     - ``caplib.osc`` pulls the reading back with tan(pi f h) / (pi h), h being the effective step of the window, and prints the reading beside it as ``freq_read_ghz``.
     - ``tests/test_envelope.py``: an ideal LC tank at 5 and 40 ps lands on 1 / (2 pi sqrt(LC)) within 0.02 %. On the block at tt the corrected figure reads 1.9853 GHz at 20 ps and 1.9854 GHz at 40 ps.
   * - W5
     - The step moves the box-method tempco by -1.9 ppm/C.
     - low
     - As W4.
     - ``tests/test_sweep.py`` computes both commands' figures from the printed frequencies.
   * - W6
     - The step moves pushing by -57 ppm/V.
     - low
     - As W4.
     - As W5.
   * - W7
     - The amplitude reads 0.02 to 0.08 mV high and the drift grows at 20 ps; this can only fail a run wrongly.
     - low
     - None. On the block at tt, 40 ps reads the amplitude 0.14 % under 20 ps.
     - The ``settled`` row (*signoff*).
   * - W8
     - ``.option xmu=0.3`` in the core's startup deck damps the tank and lengthens its start-up.
     - low
     - It stays out of the block's decks; the core's deck is only used by ``make study``.
     - None.

That work did not cover the block's layout or extraction, the skin effect, the stress on the core devices during the overshoot at the clamp (up to 2 V differential for about 100 ns), mismatch at the slow_hot and fast_cold corners, or the detector's load on the core's sizing.

Core layout
-----------

The plan's findings on the core's layout and extraction (R23 to R26), the one review of the change that answers them (L1 to L9), and what laying out and extracting the core showed (K1 to K5). The change draws the tank a side at a time, the tail as output rows, extracts the core with klayout-pex and merged fingers, and judges rings on their own annulus. Figures marked *shift* come from ``make shift`` (report *Frequency shift of the extracted core*), those marked *signoff* from ``signoff run signoff/colpitts.toml`` on this release, and those marked *sizing* from ``make sizing`` (report *Colpitts core sizing*, section Extracted wiring).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R23
     - The first tank (four groups common-centroid in XYYX rows, each group on its own Metal5 and TopMetal1 tracks) lowered the core's frequency by 6.12 % at tt and 6.63 % at fast_cold on its own extraction, mostly through each base's coupling to the other base and the other emitter.
     - high
     - ``cap_array`` draws ``arrangement = "sides"``: each side's C1 and C2 in their own block next to that side's transistor and spiral port, tops strapped from above on TopMetal1, with no track of one side beside the other's. ``colpitts_tank`` and ``cap_tank`` use it. The tank ring ties the substrate under both blocks.
     - The tank alone moves the core by -0.87 % at tt, -0.80 % at slow_hot and -0.95 % at fast_cold, inside its 1 % (*shift*). ``cap_array_symmetry`` on ``cap_tank`` (*signoff* on ``primitives``), and ``tests/test_cap_array.py`` for the side arrangement's geometry.
   * - R24
     - Both extractors return the tail finger by finger (144 PSP instances), so a 0.5 us osc run of the extracted core would cost 12 to 36 CPU-minutes.
     - high
     - ``caplib.pex`` merges MOS fingers on the same four nets and drops those on one net, then puts them back into the PCell units that the schematic draws (K1). The core's extraction holds 3 tail instances.
     - ``tests/test_pex.py``: the built tail's fingers merge to one instance a net set with the same total width and wiring, and the merged tail runs at the fingers' frequency within 0.1 % at tt (identical in the run). The cost of a 0.5 us run of the extracted core against the schematic (*shift*).
   * - R25
     - The tail's out1 and out2 tracks ran side by side over the gate bus: each emitter had 50 to 55 fF to vss, 59 to 67 fF to the tail input and 47 fF to the other emitter (Magic), -2.15 % of frequency at tt.
     - high
     - The mirror draws the pattern ``BBBBBB/AAAAAA/CCCCCC`` as three rows, one side a row, each output's drain track over its own row only and leaving on its own side, with a vss shield between the output and input buses. Magic now gives each emitter 17.4 fF to vss, 13.5 to 13.7 fF to the input and none to the other emitter (``signoff extract signoff/primitives.toml mirror_tail``, capacitors summed by net).
     - The tail alone moves the core by -0.32, -0.29 and -0.34 %, inside its 0.5 % (*shift*). ``tests/test_mirror.py`` for the rows' geometry, and ``mirror_ratio_error`` and ``mirror_mismatch`` on ``mirror_tail`` (*signoff* on ``primitives``).
   * - R26
     - The ring check looked for a hole in the merged Metal1 and Activ of the whole cell, so a tank ring strapped on Metal1 to an inner tie ring failed.
     - medium
     - ``caplib.rings`` cuts the enclosed cells out of the merged Activ, takes the loop whose outline holds them all, and judges pSD, Cont, Metal1 and the label on that loop's annulus.
     - ``tests/test_rings.py``: straps and abutting inner rings pass; gaps on one layer, loops of inner rings and the wrong box fail. The ``tank_ring`` fault (*signoff*).

The change was worked through by one reviewer from the specification and the plan alone, with ngspice runs of the core's schematic: the shift of each node's capacitance at tt and fast_cold, the start-up gain at slow_hot with series resistance in the tank, and the tail's device written in several finger forms:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The budgets do not add up at fast_cold. 20 fF on each base costs 0.99 % at tt and 1.08 % at fast_cold, the tank's whole 1 %. With 20 fF a base, 35 fF an emitter and 1.5 fF between the bases the core falls 1.65 % at fast_cold, and 25 fF more a base for the block's taps brings it to 2.93 %. Tank and tail together already spend the core's 1.5 %.
     - high
     - The shift of the tank, the tail and the whole core is run at all three corners, and the sizing script folds the extracted capacitors into the half circuit and lists each tank node's wiring. The budgets stay the plan's. The block's taps on ``outp`` and ``outn`` are left to the block's layout, where they need a vss track between them.
     - The shift at every corner (*shift*); the whole core at tt as ``tests/test_core_shift.py``. The extracted wiring of each node (*sizing*), and ``tests/test_sizing.py::test_extracted_wiring_against_the_hand_fold``.
   * - L2
     - The extraction holds capacitance only, so the series resistance of the tank's joins (Metal5 and TopVia1, about 2.2 Ohm a via) is left out. 0.5 Ohm in each of C1 and C2 lowers the simulated start-up gain at slow_hot from 2.66 to 2.53, and 1 Ohm to 2.39, while the frequency moves only 0.16 %.
     - high
     - None yet. The core draws its emitter joins and base tabs with 139 TopVia1 and the tank cell 104, so the vias alone come to tens of milliohms a node, but the plates' Metal5 and the straps are not extracted. The leads carry about 0.13 Ohm each, outside the C1 and C2 path.
     - None. The start-up gain at slow_hot is judged on the schematic (*sizing*) and by the ``startup`` row on the block's schematic; no run holds the drawn joins' resistance.
   * - L3
     - Merging fingers is not exact for the kit's PSP cards, which divide the outer fringe capacitance (cfrw) by ng: the tail's drains carry about 70 fF more as 36 single fingers than as ng 36, and the core runs 0.65 % lower with the fingers apart than with the schematic's ng 6 units.
     - high
     - The merge keeps each finger and counts them with m, which simulates exactly as the fingers apart, and then puts them back into the schematic's PCell units (w 60 um, ng 6, m 6 on the tail) where the finger width, length and model agree and the count fills whole units (K1).
     - ``tests/test_pex.py::test_merged_tail_oscillates_as_the_fingers_do`` (m form against the fingers, within 0.1 %) and ``test_tail_in_its_units_simulates_as_the_schematic`` (units without wiring against the schematic within 0.01 %; fingers apart read -0.65 %).
   * - L4
     - With C1's bottom joined to C2's top inside the primitive, the symmetry row would read C2 with C1 in parallel.
     - high
     - The join is drawn in the core's routing. The tank keeps its nine ports, so every group is driven alone.
     - ``cap_array_symmetry`` on ``cap_tank`` (*signoff* on ``primitives``).
   * - L5
     - A larger Activ loop, such as a block's own ring round the core and the spiral, would stand in for a removed or open tank ring.
     - medium
     - A loop whose outline also holds a placed cell that the ring does not name, other than cells that form the loop, is refused.
     - ``tests/test_rings.py``: ``test_outer_ring_round_an_unlisted_cell_is_no_tank_ring``, ``test_open_tank_ring_inside_a_block_ring_fails``, ``test_tank_ring_inside_a_block_ring_passes`` and ``test_tie_strip_across_the_hole_passes``.
   * - L6
     - The extracted wiring is written as plain capacitors, which the cap corners do not scale (the kit's own parasitic capacitor scales by 0.9 at bcs and 1.1 at wcs), so fast_cold is judged about 10 % harsher and slow_hot about 10 % more leniently on the wiring.
     - medium
     - None yet.
     - None.
   * - L7
     - A merge that also took npn13G2 would fold the detector's separate instances into one and bring back R18's mismatch.
     - medium
     - Only sg13_lv and sg13_hv MOS are merged.
     - ``tests/test_pex.py::test_fingers_on_one_net_are_dropped_but_other_devices_stay``, and the four npn13G2 of the extracted pair in ``test_core_simulates_with_its_extracted_cells``.
   * - L8
     - C1's Metal5 bottom plate adds about 10 to 17 fF from each emitter to the substrate.
     - low
     - Kept on the emitter, which is about 4.5 times less sensitive than the base, and counted in its wiring.
     - The emitter wiring (*sizing*) and the tank's shift (*shift*).
   * - L9
     - Without a centroid, a difference between the rows' source buses moves the output current (1.79 % a millivolt at 0.6 mA).
     - low
     - The three rows share one source bus design. The drop scales with the current, so the clamp's 0.6 mA is the worst case.
     - ``mirror_ratio_error`` at 0.6 mA on ``mirror_tail`` (*signoff* on ``primitives``).

The review did not read the source or the GDS, so its fF and Ohm values are scenarios, and it did not run the amplitude loop or a Monte Carlo of the osc bench.

What laying out and extracting the core showed:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The tail's fingers merged with m simulate exactly as the fingers apart, but both run the core 0.65 % lower at tt than the schematic's ng 6 units, because the kit's cards divide the outer fringe capacitance by ng. The tail alone read -0.95 % at tt in that form, over its 0.5 % (the shift runs' schematic and tail netlists at tt, with the tail extracted in the m form).
     - high
     - ``caplib.pex`` puts merged fingers back into the schematic's PCell units, which is how the layout draws them (``drawn_units``). The tail alone now reads -0.32 % at tt (*shift*).
     - ``tests/test_pex.py::test_tail_in_its_units_simulates_as_the_schematic`` and ``test_fingers_go_back_into_units_of_the_schematic``.
   * - K2
     - klayout-pex dropped the tank's 48 cap_cmim devices and wrote their plates as a 1.76 pF wiring capacitor, which no cap corner scales and no lvs would match.
     - high
     - klayout-pex runs with ``--blackbox true``, so the MIM units come back as devices and only the wiring between their plates is extracted.
     - ``tests/test_pex.py::test_core_simulates_with_its_extracted_cells`` counts the cap_cmim units and bounds the plate wiring under 50 fF.
   * - K3
     - The tank cell has no substrate tie, so klayout-pex left its substrate on a floating net.
     - medium
     - ``caplib.pex`` joins that net to the port named by ``--substrate`` (``vss``), with a note, and fails when the port does not exist. In the core the tank ring ties it.
     - ``tests/test_pex.py::test_untied_substrate_joins_the_given_port`` and ``test_untied_substrate_without_its_port_fails``.
   * - K4
     - The extraction dropped ``selft=0``, so the extracted pair heated itself while the schematic's did not (B1).
     - medium
     - A parameter that the deck cannot read from the layout (``selft`` on npn13G2) is taken from the schematic when every instance there sets it alike, and the extraction fails when they differ.
     - ``tests/test_pex.py::test_self_heating_follows_the_schematic`` and ``test_schematic_that_mixes_self_heating_fails``.
   * - K5
     - Flattening the core joins the labels of its parts, so KLayout named its nets ``c1|c2|vcc`` and the extraction found no port ``vcc``.
     - medium
     - Ports are found among the joined labels.
     - ``tests/test_pex.py::test_ports_found_among_joined_labels``.
   * - K6
     - signoff refuses Magic on a cell that holds an inductor3, so the core has no Magic extraction to hold klayout-pex's figures against.
     - low
     - None. The core's wiring is read from klayout-pex only, and the primitives' cells without the spiral (``cap_tank``, ``mirror_tail``) are extracted by both.
     - ``signoff run signoff/colpitts.toml`` pex item on ``colpitts_core`` (*signoff*).
   * - K7
     - The whole extracted core reads 1.68, 1.55 and 1.83 % under its schematic at tt, slow_hot and fast_cold, over its 1.5 %, while the tank and the tail alone meet their budgets. At tt the wiring on the bases costs about 0.9 % and that on the emitters about 1.0 % (the two overlap in the 19 fF across C1), and the devices and the spiral's own metal 0.03 %.
     - high
     - Kept: spiral leads 5 um shorter (the ring now exactly the keep-out below the spiral) and a narrow TopMetal1 branch from the lead to the pair's base, from -1.70 to -1.68 % at tt. Tried and dropped: TopMetal1 bridges in place of the joined top strap, each unit's own Metal5 joined by links, a wider C1 Metal5 sheet (each about zero net), a Metal5 emitter shield under the base bar (0.08 % worse), and 4 units of 17.02 um a group (-1.54 % at tt, -1.68 % at fast_cold, still over, with 6.9 mOhm more in series with each capacitor). TopMetal2 leads would save about 1.4 fF a base at the cost of a TopVia2 step of about 0.12 Ohm.
     - ``make shift`` (*shift*) and ``tests/test_core_shift.py`` at tt, a listed miss. The sizing script's equation with the extracted wiring predicts -1.64, -1.51 and -1.78 % (*sizing*).
   * - K8
     - Both extractors find about 2 fF between the top and bottom plates of each MIM unit in an array (16.1 fF on C1 and 16.7 fF on C2 a side from ``python -m caplib.pex build/gds/colpitts_tank.gds``, 0.8 fF on a lone unit), close to the perimeter term that the kit's cap_cmim model already holds (about 1.9 fF a unit). If it is counted twice, the core's shift is 1.28, 1.18 and 1.39 % with those capacitors taken out (one run of the shift's netlists without them).
     - medium
     - None. The extraction keeps them, which reads the core lower, and Magic on ``cap_tank`` agrees with klayout-pex (18.2 fF from each base to its emitter).
     - None beyond the shift runs.

Block layout
------------

What laying out the whole block and signing it off on its own extraction showed. The figures come from ``caplib.ngspice`` runs of the osc and leak decks under the sign-off's header on successive drafts of the extraction, and from ``signoff run signoff/colpitts.toml`` (*signoff*).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - With the followers in the bias region and a vss shield between the taps, the block added 65 fF to ``outp`` and 63 fF to ``outn`` over the core's own wiring, and the first full run on the extraction read 1.894 GHz at tt, 4.6 % under the schematic. The shield alone loads each tap with about 0.1 fF/um.
     - high
     - No shield. The taps run on Metal5 2 um apart, and the followers sit beside the tank ring in a ring of their own, so each tap is about 200 um long. They add 17.6 and 13.4 fF (``make taps`` on this release).
     - ``make taps`` in ``make test`` against the tank's 20 fF, and ``tests/test_taps.py``, which holds the extracted taps to the substrate within 25 % of the drawn Metal5 by the kit's capacitance table (11.7 against 12.4 fF on ``outp``).
   * - P2
     - The 80 um ``vbias`` pass device drawn as eight 10 um fingers (and the 20 um string switch as two) leaked 1.19 uA at fast_cold and 125 C, over the 1 uA row, against 0.29 uA on the schematic. The kit's PSP cards give narrow fingers more leakage per um, and the extraction's junction areas made no difference.
     - high
     - Every MOS unit is drawn with the schematic's own fingers. The extracted block then leaks as its schematic (0.109, 0.054 and 0.291 uA at tt, slow_hot and fast_cold), and the layout's NWell diodes add about 5 nA.
     - The ``leakage`` row on the extraction (*signoff*), ``make leakage-check`` in ``make test``, and ``tests/test_block_layout.py::test_finger_count``.
   * - P3
     - The 80 um finger's top lay beyond LU.a from the tie strip under it.
     - medium
     - Fingers taller than 12 um get a tie along their side.
     - signoff's drc on ``colpitts``.
   * - P4
     - On the first extraction ``settled`` read 0 at every corner (drifts of 2.67, 2.33 and 1.33 %). The tank started 293 ns after ``en`` at tt against 188 ns on the schematic, because the bias nets carried 50 to 230 fF each. Taking the wiring off the enable's two nets alone saved 65 ns: 1 MOhm into the enable npn's base charged its 77 fF trunk in 77 ns.
     - high
     - Strings sit beside the devices on their far ends, the first row holds every device on ``nptat`` and ``pptat``, a net on one row stays in its channel, and the tiles hang from their row's top so that no riser climbs past a taller neighbour. The wiring fell from 3.46 to 2.40 pF and the start to 219 ns at tt and 340 ns at slow_hot, where ``settled`` then reads a drift of 0.64 %.
     - The ``settled`` row at every corner and in 20 samples (*signoff*).
   * - P5
     - The two channels under and over the detectors' row differed by 1.56 um, because the detectors' holds the taps, so the replicas' centroid sat 0.78 um off the detectors' in y (R18).
     - low
     - The lower replicas' row is pitched as the detectors'.
     - ``tests/test_block_layout.py::test_detectors_and_replicas_share_a_centroid``.
   * - P6
     - The 250 ns extracted-frequency test from ``en`` rising read cycles before the tank started, because the extracted block starts at 219 ns at tt.
     - medium
     - The test's deck starts from the enabled operating point, which Newton's method finds at tt, and reads the last 40 ns: 1.98513 GHz on the schematic and 1.93592 GHz on the extraction, 2.48 % apart. Newton needs more iterations there (``itl1``, ``itl6``) to find the extracted block's enabled operating point.
     - ``tests/test_block_shift.py``.
   * - P7
     - The extraction sits 2.3 to 2.8 % under the schematic, near the 3 % row. The core alone takes 1.6 to 1.8 % (K7, K8) and the taps most of the rest.
     - medium
     - None yet beyond P1. The taps could move to TopMetal2 only with more than the 2 um between them that the room under the keep-out allows, because TopMetal2 is 3 um thick: on TopMetal2 2 um apart they coupled 10.6 fF from ``outp`` to ``outn``.
     - The ``extracted_shift`` row at every corner (*signoff*), and ``tests/test_block_shift.py`` at tt.

A review of the laid-out block followed, by one reviewer who had only the specification, the plan and the change, with runs of the osc deck on the extraction, with the resistance of the drawn routes added as lumped resistors to a copy of the netlist, because the extraction holds only capacitance (0.088 Ohm/sq for Metal2 to Metal5), and of the kit's antenna deck. It read the layout before the changes in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - finding
     - severity
     - resolution
     - test or run
   * - L10
     - The detector's sinks, hold capacitor and reference sat about 150 Ohm of 0.36 um routing from the followers. The replica's route alone moved the regulated swing at tt from 170.4 to 151.9 mV, and the detector's to 184.2 mV.
     - high
     - Partly. The sinks, hold capacitor and reference are the first cluster, in the row nearest the followers, and ``det``, ``d_replica`` and ``ref`` run 2 um wide. By the drawn lengths (trunk plus the longest track, at 0.088 Ohm/sq) they are now 31, 24 and 29 Ohm at most, which scales the reviewer's shifts to about 3 mV. Not run with the resistance in place.
     - The ``amplitude`` rows (*signoff*), and a run with the routes' resistance or an RC extraction, which has not been made.
   * - L11
     - ``vdd`` and ``vss`` ran on 1 um tracks and trunks of 52 and 80 Ohm. 30 Ohm lumped into ``vdd`` made ``settled`` fail at slow_hot (1.18 %).
     - high
     - ``vdd`` and ``vss`` now run 6 um wide, 19 Ohm at most from the pin to the farthest tile by the drawn lengths. The followers' own rails stay 1 um wide inside their channels.
     - ``settled`` at slow_hot (*signoff*), and the same run with supply resistance, not made.
   * - L12
     - The 100 pF ``vbias`` capacitor hung 75 Ohm risers and about 1 mm of 0.36 um routing off the centre tap, which raised ``|Z(vbias)|`` to 207 to 375 Ohm from 1 to 100 MHz, over the plan's 200 Ohm.
     - high
     - Partly. Cap tiles tie above their grid, so their risers are a few um long, and ``vbias`` runs 4 um wide (23 Ohm at most by the drawn lengths). The capacitor still sits in the bias region rather than beside the tank ring.
     - An AC run of ``|Z(vbias)|`` on the extraction with route resistance, not made.
   * - L13
     - ``extracted_shift`` had 0.18 % of margin at fast_cold, and four mismatch seeds took it to 2.94 %.
     - high
     - The taps are now 17.6 and 13.4 fF and the shift 2.71 % at fast_cold (runs of the osc deck on the extraction at the sign-off's header). The rest lies in the core (K7, K8).
     - ``extracted_shift`` at every corner (*signoff*).
   * - L14
     - ``caplib.taps`` counted the capacitance from ``outp`` to ``outn`` once, while the differential swing loads each node with it twice.
     - medium
     - Partly. ``outn`` now takes the lower band, which runs under its own base bar, so neither tap passes under the other's, and the coupling fell from 3.83 to 2.87 fF. The check prints each node with the coupling counted twice: 20.5 fF on ``outp``, over 20 fF. It gates on the plan's wiring figure, 17.6 fF.
     - ``tests/test_taps.py::test_extracted_taps_with_their_coupling_counted_twice``, a listed miss.
   * - L15
     - ``en`` fails the kit's Ant.b at six gates (ratios 370 to 696 against 200), with no diode on the net. signoff does not run antenna rules.
     - medium
     - Open. A kit antenna diode on ``en`` needs its own schematic device for lvs.
     - The kit's antenna deck on ``colpitts.gds``, not in CI.
   * - L16
     - The PTAT and CTAT mirrors, the reference's PMOS units and the error amplifier's pair and loads are separate tiles side by side, without interdigitation, centroid or end dummies.
     - medium
     - Open. The PTAT pair and the followers are matched (R18). The mirrors' sigma in the schematic's mismatch model holds the amplitude rows in 20 samples.
     - ``amplitude_mismatch`` (*signoff*); no gradient case.
   * - L17
     - The stage was estimated at about 80 CPU-minutes, over the plan's 35.
     - medium
     - The faults draw and extract the block alone (``make pex-block``). Measured in ``verification.rst``. No row was dropped.
     - The CI budget table.
   * - L18
     - The twenty-unit tail drive is fed through a 0.4 um Metal1 source bar of about 8 Ohm, which would pull the clamp about 2 % low.
     - low
     - Open.
     - None.
   * - L19
     - The taps are unequal in length, and ``ref`` couples 7.9 fF to ``tail``.
     - low
     - Partly. The taps stay unequal (17.6 and 13.4 fF), while the two sides' amplitudes agree within 0.01 mV in the reviewer's runs.
     - None beyond ``make taps``.

The review found the enable's 1 MOhm node at 13 fF, the followers' and the PTAT pair's centroids on target, and every tile tied.
