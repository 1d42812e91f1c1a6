Design review findings
======================

These are the faults found in the plan before any layout was drawn (R1 to R15), the cases raised later by a second reading of it (S1 to S3), the findings on our change to the spiral and its model (C1 to C6), the faults found by planting layout faults in the built spiral (R16), and what building the device primitives showed (D1 to D5). Each row gives the failing case in our words, what we changed, and the test or run that covers it. Where that test does not exist yet, the pending row that holds it is named.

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
     - Not built. The ``settled`` row of the osc bench and the open-loop tail sweep on the extracted block (``unbuilt:colpitts_rows``).
   * - R2
     - The kit's deck reads a custom inductor with a substrate terminal, takes the last net of a schematic line as that substrate, and counts one turn per separate TopMetal2 piece, so a two-terminal model or a continuous spiral with an underpass fails LVS.
     - high
     - Our spiral has one TopMetal2 piece a turn, joined by TopMetal1 crossovers, a centre tap, and the inductor3 marking. The model is ``inductor3 LA LB LC SUB`` with SUB on ``vss``. The deck orders the terminals by x, so LC leaves the marker right of LB.
     - Covered: ``tests/test_spiral.py::test_deck_reads_the_drawn_geometry`` (nets LA LB LC vss, nr_r exact) and signoff's lvs on ``spiral_5t`` and ``spiral_min``.
   * - R3
     - With ``en`` low, the rppd string that makes the PTAT drop still joins VDD to the pulled-down ``vbias``, about 90 uA against the 1 uA limit.
     - high
     - A PMOS switch, off when disabled, sits at the top of every resistor string. No string may join a supply to a pulled-down node without one.
     - Not built. The ``leakage`` row at 125 C and the datasheet's leakage list (``unbuilt:colpitts_rows``, ``unbuilt:datasheets``).
   * - R4
     - The amplitude loop was budgeted with a 1.5 kT/q detector term. The detector's real law is VT ln(I0(A/VT)), about 20 mV and flat over temperature, and with the base drop and the error amplifier's offset the amplitude leaves the window at slow_hot.
     - high
     - Centre-tap feed, a replica follower pair at ``vbias``, a reference sized from the exact Bessel law with a PTAT and CTAT mix, and an input pair sized for under 0.7 mV sigma.
     - Not built. The ``amplitude`` and ``amplitude_mismatch`` rows (``unbuilt:colpitts_rows``).
   * - R5
     - An .ic of 80 mV across the tank drives 12.5 mA through the spiral at time zero, and the loop starts from overload.
     - high
     - The osc bench starts from the enabled operating point with a differential kick of about 50 fC, and the start-up bench injects fixed-seed noise.
     - Not built. The ``settled`` row and the envelope code's test on a run that has not settled (``unbuilt:colpitts_rows``).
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
     - Not built. The ``startup`` row and the sizing script's margin (``unbuilt:colpitts_rows``). The spiral's differential Q at slow_hot is held at 10 or more by the binding ``spiral_quality`` row (11.07 at 2 GHz on the extracted ``spiral_5t``, port leads included, in the CI run of this release). The tail's current at the emitter's low point is printed by the stretch row ``tail_headroom_current`` (D2).
   * - R10
     - If klayout-pex fails, Magic sees the spiral as wiring and shorts ``outp`` to ``outn``.
     - medium
     - The fallback removes the metal inside the marker and stitches the model in.
     - klayout-pex runs here, so the fallback is not built. ``caplib.pex`` names the extractor in every netlist it writes, and ``tests/test_pex.py::test_spiral_extraction`` runs it on a spiral. The oscillator's report is ``unbuilt:colpitts``.
   * - R11
     - One turn fewer at the same outer diameter moves the frequency only to about 2.30 GHz.
     - medium
     - The spiral is parameterised by its inner diameter, so one turn fewer gives 6.0 nH.
     - The model's part is covered: ``tests/test_spiral_model.py::test_one_turn_fewer`` (5.98 nH), and the deck reads the 4-turn spiral right in ``tests/test_spiral.py``. The fault entry is ``unbuilt:fault_spiral_turn``.
   * - R12
     - Trapezoidal integration at 25 ps reads 2 GHz about 0.8 % low.
     - medium
     - Frequency benches use a maximum step of 5 ps.
     - Not built. The sizing script against the schematic simulation (``unbuilt:colpitts_rows``).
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
     - Not built. Recorded on ``unbuilt:colpitts_rows``.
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
     - The strapped leads: ``tests/test_spiral_model.py::test_nominal_against_hand_calculation`` and the ngspice comparison at 125 C. The gain: not built (``unbuilt:colpitts_rows``, the ``startup`` row).
   * - C2
     - The leads add about 16 fF to LA and LB.
     - holds
     - The tank moves by 0.4 % if it is not resized. The sizing script takes C_ox from the model (80.4 fF for the nominal spiral).
     - Not built. The sizing script against the schematic simulation (``unbuilt:colpitts_rows``).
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
     - Not built (``unbuilt:fault_spiral_turn``).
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
     - Stretch row ``tail_headroom_current`` in ``signoff/primitives.toml`` at every corner; the clamp itself is held by the ``startup`` and ``core_current`` rows (``unbuilt:colpitts_rows``).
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
     - Not built (``unbuilt:colpitts_rows``); measured when the block exists.
