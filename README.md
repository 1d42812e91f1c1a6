# caplib

caplib is a Python library of parameterised layout primitives for the IHP SG13G2 open PDK, and the blocks built from them. Each primitive is generated from one set of parameters into a GDS cell, a SPICE subcircuit and a pin list, so the three views cannot drift apart. The blocks are a 2 GHz duty-cycled Colpitts oscillator and a 16 by 16 register file for the lookup table of an on-chip frequency reference.

This release holds the primitives the oscillator is built from:

| primitive | what it draws |
| --- | --- |
| `spiral` | a symmetric octagonal TopMetal2 spiral with a centre tap. Each turn is its own TopMetal2 piece, the turns are joined by TopMetal1 crossovers, and the cell is marked so that the kit's LVS deck extracts it as `inductor3` with the drawn w, s, d and nr_r. Its model (`caplib/templates/inductor3.spice.j2`) is computed from the same geometry. |
| `guard_ring` | a closed ptap or ntap ring of Activ, implant, contacts and Metal1 around a box |
| `hbt_pair` | two npn13G2 with a dummy at each end (base, emitter and collector on `vss`), mirrored about the row's centre, in a ptap ring |
| `mirror` | sg13_lv_nmos or sg13_lv_pmos mirrors, one input and any number of outputs, in a centred pattern with dummies at the row ends and its own tie ring; or, for one input and two outputs, one side a row (`BBBBBB/AAAAAA/CCCCCC`), each output leaving on its own side |
| `cap_array` | a common-centroid cap_cmim array, every group on its own Metal5 and TopMetal1 tracks, with dummy rows; or, with `arrangement = "sides"`, a tank's C1 and C2 of each side in a block of their own |
| `res_string` | rppd segments with `b = 0` joined on Metal1 in series or parallel, with dummies and a ptap ring |

The device cores are the kit's own PCells (npn13G2, nmos, pmos, cmim, rppd), drawn by KLayout through `caplib.kit` and cached by parameter set. Everything around them is drawn by caplib.

The oscillator is in `designs/colpitts.toml`. Its core is a 6-turn spiral, the npn13G2 pair, the tank array and the tail mirror (schematic `colpitts_core`). Around it the block `colpitts` adds a PTAT and a CTAT bias cell with the `vbias` buffer, the amplitude loop (detector, replica and reference, error amplifier and the 0.6 mA tail clamp) and the enable. `caplib.blocks.colpitts` writes both schematics from the primitives' subcircuits and the Jinja2 templates in `caplib/templates/`. The core is laid out (`caplib/blocks/core_layout.py`): the spiral above a 30 um keep-out, and the pair between the two tank halves with the tail below, inside one ptap ring on `vss` (picture: `doc/colpitts_core.png`). The whole block is laid out by `caplib/blocks/block_layout.py`. Each device of the bias, the loop and the enable is a tile (`caplib/blocks/tiles.py`) of the kit's PCell with its terminals brought up on Metal2, and the tiles are placed in rows and routed by channels and trunks inside a ptap ring right of the spiral's keep-out. The detector and replica followers sit in their own ring beside the tank ring, and the taps to them leave the core's leads on Metal5 (picture: `doc/colpitts.png`; both are drawn by `make picture`). The block is signed off on its own extraction.

| pin | use |
| --- | --- |
| `vdd` | 1.2 V for the bias, the loop and the enable |
| `vcc` | 1.2 V collector supply of the core, its own pin so that the core current can be measured |
| `vss` | ground and substrate |
| `en` | enable, active high, 1.2 V CMOS; it draws about 1.7 uA while high (two npn bases fed through resistors) |
| `outp`, `outn` | tank nodes; the benches load each with 20 fF |

The tank is sized by `make sizing` (`caplib.sizing.colpitts`), which solves C1 and C2 for 2.00 GHz at tt with the frequency equation of the duty-cycled Colpitts reference paper (Section IV-C) and predicts the frequency and the start-up gain at every corner. `make study` runs the core alone in its benches (`benches/colpitts/core_*.sp`) and sweeps its tail current open loop. The loop's reference is sized by `make detector` (`caplib.sizing.detector`), its gain and settling are shown by `make loop` (`caplib.sizing.loop`), and `make leakage` lists the disabled block's leakage part by part. `make shift` runs the core's osc bench on its schematic, with the tank or the tail replaced by its own extraction, and on the core's extraction, at every corner. These write their reports into `doc/`, and none is part of `make test`.

## Use

On a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make` | builds every layout, netlist, pin list, the spiral model, and the extractions of the spiral cells, of the oscillator's core and of the whole oscillator into `build/` |
| `make test` | builds as `make` does, then runs pytest, the layout check (`caplib.layoutcheck`, which traces every spiral's winding, rebuilds every required guard ring and holds every mirror's drawn ratio to its schematic, all from the GDS), the taps check (`caplib.taps`, the wiring the block adds to `outp` and `outn` against the tank's 20 fF), the leakage check (`caplib.leakage` on the block's extraction with the NWell diodes of its layout), `signoff run` on every configuration in `signoff/`, and `make spread`, which holds the detector sizing's amplitude sigma against the sign-off run's mismatch samples |

Either command first creates the two venvs it needs: `.venv` with Python 3.11 and the packages of `requirements.txt`, and `.venv-kpex` with klayout-pex on Python 3.12. CI runs `bash .ci/run`, which checks the machine's tools and calls `make test`.

## Tools

| tool | use |
| --- | --- |
| KLayout (`klayout`, and the `klayout` module in `$PYTHON_EXE`) | the kit's DRC and LVS decks, and the kit's device PCells, which `caplib.kit` runs under `klayout -zz` and caches in `build/kit/` |
| ngspice 45 | the benches, the model tests and the sizing script, always with the kit's own OSDI models (the runs set `PDK` themselves) |
| klayout-pex 0.6.12 | extraction of the cells that hold the spiral, in its own Python 3.12 venv |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

The Python packages are those of `requirements.txt`: gdstk, klayout, numpy, scipy, Jinja2, spicelib and pytest. Every one of them is served under its own name.

## Sign-off

The configurations are `signoff/NAME.toml`, each including its locked `NAME.limits.toml`. What is not met yet stands in `signoff/pending`, which CI prints at the end.

The cells that hold the spiral, the core `colpitts_core` and the block `colpitts` among them, are judged on our own extraction (`build/pex/CELL.spice`). klayout-pex extracts the wiring outside the inductor marker, and `caplib.pex` adds the spiral's substrate capacitance as wiring capacitors computed from the drawn metal, with the model's own oxide capacitance turned off on that instance. MOS fingers on the same four nets are merged and put back into the PCell units of the schematic, because the kit's model cards divide the outer fringe capacitance by ng, and self-heating is switched off on the extracted npn13G2 where the schematic switches it off on every one.
