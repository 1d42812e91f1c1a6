import re
from pathlib import Path

import pytest

from caplib import ngspice, pexshift, sweep, tomlfile

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
EXTRACTED = BUILD / "pex" / "colpitts.spice"
SCHEMATIC = BUILD / "spice" / "colpitts.spice"
MODEL = BUILD / "models" / "inductor3.spice"
BENCHES = ROOT / "benches" / "colpitts"
DECK = BENCHES / "block_shift.sp"
LIMITS = ROOT / "signoff" / "colpitts.limits.toml"
LIMIT = next(spec["max"] for spec in tomlfile.read(LIMITS, RuntimeError)["spec"] if spec["name"] == "extracted_shift")

# From the enabled operating point the tank rings up within about 100 ns at tt, so the last 40 ns
# read a running tank whose amplitude may not have settled yet.
WINDOW = 40e-9
FLOOR = 0.1         # zero-to-peak, against the loop's 175 mV
TRAN = re.compile(r"(?m)^tran \S+ \S+ 0 \S+$")


def block_shift(extracted, schematic, folder, corner_name="tt"):
    """Schematic and extracted frequencies on the short deck at one corner, and the shift between them."""
    extracted, schematic = sweep.read(extracted), sweep.read(schematic)
    pexshift.check_block(extracted, "the extracted netlist")
    pexshift.check_block(schematic, "the schematic")
    pexshift.check_distinct(extracted, schematic)

    # the header signoff gives the block: the corner and the spiral model
    corner = ngspice.corner_named(LIMITS, corner_name)
    if not MODEL.is_file():
        raise sweep.SweepError(f"{MODEL}: no spiral model; make models first")
    header = ngspice.header(corner) + f".include {MODEL}\n"
    deck = sweep.read(DECK)
    frequencies = {}
    for name, netlist in (("extracted", extracted), ("schematic", schematic)):
        ngspice.run(sweep.compose(deck, header, netlist, sweep.Case(name)), Path(folder) / name, name="osc")
        frequencies[name] = pexshift.late_frequency(Path(folder) / name / "osc.raw", WINDOW, FLOOR)
    return frequencies["schematic"], frequencies["extracted"], pexshift.shift_pct(frequencies["extracted"],
                                                                                frequencies["schematic"])


ENABLE = re.compile(r"(?m)^Ven .*$")
OPTION = re.compile(r"(?m)^\.option .*$")


def statements(deck):
    text = OPTION.sub("", ENABLE.sub("", TRAN.sub("", deck)))
    return [line for line in text.splitlines()[1:] if line.strip() and not line.startswith("*")]


def test_deck_is_the_osc_deck_cut_short_and_enabled():
    osc, short = (BENCHES / "osc.sp").read_text(), DECK.read_text()
    assert statements(osc) == statements(short)
    assert ENABLE.findall(short) == ["Ven en 0 {vdd}"]
    assert OPTION.findall(short) == [".option itl1=5000 itl6=500"]
    assert TRAN.findall(osc) == ["tran 40p 700n 0 40p"]
    assert TRAN.findall(short) == ["tran 40p 251n 0 40p"]


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="none.spice: cannot be read"):
        block_shift(tmp_path / "none.spice", SCHEMATIC, tmp_path)


def test_the_schematic_is_no_extraction(tmp_path):
    with pytest.raises(pexshift.ShiftError, match="schematic's own cells"):
        block_shift(SCHEMATIC, SCHEMATIC, tmp_path)
    assert not any(tmp_path.iterdir())


def test_extracted_block_frequency_at_tt(tmp_path):
    schematic, extracted, shift = block_shift(EXTRACTED, SCHEMATIC, tmp_path)
    assert shift <= LIMIT, (f"the extracted block runs at {extracted:.5f} GHz against {schematic:.5f} GHz, "
                            f"{shift:.3f} % (limit {LIMIT:g} %)")
