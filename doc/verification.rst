Verification
============

Every cell is judged by ``signoff run`` on its configuration in ``signoff/``, and only a last line of ``SIGNOFF PASS`` is signed off. Our own tests (``make pytest``) hold the views, the model and the extraction against hand calculations and the kit's deck. What is not met yet is listed in ``signoff/pending``.

Primitives
----------

``signoff/primitives.toml`` judges fifteen test cells, built from ``designs/primitives.toml``. The figures in this section are from ``signoff run signoff/primitives.toml`` on this release, and the per-corner bench figures from ``signoff sim signoff/primitives.toml BENCH --corner CORNER`` on the same build.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - drc
     - lvs
     - pex
   * - ``spiral_6t``
     - oscillator spiral, 6 turns, w 6 um, s 2.1 um, d 173 um, in a ptap ring on ``vss``
     - pass
     - pass, extracted by the kit's deck as inductor3
     - pass, 88.2 fF of wiring
   * - ``spiral_5t``
     - one turn fewer at the same inner diameter, the spiral of the frequency fault
     - pass
     - pass
     - pass, 82.9 fF
   * - ``spiral_min``
     - smallest spiral, 2 turns, w 2 um, s 2 um, d 44.68 um (the least the crossovers and port pads allow at TM2.b), in a ptap ring on ``vss``
     - pass
     - pass
     - pass, 3.7 fF
   * - ``ring_ptap``
     - ptap ring around a 20 by 10 um box, ``vss``
     - pass
     - open, ``tool:`` row
     - pass
   * - ``ring_ntap``
     - ntap ring in NWell around a 20 by 10 um box, ``vdd``
     - pass
     - open, ``tool:`` row
     - pass
   * - ``hbt_pair_osc``
     - the oscillator's core pair, two npn13G2 of Nx 2 with one dummy at each end, in a ptap ring on ``vss``
     - pass
     - pass, 4 devices (the dummies are shorted and dropped)
     - pass, 8.6 fF
   * - ``hbt_pair_min``
     - two npn13G2 of Nx 1, one dummy at each end
     - pass
     - pass
     - pass, 5.5 fF
   * - ``hbt_pair_wide``
     - two npn13G2 of Nx 10 (the PCell's largest), 0.71 um apart so that the devices' pSD keeps pSD.b, two dummies at each end
     - pass
     - pass
     - pass, 32.5 fF
   * - ``mirror_tail``
     - the oscillator's tail, sg13_lv_nmos, units of w 60 um, l 1 um, 6 fingers, one input and two outputs of 6 units each (W/L 360 a side) in rows ``ABCCBA/BCAACB/CABBAC`` with a dummy at each row end, in a ptap ring on ``vss``
     - pass
     - pass, 4 devices (one instance a side with m, dummies shorted)
     - pass, ``rc``, 531 fF and 2272 resistors
   * - ``mirror_ptat``
     - the PTAT cell's PMOS mirror, sg13_lv_pmos, units of w 8 um, l 2 um, 2 fingers, 2:2:2 in one row ``-ABCCBA-``, in an ntap ring on ``vdd``
     - pass
     - pass, 4 devices
     - pass, ``rc``, 64.8 fF and 286 resistors
   * - ``cap_tank``
     - four groups (``c1p``, ``c1n``, ``c2p``, ``c2n``) of 8 cap_cmim units of 12.43 by 12.43 um, 1.87 pF each, with a dummy row above and below; the oscillator's own tank is the same array of 12.02 um units
     - pass
     - pass, 5 devices
     - pass, 455.8 fF
   * - ``cap_pair``
     - two groups of 4 units of 8 by 8 um
     - pass
     - pass
     - pass, 97.5 fF
   * - ``res_100k``
     - the oscillator's 100 kOhm class string, 10 rppd segments of w 1 um and l 38.65 um in series with a dummy at each end, in a ptap ring
     - pass
     - pass, 12 devices
     - pass, ``rc``, 81.2 fF and 78 resistors
   * - ``res_par4``
     - 4 segments of w 2 um and l 5 um in parallel
     - pass
     - pass
     - pass, 11.9 fF
   * - ``res_min``
     - 3 segments at Rppd.a and Rppd.e (0.5 by 0.5 um) in series, no dummies
     - pass
     - pass
     - pass, 1.2 fF

signoff's lvs refuses a schematic that holds no device, so the bare rings stay open under a ``tool:`` row. They are DRC-clean, ``caplib.layoutcheck`` rebuilds each from the GDS in every CI run (below), and both ring kinds pass lvs around devices: the ptap ring in the spiral, pair, tail mirror and string cells, the ntap ring in ``mirror_ptat``.

The spiral's binding row is ``spiral_quality``, its differential Q at 2 GHz driven from LA to LB with LC open, at least 10 at every corner. The ``spiral_ac`` bench measures it on the extracted ``spiral_6t`` with the substrate grounded, and prints two stretch figures beside it, L and Q seen from LA with LB grounded. These figures are from ``signoff run signoff/primitives.toml`` on this release.

.. list-table::
   :header-rows: 1

   * - corner
     - Q differential (``spiral_quality``)
     - L from LA (nH)
     - Q from LA
   * - tt, 27 C
     - 18.06
     - 13.91
     - 17.2
   * - slow_hot, 125 C
     - 13.16
     - 13.91
     - 12.6
   * - fast_cold, -40 C
     - 24.22
     - 13.92
     - 23.1

The model follows temperature alone. The kit's res and cap corners act on its devices, not on our TopMetal2 model, so L is the same at every corner. The apparent 13.9 nH is the model's 12.69 nH seen through the oxide capacitance at LA. A hand calculation of the model's series L and R (12.69 nH, 8.00 Ohm of turns and 0.44 Ohm of leads) with 42.6 fF at LA gives 10.09 + j174.3 Ohm, an L of 13.87 nH and a Q of 17.3. Driven differentially, the two shunt capacitances are in series across the port, which gives 9.21 + j166.6 Ohm and a Q of 18.08. ``tests/test_benches.py`` holds all four printed figures against these calculations on the schematic spiral within 1 %, and ``caplib.spiral_model`` gives the same differential Q to the sizing script.

Device primitives
-----------------

The device cores are the kit's own PCells, drawn by ``caplib.kit`` and placed by reference, and everything around them is drawn by our generators. The four other binding rows are measured on the oscillator's own sizes, after extraction, and all of them pass.

.. list-table::
   :header-rows: 1

   * - row
     - bench and cell
     - limit
     - tt
     - slow_hot
     - fast_cold
   * - ``mirror_ratio_error``
     - ``mirror_dc`` on ``mirror_tail`` (``rc``), 0.6 mA in, each output held at the input's gate voltage, worse output
     - 1 %
     - 0.019 %
     - 0.016 %
     - 0.023 %
   * - ``mirror_mismatch``
     - ``mirror_dc``, sigma of the signed departure over 20 samples, the output farther off in each sample
     - 1 %
     - 0.47 %
     - not judged
     - not judged
   * - ``cap_array_symmetry``
     - ``cap_ac`` on ``cap_tank``, each group driven at its top plate with every other terminal grounded
     - 0.5 %
     - 0.115 %
     - 0.105 %
     - 0.127 %
   * - ``res_string_accuracy``
     - ``res_dc`` on ``res_100k`` (``rc``), against the generator's 99 998 Ohm
     - 2 %
     - 0.017 %
     - not judged
     - not judged

- ``cap_tank`` is drawn a side at a time (``arrangement = "sides"``), as the oscillator's tank. Its groups read 1892.71 fF (C1, both sides) and 1894.89 fF (C2, both sides) at tt on the extracted array, against 1870 fF on the schematic, so each top plate gains about 23 to 25 fF of wiring. The two sides are mirror images, so the largest difference is between C1 and C2 of one side, never between the sides. The first tank, four groups in XYYX rows, gained about 72 fF a group (finding R23).
- The string reads 100 015 Ohm at tt, 112 130 Ohm at slow_hot and 89 267 Ohm at fast_cold. The row is judged at tt only, because the resistor corners move the value by design. The generator's value holds at 27 C, and the sizing script must apply the kit's temperature coefficients itself.
- ``mirror_tail`` is drawn with one side a row (out1, the input, out2), as the oscillator's tail. The extracted mirror's sigma (0.47 %) is under the schematic's (0.71 %, from ``signoff sim signoff/primitives.toml mirror_dc --corner tt --samples 20 --schematic`` on the last release; the schematic is unchanged), because Magic's extraction makes every finger a device of its own and the kit's mismatch model averages over more devices.
- signoff accepts one value a sample for a sigma row, so ``ratio_dev_pct`` is the signed departure of whichever output is farther off, which can only overstate the sigma. The deck also prints each output's departure.
- The stretch row ``tail_headroom_current`` (bench ``mirror_headroom``) holds each tail output at 0.22 V, the emitter's low peak at slow_hot, with 0.6 mA in. It reads 0.566 mA at tt, 0.571 mA at slow_hot and 0.567 mA at fast_cold on the extracted cell, about 5 % under the clamp, so the loop must feed about 0.63 mA to clamp at 0.6 mA (design review D2).

Each bench's figure is held to a hand calculation on the schematic in pytest:

.. list-table::
   :header-rows: 1

   * - bench
     - hand calculation
     - schematic at tt
     - test
   * - ``mirror_dc``
     - output current equals input current times the drawn ratio, within 0.5 %
     - 0.6 mA in, departure 4.6e-5 % on each output
     - ``tests/test_mirror.py``
   * - ``mirror_headroom``
     - both outputs equal and between 0.5 and 0.6 mA, and a 3-unit output at half a 6-unit one within 1 %
     - 0.567 mA on each output
     - ``tests/test_mirror.py``
   * - ``cap_ac``
     - each group from the unit area and perimeter with the kit's cap_cmim constants (1.5 fF/um2, 0.04 fF/um), within 2 %
     - 1870 fF a group against 1869.97 fF
     - ``tests/test_cap_array.py``
   * - ``res_dc``
     - 260 Ohm/sq over the width plus the model's 0.012 um width offset, and 35e-6 Ohm m over the width at each head, times the segment count, within 3 %
     - 99 998 Ohm against 99 998.4 Ohm
     - ``tests/test_res_string.py``

The post scripts that pick ``asymmetry_pct`` (``caplib.cap_symmetry``) and compute ``error_pct`` (``caplib.res_dc``) have their own tests: unequal groups in both orders, groups of unequal count kept apart, and a missing or garbled figure or pin list, on which they exit non-zero and print no figure.

Device checks
-------------

- ``caplib.kit`` refuses, before KLayout runs, the sizes for which the kit's PCells draw a broken device without a word: a MOS finger under 0.3 um that is no multiple of 10 nm (no source or drain contact), an rppd with an even bend count and ps of 0.4 um or more (the PCell stops half way), and rppd segments that overlap. It also fails on a PCell that does not exist, a parameter the PCell does not declare (KLayout itself ignores it), a value the PCell complains about or draws nothing for, a missing klayout and a klayout that stops early. ``tests/test_kit.py`` has a case at and just past each limit.
- The mirror and the cap array refuse any placement in which a side or group has its centroid more than one grid step from the array's centre (``caplib.centroid``, run on the drawn unit centres). ``tests/test_centroid.py`` holds good patterns, two units swapped, unequal groups in both orders and garbled patterns.
- The pair's dummies are shorted on every terminal, so signoff's lvs drops them and a layout without them would still pass. ``tests/test_hbt_pair.py`` holds their count, their nets and the mirror symmetry of the row.

Spiral checks
-------------

- The kit's deck reads w, s and d of the 6-turn, 5-turn, 4-turn, smallest and widest spirals exactly, nr_r equal to the turns, and the nets in the order LA LB LC ``vss``. The widest is 2 turns of 25 um at 3 um space, where the centre tap's run still fits between the outer turn and the marker; a wider trace is refused. A wider sweep outside CI (6 turns at d 140 um, 7 turns of 4 um, 8 turns of 5 um, 3 turns of 10 um and of 2.5 um) also read exactly and was clean in the kit's DRC without density rules.
- The model's L, R and oxide capacitance for the nominal spiral agree with a hand calculation within 1 %: 9.03 nH, 6.42 Ohm and 64.6 fF for the turns, and 0.83 Ohm and 15.8 fF for the two port leads. With the leads, Q at 2 GHz is 15.6 at 27 C and 11.4 at 125 C, rather than the 17.7 and 12.9 of the turns alone. An ngspice AC run of the rendered model agrees with the Python expressions within 1 % at 27 C and 125 C, and for odd and even turns.
- With an odd number of turns the innermost turn opens on the far side, so each lead also crosses the hole (244 um on the nominal spiral, 171 um of it in the hole, against 57 um with 4 turns). Across the hole a TopMetal2 strap runs over the TopMetal1 lead. The model computes both lengths from w, s, d and nr_r as the generator draws them, and a test holds the total equal to the drawn lead.
- A Greenhouse sum over the drawn centre line, port leads included, gives 8.52 nH for the nominal spiral and 5.67 nH for the 4-turn one, 0.944 and 0.947 of the current-sheet value. Both miss the 5 % we aimed for and stay in ``tests/test_spiral.py`` as listed misses. The same sum over the two halves gives the model's coupling factor of 0.75.

Layout check
------------

The kit's deck recognises the spiral from its marker and never traces the winding, and it sees ptap1 as a wire, so ``caplib.layoutcheck`` judges both from the final GDS in ``make test``, before signoff runs. It reads every cell of ``designs/primitives.toml`` and ``designs/colpitts.toml``:

- Each spiral is traced from LA through LC to LB over its TopMetal1 and TopMetal2 pieces and TopVia2 arrays. The design file gives the turns and the trace width. Every array must hold the full square of vias that width allows (3 by 3 at 6 um, one via at 2 um).
- Each ring listed under ``[[cell.ring]]`` must be closed on Activ, pSD (ptap) or NWell (ntap) and Metal1 around what it encloses (placed cells, patterns of them such as ``nmos_*``, or the IND marker), with every part of its Activ within LU.d1 or LU.d of a contact and its net's label on its Metal1.
- Each mirror's gates are extracted from the GDS and each drain is followed to its labelled pin. The summed gate width of every output against the input must equal the schematic's ratio, and each side's gate count and gate length must match the schematic (``caplib.mirrorcheck``).

On this release it passes the five spirals (6 turns in both design files and in the core, and 5 turns, each with 12 arrays of 9 vias, and 2 turns with 4 single vias), the twenty-eight rings (the core's tank ring among them) and the three mirrors (360:360:360 um of gate width on the tail, 16:16:16 um on the PTAT mirror). A copy of the project with ``tests/faults/spiral_open_crossover.patch`` applied still passed signoff's drc and pex, and lvs on both spirals, while the layout check failed both spirals with the open winding named. signoff's faults check plants that patch, ``tests/faults/spiral_via_short.patch`` and ``tests/faults/mirror_drain_swap.patch`` (the first unit of every mirror row drained into the input's track, which the tail's layout check reads as 0.625 of the input on each output) on every run and holds that ``make layoutcheck`` fails, and ``signoff/colpitts.toml`` does the same with ``tests/faults/tank_ring.patch``.

Rebuilds are byte-identical, because every GDS carries a fixed date in place of the clock (``tests/test_build.py``).

Colpitts core
-------------

The core is built from ``designs/colpitts.toml``. Its four primitive cells are drawn and pass the layout check, and ``caplib.blocks.colpitts`` writes the schematic ``colpitts_core`` from their subcircuits (template ``caplib/templates/colpitts_core.spice.j2``). The core is laid out and signed off as a cell of its own (Core layout, below); the figures of this section are from our own runs of the core's schematic alone, with an ideal tail current and ``vbias``.

.. list-table::
   :header-rows: 1

   * - cell
     - role
     - contents
   * - ``colpitts_spiral``
     - L, bases to ``vbias``
     - 6 turns, w 6 um, s 2.1 um, d 173 um (12.69 nH), in a ptap ring
   * - ``colpitts_pair``
     - core devices, collectors on ``vcc``
     - two npn13G2 of Nx 2, one dummy at each end
   * - ``colpitts_tank``
     - C1 base to emitter, C2 emitter to ``vss``, both sides
     - four groups of 8 cap_cmim units of 12.02 by 12.02 um, 1.749 pF at tt, one block of C1 over C2 a side
   * - ``colpitts_tail``
     - tails on the emitters, input on ``tail``
     - as ``mirror_tail``, 1:1:1, one row a side

Sizing
~~~~~~

``make sizing`` runs ``caplib.sizing.colpitts`` and writes the report *Colpitts core sizing*. At each corner it takes the core's operating point from the osc bench's circuit with 0.6 mA into the tail, and the admittances of one core device (base and emitter, collector grounded), one tail and one capacitor unit from ngspice AC runs at that bias. The tank is solved with the frequency equation of the duty-cycled Colpitts reference paper (Section IV-C), with Cs the series C1 and C2 plus the device capacitances and the base node's oxide, load and device capacitances, and Q_C from the units' own series resistance. The gain model is the complex root of the linear half circuit, and the simulated gain comes from the osc bench's envelope after a kick of 0.2 aC. Q is the spiral model's differential Q at the root's frequency and temperature (V7).

The script refuses a tank that is not its solution and a predicted gain under 2.5 at slow_hot. On this release the drawn tank is its solution, and the simulated gain at slow_hot is 2.72 with the real tails. The predicted frequency lies at least 205 MHz inside the window at every corner (the report's Corners table).

The equation leaves out the pull of the transconductance on the frequency, so the small-signal root at the clamp sits 1.4 to 5.2 % above it. The simulated growth agrees with the root within 0.05 %, and at tt the oscillation settled near 175 mV agrees with the equation within 0.2 % (below).

Benches
~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - prints (post script)
   * - ``benches/colpitts/core_osc.sp``
     - 0.5 us at 5 ps from the operating point, ``vbias`` at vdd less 0.10 V at 27 C rising 0.3 mV/K, ``itail`` into the tail mirror (0.6 mA unless given), 20 fF on each output, a 50 fC differential kick at 1 ns
     - ``freq_ghz``, ``amp_mv``, ``icore_ma``, ``settled`` (``caplib.osc``)
   * - ``benches/colpitts/core_startup.sp``
     - 4 us at 20 ps, the tail current switched on at 20 ns with a 1 ns ramp, 30 nA rms of trrandom noise across the tank, a new value every 100 ps
     - ``startup_us`` from 20.5 ns (``caplib.startup --on 20.5e-9``), 100 when the envelope never settles

These benches stand in for the block's bias and loop with a B-source ``vbias`` and an ideal tail current, and only the sizing script and the study run them. The noise steps at 100 ps because a 20 ps step made the run four times slower for the same start. The startup deck carries ``.option xmu=0.3``, which damps the tank and lengthens the start-up it reads (W8), so its figures are no start-up margin.

Study
~~~~~

``make study`` runs ``caplib.sizing.study``: the osc and startup benches at the three corners with 0.6 mA into the tail, and the open-loop sweep of the tail current at tt and slow_hot, each run in its own folder through a process pool. It writes the report *Colpitts core study*, and writes none if any run gives no figures.

- Open loop at the clamp the core settles at 1.62, 0.99 and 2.05 V differential zero-to-peak at tt, slow_hot and fast_cold, far above the 150 to 200 mV of the ``amplitude`` row, which needs the loop (V1). The core current is 1.364, 1.262 and 1.428 mA, under the 1.5 mA of ``core_current`` at the clamp.
- The amplitude rises with the tail current at every step from 0.2 to 0.6 mA at tt and slow_hot, and every step settles to under 1 % over the last 200 ns (R1 on the schematic).
- The core starts within 16 and 34 ns of the tail's turn-on at tt and slow_hot. At fast_cold the clipped swing at the clamp drifts 1.03 % over the last 200 ns at the core deck's 20 ps step, so the startup post script's 1 % limit (W3) reads it as not settled. In single runs of the startup bench before its damping option was added, the fast_cold run stopped in ngspice (timestep too small) at about 385 ns, and the tt run read 12.4 ns.

Own checks
~~~~~~~~~~

- ``tests/test_envelope.py`` holds the post scripts on synthetic raw files on an uneven time grid: a known sine (frequency and amplitude within 0.05 %), drifts of 0.8 % per 100 ns, 0.99 % and 1.01 %, an amplitude settling only in the last 100 ns, each side drifting alone in both orders, start-up envelopes that settle, never settle or never start, growth rates of both signs, and missing, garbled, truncated and incomplete raw files, which fail.
- ``tests/test_sizing.py`` holds the half-circuit model to hand calculations (a plain tank's root, the decay of a series loss, the hand expression for an ideal transconductor, the paper's Q terms, the device capacitances from an admittance), the unit count in both orders, the refusals (a gain of 2.499 and a tank one grid step off), and runs the kit's models twice: the sizing script's frequency against a 250 ns osc run at tt with 90 uA (within 3 %), and its gain against the simulated growth at slow_hot (within 20 %, and at least 2.5). A 0.5 us osc run at tt with 90 uA read 2.0026 GHz and 176 mV against the predicted 1.9998 GHz.

Core layout
-----------

``caplib/blocks/core_layout.py`` places the four cells of the core and routes them, and ``make views`` writes ``colpitts_core`` into ``build/gds``. The spiral sits above, 30 um clear of every other metal but its own leads. Below it the pair is turned over between the two halves of the tank, with its bases and emitters facing the spiral, and the tail sits under the pair. The pair, the tank and the tail lie inside the tank ring, a ptap ring on ``vss`` 2 um wide, which also ties the substrate under the MIM blocks. The core is drawn as a mirror image about its centre line except for the ``vbias`` lead and the tail input's run. ``doc/colpitts_core.png`` is drawn from the built GDS by ``make picture`` (``caplib.picture``).

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - place
   * - ``outp``, ``outn``
     - TopMetal1
     - on the spiral's LA and LB leads, just above the tank ring
   * - ``vbias``
     - TopMetal2
     - on the spiral's LC lead, beside ``outn``
   * - ``vcc``
     - TopMetal2
     - below the ring, on the centre line
   * - ``tail``
     - Metal3
     - below the ring, right of ``vcc``
   * - ``vss``
     - Metal1
     - on the tank ring

The tank (``cap_array`` with ``arrangement = "sides"`` and 50 um between the sides) draws each side's C1 as a block of 4 by 2 units over its C2, with one dummy row below. Each group's top plates are one TopMetal1 piece and its bottom plates one Metal5 piece. C1's top is reached from above, C1's bottom and C2's top come out side by side on the inner edge, and C2's bottom on the outer edge. The emitter join and the ``vss`` ties are drawn by the core, so that ``cap_tank`` keeps nine ports and ``cap_ac`` drives each group alone. The tail (``mirror`` with the pattern ``BBBBBB/AAAAAA/CCCCCC``) draws out1, the input and out2 in a row each. Each output's drain track runs over its own row and leaves on its own side on Metal3, with a ``vss`` shield between it and the input's gate line.

Sign-off
~~~~~~~~

``colpitts_core`` is a cell of ``signoff/colpitts.toml`` with its layout and ``extracted = "build/pex/colpitts_core.spice"``. On this release signoff's drc finds no violation, its lvs matches 14 devices and 6 ports (run through the kit's KLayout deck, because the core holds the inductor3), and its pex item accepts our extraction with 435 fF of wiring. Magic cannot extract the core, because signoff refuses Magic on a cell with an inductor3, so no Magic figure exists for it.

The layout check traces the spiral inside the core and checks the tank ring around ``colpitts_pair``, ``colpitts_tank`` and ``colpitts_tail``, in the core and again in the block, where it also checks the bias region's ring and the followers' ring. ``tests/faults/tank_ring.patch`` assembles the core without its ring, and signoff's faults check holds that ``make layoutcheck`` then fails with ``FAIL colpitts_core: ring tank``.

Extraction
~~~~~~~~~~

``make pex`` runs ``caplib.pex`` on the core, as on the spiral cells. klayout-pex's 2.5D engine extracts capacitance outside the IND marker, with the MIM units kept as cap_cmim devices (``--blackbox``) and an untied substrate joined to ``vss``. Its netlist is then changed in three ways:

- MOS fingers with the same model, w and l on the same gate, bulk and pair of drain and source nets are merged, and those on one net alone are dropped. The tail's 144 fingers become 3 instances.
- The merged fingers are put back into the PCell units of the schematic (w 60 um, ng 6, m 6 on the tail) where the finger width, length and model agree and the count fills whole units. The kit's model cards divide the outer fringe capacitance (cfrw) by ng, so the same fingers apart carry about 70 fF more on each drain, which runs the core 0.65 % lower (finding L3).
- Self-heating is switched off on every extracted npn13G2, because the schematic switches it off on every one (B1).

A 0.5 us run of the core's osc bench at tt took 26.7 CPU-s on the extraction and 28.2 CPU-s on the schematic (*shift*), against about 12 CPU-minutes estimated with the tail finger by finger (R24). A 100 ns run with the extracted tail alone took 82 CPU-s with its 144 fingers and 4 CPU-s merged.

Shift
~~~~~

``make shift`` (``caplib.sizing.shift``) runs the core's osc bench (``benches/colpitts/core_shift.sp``, 300 ns at 5 ps after a 50 fC kick) on the schematic, with only the tank or only the tail replaced by its own extraction, and on the core's extraction, at each corner with the tail current that the loop holds there. It writes the report *Frequency shift of the extracted core*. From that run on this release:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic (GHz)
     - tank alone (budget 1 %)
     - tail alone (budget 0.5 %)
     - whole core (budget 1.5 %)
   * - tt
     - 2.0037
     - -0.87 %
     - -0.32 %
     - -1.68 %
   * - slow_hot
     - 1.9199
     - -0.80 %
     - -0.29 %
     - -1.55 %
   * - fast_cold
     - 2.0988
     - -0.95 %
     - -0.34 %
     - -1.83 %

The tank and the tail each meet their budget, and the whole core misses its 1.5 % at every corner (findings K7 and K8). In the core's extraction each base carries about 13 fF to ground besides the spiral's own metal, 9 fF of it from the leads and the base bar, each emitter about 71 fF, and 19 fF lies across each C1, of which 16 fF is between the tank's own plates (*sizing*; the split from ``python -m caplib.pex`` on the core and on the tank alone, capacitors summed by net). ``tests/test_core_shift.py`` runs the core at tt against its schematic and stands as a listed miss.

``make sizing`` folds the extracted capacitors into the differential half circuit (``caplib.sizing.colpitts.extracted_wiring``, the spiral's Cind capacitors left out because the half circuit holds the model's oxide) and prints the equation's frequency with that wiring beside the schematic's: -1.64, -1.51 and -1.78 % at tt, slow_hot and fast_cold, against -1.68, -1.55 and -1.83 % simulated (*sizing*, *shift*).

Own checks
~~~~~~~~~~

- ``tests/test_shift.py``: the design's ``[shift]`` table and its refusals, the swap of one subcircuit for its extraction (ports in another order, no ``.ends``, two definitions), the budget edges just inside and just past each budget in both senses, the worst corner in both orders, a failed run, and the shift of an ideal LC tank with 1 % more node capacitance against the hand figure within 0.01 %.
- ``tests/test_sizing.py``: the fold of a written extraction against a hand fold (ground, across the sides, across C1 and from each base to the other emitter), a garbled value, one side without its transistor, no capacitor and a shared emitter, which fail, and a bridge across C1 that moves the equation and the half circuit's root alike.
- ``tests/test_pex.py``: the merge on written netlists and on the built tail (same total width and wiring, and within 0.1 % of the fingers' frequency at tt), the return to PCell units against the schematic's tail within 0.01 %, the self-heating switch, and ports found among the joined labels of a flattened assembly.
- ``tests/test_core_layout.py``, ``tests/test_cap_array.py``, ``tests/test_mirror.py`` and ``tests/test_rings.py`` hold the drawn geometry, the pins, the refusals and the ring check's cases.
- ``tests/test_picture.py``: the picture of a built cell, and a missing GDS or cell, which fail.

Colpitts block
--------------

The block ``colpitts`` (pins ``vdd``, ``vcc``, ``vss``, ``en``, ``outp``, ``outn``) is written by ``caplib.blocks.colpitts`` from the core, the primitives' resistor strings and four templates, each rendered with its own table of ``designs/colpitts.toml``:

.. list-table::
   :header-rows: 1

   * - subcircuit
     - contents
     - PSP, npn13G2
   * - ``colpitts_enable``
     - ``enb``: a PMOS pull-up on ``en`` and an npn pull-down fed from ``en`` through 1 MOhm
     - 1, 1
   * - ``colpitts_bias``
     - PTAT cell (four Nx=1 against four Nx=8 npn13G2, ``bias_emitter``, PMOS mirror, MOS start-up), CTAT cell (Vbe over ``bias_ctat``, one negative loop), the lines ``pptat``, ``pctat``, ``nptat``, ``nctat`` (5 uA a unit at 27 C), and ``vbias`` as ``vdd`` less a PTAT current through ``bias_drop``, buffered by a flipped voltage follower and decoupled by 100 pF
     - 26, 12
   * - ``colpitts_detector``
     - four followers on each tank node into a 1.94 pF hold capacitor, sixteen replica followers on ``vbias``, resistor sinks, the reference ``detector_reference`` (29 segments, 1447 Ohm) carrying three PTAT and three CTAT units
     - 2, 24
   * - ``colpitts_amp``
     - PMOS pair (48/3 um) with an NMOS mirror load on an npn foot, the integrating node (5 pF through 2 kOhm), twenty drive units into ``tail``, and the clamp: one drive unit against three PTAT and three CTAT npn units, with an NMOS follower that holds the integrating node at the clamp level
     - 11, 4
   * - ``colpitts_core``
     - as above, with the pair's self-heating off (B1)
     - 4, 4

With ``en`` low every path from a supply holds an off PMOS or an npn with its base at ``vss``: the lines sit at their rails, and ``vbias``, ``tail`` and the tank at ``vss``.

Layout
~~~~~~

``caplib/blocks/block_layout.py`` lays out the block as the cell ``colpitts`` (kind ``colpitts_block`` in ``designs/colpitts.toml``), and ``make views`` writes it into ``build/gds``. The core is placed as built, at the origin. Every other device of the schematic is a tile (``caplib/blocks/tiles.py``): the kit's PCell with each terminal brought up to the tile's top on its own Metal2 riser, and with its own tie strip (ptap under an nmos or an npn13G2, ntap in the NWell of a pmos). A MOS is drawn with exactly the schematic's ng by m fingers, and an npn13G2 with m is m tiles. The resistor strings are the primitives' own cells, and each cap_cmim with m is a grid of its units joined on Metal5 and TopMetal1. ``doc/colpitts.png`` is drawn from the built GDS by ``make picture``.

- The tiles stand in rows, each hanging from the row's top so that every riser is short. Above each row a channel holds one Metal3 track for each of its nets. A net on more than one row, or a port, has a Metal4 trunk on the left of the bias region. A net on one row only stays inside its channel.
- The rows are filled cluster by cluster in ``CLUSTERS``. The first row holds the PTAT pair (``SLLSSLLS``) and every device on ``nptat`` and ``pptat``, which come up slowest after ``en`` rises. Each string sits beside the devices on its far end, because 1 MOhm into the enable's npn base charged a 77 fF trunk in 77 ns.
- The bias region's ptap ring lies 35 um right of the spiral, 5 um beyond its keep-out. Rows that fit below the followers' band go there, the others above it.
- The 24 followers lie in their own ptap ring between the tank ring and the bias region, below the keep-out's edge. They form three rows of eight: replicas, the detectors as ``PNNPPNNP``, replicas. The lower row is pitched as the detectors' row, so the replicas' centroid meets the detectors' in both directions (R18). The rings are checked by ``make layoutcheck``.
- ``outp`` and ``outn`` leave their leads through TopVia1 on Metal5 0.3 um wide, turn down outside the followers' ring and run 2 um apart along the detectors' channel. ``outn`` takes the lower band, which passes under its own base bar, so that neither tap runs under the other side's. ``vbias`` leaves its TopMetal2 lead through TopVia2 and TopVia1, runs past the tank ring on Metal5, turns down on Metal4 and crosses below the followers' ring to its trunk. ``tail`` leaves the core's pin on Metal3 below the core, and a Metal2 strap joins the tank ring's bottom side to the ``vss`` trunk and the bias ring.
- The extraction holds no wire resistance, so the routes that carry current or feed the loop are drawn wide: ``vdd`` and ``vss`` 6 um, ``vbias`` 4 um, ``det``, ``d_replica`` and ``ref`` 2 um and ``tail`` 1.5 um, against 0.36 um for the rest. By the drawn lengths at 0.088 Ohm/sq, the longest path from a trunk's end to a tile is 19 Ohm on ``vdd`` and ``vss``, 23 Ohm on ``vbias``, 24 to 31 Ohm on the detector's nets and 58 Ohm on ``tail`` (``params["routes"]`` of ``build/pins/colpitts.json``). The followers' rails stay 1 um wide inside their channels, which keeps the taps short.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - place
   * - ``outp``, ``outn``
     - TopMetal1
     - on the core's pins, on the spiral's leads
   * - ``vcc``
     - TopMetal2
     - on the core's pin below the tank ring
   * - ``vss``
     - Metal1
     - on the tank ring, as in the core
   * - ``vdd``, ``en``
     - Metal4
     - at their trunks' feet in the bias region

Three choices were made from measurements on the extraction (runs of the osc deck at tt and slow_hot on successive drafts of the layout, by ``caplib.ngspice`` with the sign-off's header):

- A vss shield between the taps put 65 and 63 fF on ``outp`` and ``outn``. Without it, and with the followers beside the tank ring instead of in the bias region, the taps hold 17.6 and 13.4 fF (``make taps`` on this release), 2.9 fF of it from one tap to the other.
- The 80 um ``vbias`` pass device drawn as eight 10 um fingers leaked 1.19 uA at fast_cold and 125 C instead of 0.29 uA, because the kit's PSP cards give narrow fingers more leakage. Every unit is now drawn as the schematic's, and tall fingers carry a tie along their side for LU.a and LU.b.
- With the tiles standing on the row's bottom, the risers of short tiles climbed to the tallest tile's top. The wiring came to 3.34 pF, and the oscillation started 358 ns after ``en`` at slow_hot, so ``settled`` read a drift of 1.08 %. Hanging the tiles from the row's top brought the wiring to 2.40 pF, the start to 340 ns and the drift to 0.64 %. Stripping the bias nets' wiring altogether starts the schematic's 309 ns at slow_hot.

``make pex`` extracts the block as the core, in about 70 CPU-s of klayout-pex. Its MOS fingers become 43 instances, one for each of the schematic's, and its wiring is 3.07 pF. The tracks carry the schematic's net names as labels, so the extraction keeps them.

Sign-off
~~~~~~~~

``signoff/colpitts.toml`` includes the locked limits and names the block's layout and its extraction (``extracted = "build/pex/colpitts.spice"``), so every row is judged on the extracted block. signoff's drc finds no violation in ``colpitts``, its lvs matches the block through the kit's KLayout deck (which the inductor3 needs), and its pex item accepts our extraction. The figures below are from ``signoff run signoff/colpitts.toml`` in the clean clone's ``.ci/run`` described under CI budget (``build/signoff/colpitts/spec/values.csv``), with the schematic's frequency from the ``pex_shift`` bench of the same run. Its last line was ``SIGNOFF PASS colpitts``.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow_hot
     - fast_cold
     - limit
   * - ``frequency`` (GHz)
     - 1.9359
     - 1.8581
     - 2.0239
     - 1.7 to 2.3
   * - the schematic's frequency (GHz)
     - 1.9851
     - 1.9014
     - 2.0803
     -
   * - ``extracted_shift`` (%)
     - 2.48
     - 2.28
     - 2.71
     - at most 3
   * - ``amplitude`` (mV)
     - 170.4
     - 176.9
     - 178.9
     - 150 to 200
   * - ``settled``
     - 1
     - 1
     - 1
     - 1
   * - ``startup`` (us)
     - 0.297
     - 0.446
     - 0.254
     - at most 5
   * - ``core_current`` (mA)
     - 0.217
     - 0.414
     - 0.132
     - at most 1.5
   * - ``leakage`` at 125 C (uA)
     - 0.109
     - 0.054
     - 0.291
     - at most 1

In 20 mismatch samples at tt the frequency lies from 1.9342 to 1.9371 GHz, the amplitude from 163.0 to 178.0 mV (sigma 4.30 mV) and the core current from 0.213 to 0.224 mA. The stretch rows read 2.84 ppm/C for ``tempco`` (met on the spiral model, which holds its inductance fixed over temperature and so leaves the inductor's own coefficient out of this figure) and 3939 ppm/V for ``supply_pushing`` (missed, against 1000, as on the schematic): ``vbias`` follows ``vdd`` one for one, and the core's junction capacitances with it. The extraction holds no NWell diode, so the ``leakage`` row reads the schematic's figure, and ``make leakage-check`` adds them (below). All three faults are caught on the laid-out block: ``tests/faults/spiral_turn.patch`` (one turn fewer) fails ``frequency`` and ``tests/faults/amplitude_reference.patch`` (the reference drawn 3 um wide instead of 4 um) fails ``amplitude``, each after ``make pex-block`` has drawn and extracted the patched block again, and ``tests/faults/tank_ring.patch`` fails ``make layoutcheck``. No row of the block is pending.

The extraction holds capacitance only, as signoff notes ("wire resistance is extracted only where parasitics = rc"). The review's runs with the drawn routes' resistance added by lumped resistors (L10 to L12) were made on the layout before its routes were widened, and none has been made since.

Benches
~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - prints
   * - ``osc``
     - 0.7 us at 40 ps from the disabled operating point, ``en`` rising at 1 ns, 1 uA across the tank to tip it, 20 fF on each output
     - ``freq_ghz`` (pulled back for the step), ``freq_read_ghz``, ``amp_mv``, ``icore_ma``, ``settled`` (``caplib.osc``)
   * - ``startup``
     - 4 us at 40 ps, ``en`` rising at 20 ns, 30 nA rms of trrandom noise a new value every 100 ps
     - ``startup_us`` from 20.5 ns (``caplib.startup``), 100 when it never settles or the run ends under 3.5 us after ``en``
   * - ``leak``
     - operating point with ``en`` low, at 125 C at every corner
     - ``ileak_ua``, the current into ``vdd`` and ``vcc``
   * - ``tempco``
     - command ``caplib.tempco``: the osc deck at -40, 0, 27, 85 and 125 C at tt, one run after another
     - each frequency and ``tc_ppm_per_c``, the box method over the 27 C frequency
   * - ``pushing``
     - command ``caplib.pushing``: the osc deck at 1.14 and 1.26 V at tt
     - both frequencies and ``push_ppm_per_v`` over their mean
   * - ``pex_shift``
     - command ``caplib.pexshift``: the osc deck on the extraction and on the schematic at each corner, under the same header; it refuses the schematic handed in as the extraction
     - ``freq_ghz_schematic``, ``freq_ghz_extracted`` and ``freq_shift_pct``, 100 times their difference over the schematic's, as a magnitude

The osc bench starts from the disabled operating point because Newton's method finds no enabled one at slow_hot and fast_cold (B1); the bias then takes about 170 to 200 ns to settle, and the loop another 150 to 250 ns, which is why the run is 0.7 us rather than the plan's 0.5 us. The trapezoid rule reads the frequency low by about (2 pi f h)^2 / 12, 2 % at 40 ps, and ``caplib.osc`` pulls it back with the window's own steps (W4): on the block at tt the corrected figure was 1.9853 GHz at 20 ps and 1.9854 GHz at 40 ps, with readings of 1.9751 and 1.9455 GHz.

Design runs
~~~~~~~~~~~

These run outside CI and write their reports into ``doc/``.

- ``make detector`` (``caplib.sizing.detector``, report ``doc/colpitts_detector.txt``) runs the detector and replica with the block's bias at seven amplitudes at each corner with the reference current in place, picks the reference's segments and PTAT and CTAT units so that every corner lands nearest 175 mV given the error amplifier's systematic offset there, refuses a drawn reference that is not its pick, and runs 20 mismatch seeds at tt. On this release it predicts 171.1, 177.9 and 181.0 mV and an amplitude sigma of 3.75 mV, against 170.4, 176.9 and 178.9 mV and 4.30 mV from the extracted block's sign-off (and 170.7, 177.4, 181.1 mV and 4.65 mV on the schematic of the previous release).
- ``make loop`` (``caplib.sizing.loop``, report ``doc/colpitts_loop.txt``) breaks the loop at the tail current at each corner, and runs the closed loop from the enabled operating point. On this release the unity-gain frequency is 5.52, 4.65 and 6.80 MHz with 65.4, 63.5 and 70.4 degrees of margin at tt, slow_hot and fast_cold (fast_cold has the highest gain), the amplitude settles to 0.5 % in 114, 168 and 127 ns from the enabled operating point after overshooting to 1.67, 0.96 and 2.02 V, the tail clamps at 633, 581 and 681 uA (B8), and the error amplifier's offset is 0.51 mV sigma over 20 seeds at tt.
- ``make leakage`` (``caplib.leakage``, report ``doc/colpitts_leakage.rst``) lists the disabled block's leakage part by part at 125 C, on the schematic and on the extraction with the layout's NWell diodes.

Own checks
~~~~~~~~~~

- The reference's sizing against the Bessel law: det minus the replica at 175 mV at tt from a transistor-level run is held within 2 mV of VT ln(I0(A/VT)) (``tests/test_detector_sizing.py``), and the selection on made-up characteristics, the amplifier's offset and the refusals have their own cases.
- The sizing's amplitude sigma against the spread of the ``amplitude_mismatch`` samples, within a factor of 1.5 (``make spread``, after sign-off in ``make test``; ``tests/test_spread.py``). In the clean clone's run on this release: 3.75 mV against 4.30 mV on the extracted block, 1.15 times.
- The ``leak`` figure against the sum of the listed paths, within 10 %, on the schematic and on the extraction (``make leakage-check`` in ``make test``; ``tests/test_leakage.py``). No netlist holds the junction of an NWell on a supply to the substrate, so the check measures every NWell of the GDS and adds the kit's ``ddnwpsub`` diode for it (0.62 pA/um2 and 3.6 pA/um at 125 C, its outer isolbox junction, the nearest model the kit has). On this release the extracted block leaks 114.4, 59.6 and 296.5 nA at tt, slow_hot and fast_cold with its 28 wells on ``vdd`` (5.3 nA of them), and the paths add up to it within 0.67 % (*make leakage*). A hand calculation of one well from its area and perimeter and the model card's currents at 27 C holds the diode figure.
- The taps' wiring against the tank's 20 fF: ``caplib.taps`` sums the extracted capacitance on ``outp`` and ``outn`` in the block less that in the core (``make taps`` in ``make test``; ``tests/test_taps.py``, with the budget's edge on each node in both orders and garbled netlists). On this release it reads 17.6 fF on ``outp`` and 13.4 fF on ``outn``, and it prints each with the 2.9 fF from one to the other counted twice, as the differential swing loads them: 20.5 fF on ``outp``, over the budget, which stands as a listed miss (L14). Their part to ``vss`` is held within 25 % of a hand estimate of the drawn Metal5 from the kit's area and edge capacitance (11.7 against 12.4 fF on ``outp``, 8.5 against 9.8 fF on ``outn``).
- The block's extracted frequency against its schematic at tt within the row's 3 %, on 250 ns of the osc deck from the enabled operating point (``tests/test_block_shift.py``): 1.93592 against 1.98513 GHz, 2.48 %. Newton needs more iterations (``itl1``, ``itl6``) to find the extracted block's enabled operating point. The ``pex_shift`` arithmetic and refusals, and its shift on two ideal LC tanks against the closed form within 0.001 points, are in ``tests/test_pexshift.py``.
- The block's layout: tiles, parsing, the followers' patterns and centroids, the keep-out, the rings' places and the taps' gap (``tests/test_block_layout.py``).
- The box-method tempco and the pushing figure against hand computations from made-up frequencies, just past each limit, unequal values in both orders and missing figures (``tests/test_sweep.py``).
- The step correction of the frequency on an ideal LC tank at 5 and 40 ps (``tests/test_envelope.py``).
- The loop's gain and phase extraction and its settling measurement on made-up data (``tests/test_loop_sizing.py``), and the bias's drop, disabled rails and ``|Z(vbias)|`` (``tests/test_colpitts_bias.py``).

CI budget
---------

CI must end within 60 minutes on two cores, so the whole run is held to 100 CPU-minutes. The planned figures are the plan's estimates. The measured ones are user plus system time.

.. list-table::
   :header-rows: 1

   * - stage
     - planned (CPU-min)
     - measured (CPU-min)
     - what ran
   * - installs, build of every view, pytest, layout check, taps and leakage checks
     - 10
     - about 18
     - two venvs with an empty pip cache, ``make all`` (both design files, the core's and the block's layouts and schematics, the extractions of three spiral cells, of the core and of the block), 1089 pytest cases and 5 listed misses (14 min 6 s of wall time), ``caplib.layoutcheck`` on 40 items, ``make taps`` and ``make leakage-check``; taken as the whole run's time less the two sign-off stages below
   * - ``primitives``
     - 5
     - 2.3
     - ``signoff run signoff/primitives.toml`` alone in the clean clone of the previous release's run (unchanged since)
   * - ``colpitts``
     - 35
     - 86.0
     - ``signoff run signoff/colpitts.toml`` alone in the clean clone of the run below (18 min 40 s of wall time on eight cores): DRC, LVS and pex of ``colpitts_core`` and ``colpitts``, 23 osc runs of 0.7 us (three corners and 20 samples), three startup runs of 4 us, three leakage operating points, the ``pex_shift``, tempco and pushing commands (thirteen osc runs), and the three faults, two of them drawing and extracting the block again with their own osc runs at three corners
   * - ``regfile``
     - 30
     - not built
     -
   * - ``regfile_lib``
     - 20
     - not built
     -

The colpitts stage is over its 35 CPU-minutes, at 86, and cannot fit without a row dropped, which the plan does not allow (finding R21). Its benches on the extracted block, each from ``/usr/bin/time signoff sim signoff/colpitts.toml BENCH --corner tt`` on an earlier draft of the layout with the same devices:

.. list-table::
   :header-rows: 1

   * - bench
     - runs in the stage
     - CPU-s at tt
     - CPU-min in the stage
   * - ``osc``
     - 3 corners and 20 samples of 0.7 us
     - 1516 for tt and its 20 samples (72 a run)
     - about 28
   * - ``startup``
     - 3 corners of 4 us
     - 339
     - about 17
   * - ``leak``
     - 3 operating points
     - 11
     - 0.5
   * - ``pex_shift``
     - 3 corners, two osc runs each
     - 150
     - about 7.5
   * - ``tempco``
     - five osc runs at tt
     - 301
     - 5
   * - ``pushing``
     - two osc runs at tt
     - 129
     - 2.2
   * - DRC, LVS, pex and the faults
     - ``make pex-block`` and the row at three corners, twice, and ``make layoutcheck``
     -
     - about 26, the stage less the benches above

An osc run costs about what it cost on the schematic (about 75 CPU-s at 40 ps), because the extraction's MOS fingers go back into the schematic's 43 instances and its additions are capacitors. The extraction adds the ``pex_shift`` bench (six osc runs) and the faults' block extractions. The startup runs stay 4 us long, because the bench must see a start-up of up to 5 us (the row's limit) to judge it.

The whole ``.ci/run`` took 43 min 42 s of wall time and 106.1 CPU-minutes on an 8-core machine with an empty HOME, in a clean clone of this release before the commits that followed it (one rectangle helper for the core and the tiles, the taps, leakage and layout checks reading what ``make`` built instead of building and extracting the cells again, the pytest session's kit cache seeded from ``build/kit``, and these figures). It printed 1089 pytest cases passed and 5 listed misses, layout check 18 of 18 and 22 of 22, the taps at 17.6 fF, the leakage check within 0.67 %, ``SIGNOFF PASS colpitts``, ``primitives`` open on its two ``tool:`` rows only, and the spread check at 1.15 times. Before sign-off that run spent 27 minutes of wall time, almost all of it on one core. The clean clone's ``.ci/run`` of the commits that followed (the layout, taps and leakage checks reading what ``make`` built, and the kit cache seeded for pytest) took 32 min 6 s of wall time and 88.5 CPU-minutes, with the same figures, 1089 pytest cases in 9 min 38 s, and 19 minutes before sign-off. On two cores that run would take about 55 minutes: those 19 minutes of mostly serial installs, builds, extractions and pytest, and the two sign-off stages on both cores. That is inside the 60 minutes by a small margin, not measured on two cores, and the colpitts stage alone takes more than twice its share.
