Verification
============

Every cell is judged by ``signoff run`` on its configuration in ``signoff/``, and only a last line of ``SIGNOFF PASS`` is signed off. Our own tests (``make pytest``) hold the views, the model and the extraction against hand calculations and the kit's deck. What is not met yet is listed in ``signoff/pending``.

Primitives
----------

``signoff/primitives.toml`` judges four test cells, built from ``designs/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - drc
     - lvs
     - pex
   * - ``spiral_5t``
     - oscillator spiral, 5 turns, w 6 um, s 2.1 um, d 173 um, in a ptap ring on ``vss``
     - pass
     - pass, extracted by the kit's deck as inductor3
     - pass, 82.9 fF of wiring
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

signoff's lvs refuses a schematic that holds no device, so the bare rings stay open under a ``tool:`` row. They are DRC-clean, ``caplib.layoutcheck`` rebuilds each from the GDS in every CI run (below), and the ptap ring passes lvs as part of both spiral cells, where it carries the inductor's substrate terminal.

The spiral's binding row is ``spiral_quality``, its differential Q at 2 GHz driven from LA to LB with LC open, at least 10 at every corner. The ``spiral_ac`` bench measures it on the extracted ``spiral_5t`` with the substrate grounded, and prints two stretch figures beside it, L and Q seen from LA with LB grounded. These figures are from ``make test`` on this release.

.. list-table::
   :header-rows: 1

   * - corner
     - Q differential (``spiral_quality``)
     - L from LA (nH)
     - Q from LA
   * - tt, 27 C
     - 15.18
     - 9.59
     - 14.7
   * - slow_hot, 125 C
     - 11.07
     - 9.59
     - 10.7
   * - fast_cold, -40 C
     - 20.35
     - 9.59
     - 19.7

The model follows temperature alone. The kit's res and cap corners act on its devices, not on our TopMetal2 model, so L is the same at every corner. The apparent 9.59 nH is the model's 9.03 nH seen through the 41 fF of extracted capacitance at LA. A hand calculation of the model's series L and R (9.03 nH, 6.42 Ohm of turns and 0.83 Ohm of leads) with that shunt capacitance gives 8.2 + j120.5 Ohm, which is the bench's L of 9.59 nH and Q of 14.7 at tt. Driven differentially, the two shunt capacitances are in series across the port, and on the schematic spiral the same calculation gives 7.69 + j116.8 Ohm, a Q of 15.19. ``tests/test_benches.py`` holds all four printed figures against these calculations on the schematic spiral within 1 %.

The other four binding rows (``mirror_ratio_error``, ``mirror_mismatch``, ``cap_array_symmetry``, ``res_string_accuracy``) belong to primitives that are not built yet, and each stands as ``primitives:spec:ROW`` in ``signoff/pending``.

Spiral checks
-------------

- The kit's deck reads w, s and d of the 5-turn, 4-turn, smallest and widest spirals exactly, nr_r equal to the turns, and the nets in the order LA LB LC ``vss``. The widest is 2 turns of 25 um at 3 um space, where the centre tap's run still fits between the outer turn and the marker; a wider trace is refused. A wider sweep outside CI (6 turns at d 140 um, 7 turns of 4 um, 8 turns of 5 um, 3 turns of 10 um and of 2.5 um) also read exactly and was clean in the kit's DRC without density rules.
- The model's L, R and oxide capacitance for the nominal spiral agree with a hand calculation within 1 %: 9.03 nH, 6.42 Ohm and 64.6 fF for the turns, and 0.83 Ohm and 15.8 fF for the two port leads. With the leads, Q at 2 GHz is 15.6 at 27 C and 11.4 at 125 C, rather than the 17.7 and 12.9 of the turns alone. An ngspice AC run of the rendered model agrees with the Python expressions within 1 % at 27 C and 125 C, and for odd and even turns.
- With an odd number of turns the innermost turn opens on the far side, so each lead also crosses the hole (244 um on the nominal spiral, 171 um of it in the hole, against 57 um with 4 turns). Across the hole a TopMetal2 strap runs over the TopMetal1 lead. The model computes both lengths from w, s, d and nr_r as the generator draws them, and a test holds the total equal to the drawn lead.
- A Greenhouse sum over the drawn centre line, port leads included, gives 8.52 nH for the nominal spiral and 5.67 nH for the 4-turn one, 0.944 and 0.947 of the current-sheet value. Both miss the 5 % we aimed for and stay in ``tests/test_spiral.py`` as listed misses. The same sum over the two halves gives the model's coupling factor of 0.75.

Layout check
------------

The kit's deck recognises the spiral from its marker and never traces the winding, and it sees ptap1 as a wire, so ``caplib.layoutcheck`` judges both from the final GDS in ``make test``, before signoff runs. It reads every cell of ``designs/primitives.toml``:

- Each spiral is traced from LA through LC to LB over its TopMetal1 and TopMetal2 pieces and TopVia2 arrays. The design file gives the turns and the trace width. Every array must hold the full square of vias that width allows (3 by 3 at 6 um, one via at 2 um).
- Each ring listed under ``[[cell.ring]]`` must be closed on Activ, pSD (ptap) or NWell (ntap) and Metal1 around what it encloses, with every part of its Activ within LU.d1 or LU.d of a contact and its net's label on its Metal1.

On this release it passes both spirals (5 turns with 12 arrays of 9 vias, 2 turns with 4 single vias) and the four rings, in 1.0 CPU-second. A copy of the project with ``tests/faults/spiral_open_crossover.patch`` applied still passed signoff's drc and pex, and lvs on both spirals, while the layout check failed both spirals with the open winding named. signoff's faults check plants that patch and ``tests/faults/spiral_via_short.patch`` on every run and holds that ``make layoutcheck`` fails.

Rebuilds are byte-identical, because every GDS carries a fixed date in place of the clock (``tests/test_build.py``).

CI budget
---------

CI must end within 60 minutes on two cores, so the whole run is held to 100 CPU-minutes. The planned figures are the plan's estimates. The measured ones are user plus system time of each stage, measured with ``/usr/bin/time`` in a clean clone on this release.

.. list-table::
   :header-rows: 1

   * - stage
     - planned (CPU-min)
     - measured (CPU-min)
     - what ran
   * - installs, build of every view, pytest, layout check
     - 10
     - 2.1
     - two venvs (about 1.1), ``make all`` with both spiral extractions (0.3), 209 pytest cases (0.7), ``caplib.layoutcheck`` on four cells (under 0.02)
   * - ``primitives``
     - 5
     - 0.8
     - DRC, LVS and pex of four cells, ``spiral_ac`` at three corners, two faults each rebuilding the views
   * - ``colpitts``
     - 35
     - not built
     -
   * - ``regfile``
     - 30
     - not built
     -
   * - ``regfile_lib``
     - 20
     - not built
     -

The whole ``.ci/run`` took 2 min 42 s of wall time and 3.4 CPU-minutes on an 8-core machine with an empty HOME.
