import re
import tomllib
from pathlib import Path

import jinja2
import pytest

from caplib import ngspice
from caplib.build import views

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "colpitts.toml"
LIMITS = ROOT / "signoff" / "colpitts.limits.toml"

DROP_WINDOW = (0.097, 0.103)    # V at tt
RAIL_VOLT = 0.02                # disabled nodes, from vss or vdd
IMPEDANCE_OHM = 200.0
UNIT_AMP = (3.0e-6, 8.0e-6)     # every line at every corner
CORNERS = ("tt", "slow_hot", "fast_cold")

NODE = re.compile(r"(?m)^([a-z_][\w.]*) = (\S+)$")

BENCH = """colpitts_bias bench
Vdd vdd 0 {vdd}
Ven en 0 {en}
Venb enb 0 {vdd-en}
Xb vdd 0 en enb vbias pptat pctat nptat nctat colpitts_bias
XLP lp pptat vdd vdd sg13_lv_pmos w=4u l=1u ng=1
VLP lp 0 0.6
XLC lc pctat vdd vdd sg13_lv_pmos w=4u l=1u ng=1
VLC lc 0 0.6
XLN ln nptat 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
VLN vdd ln 0
XLK lk nctat 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
VLK vdd lk 0
Rload vbias 0 {(vdd-0.1)/10u}
.param en=1.2
"""


def render(table):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "caplib" / "templates")),
                                     undefined=jinja2.StrictUndefined)
    return environment.get_template("colpitts_bias.spice.j2").render(bias=table)


def bias_table(path=DESIGN):
    return tomllib.loads(Path(path).read_text())["bias"]


@pytest.fixture(scope="module")
def strings(tmp_path_factory):
    # Only the bias section's strings are drawn, to keep the fixture short.
    text = DESIGN.read_text()
    start = text.index("[[cell]]\nname = \"bias_")
    end = text.index("# DETECTOR")
    folder = tmp_path_factory.mktemp("bias")
    design = folder / "bias.toml"
    design.write_text('kit = "ihp-sg13g2"\n' + text[start:end])
    for view in views(design):
        view.write(folder)
    return sorted((folder / "spice").glob("bias_*.spice"))


def simulate(strings, folder, netlist, control, corner="tt", enabled=True):
    corner = ngspice.corner_named(LIMITS, corner)
    (folder / "colpitts_bias.spice").write_text(netlist)
    deck = BENCH + control
    params = {"en": corner.vdd if enabled else 0}
    text = ngspice.compose(deck, corner, [*strings, folder / "colpitts_bias.spice"], params)
    return ngspice.run(text, folder)


# CHECKS
def drop(strings, folder, netlist):
    output = simulate(strings, folder, netlist,
                      ".control\nop\nlet drop = v(vdd) - v(vbias)\nprint drop\n.endc\n.end\n")
    return ngspice.figure(output, "drop")


def unit_currents(strings, folder, netlist, corner):
    control = """.control
op
let pptat_unit = -i(vlp)
let pctat_unit = -i(vlc)
let nptat_unit = i(vln)
let nctat_unit = i(vlk)
print pptat_unit pctat_unit nptat_unit nctat_unit
.endc
.end
"""
    output = simulate(strings, folder, netlist, control, corner)
    return {line: ngspice.figure(output, f"{line}_unit") for line in ("pptat", "pctat", "nptat", "nctat")}


def check_units(currents):
    low, high = UNIT_AMP
    off = {line: value for line, value in currents.items() if not low <= abs(value) <= high}
    if off:
        raise AssertionError(f"unit currents outside {low * 1e6:g} to {high * 1e6:g} uA: {off}")


def check_drop(value):
    if not DROP_WINDOW[0] <= value <= DROP_WINDOW[1]:
        raise AssertionError(f"vbias drop {value * 1e3:.2f} mV is outside {DROP_WINDOW[0] * 1e3:g} "
                             f"to {DROP_WINDOW[1] * 1e3:g} mV")


def disabled_nodes(strings, folder, netlist):
    output = simulate(strings, folder, netlist, ".control\nop\nprint all\n.endc\n.end\n", enabled=False)
    found = {name: float(value) for name, value in NODE.findall(output)
             if name in ("vbias", "pptat", "pctat", "nptat", "nctat", "enb")
             or (name.startswith("xb.") and name.count(".") == 1)}
    if len(found) < 10:
        raise ngspice.NgspiceError(f"only {len(found)} node voltages in the disabled operating point")
    return found


def check_rails(nodes, vdd):
    off = {name: value for name, value in nodes.items()
           if abs(value) > RAIL_VOLT and abs(value - vdd) > RAIL_VOLT}
    if off:
        raise AssertionError(f"nodes off their rails with en low: {off}")
    for name, rail in (("vbias", 0.0), ("nptat", 0.0), ("nctat", 0.0), ("pptat", vdd), ("pctat", vdd)):
        if abs(nodes[name] - rail) > RAIL_VOLT:
            raise AssertionError(f"{name} is at {nodes[name]:.3f} V with en low, not at {rail:g} V")


def impedance(strings, folder, netlist):
    control = """Iac 0 vbias dc 0 ac 1
.control
ac dec 20 1meg 101meg
let z = mag(v(vbias))
meas ac z1 find z at=1meg
meas ac z10 find z at=10meg
meas ac z100 find z at=100meg
.endc
.end
"""
    output = simulate(strings, folder, netlist, control)
    return {frequency: ngspice.figure(output, f"z{frequency}") for frequency in (1, 10, 100)}


def check_impedance(values):
    high = {frequency: value for frequency, value in values.items() if not value < IMPEDANCE_OHM}
    if high:
        raise AssertionError(f"|Z(vbias)| over {IMPEDANCE_OHM:g} Ohm at (MHz: Ohm) {high}")


# TESTS
def test_template_ports():
    text = render(bias_table())
    assert text.splitlines()[0] == ".subckt colpitts_bias vdd vss en enb vbias pptat pctat nptat nctat"
    assert text.rstrip().endswith(".ends colpitts_bias")
    assert not re.search(r"(?m)^[RCLIVEGFHB]\w*\s", text)


@pytest.mark.parametrize("key", ["pass_w", "ptat_instances", "output_cap_m"])
def test_a_missing_key_fails_the_render(key):
    table = bias_table()
    del table[key]
    with pytest.raises(jinja2.UndefinedError, match=key):
        render(table)


def test_drop_at_tt(strings, tmp_path):
    check_drop(drop(strings, tmp_path, render(bias_table())))


def test_drop_through_a_weak_switch_fails(strings, tmp_path):
    netlist = render(bias_table() | {"string_switch_w": 0.15, "string_switch_l": 20.0})
    with pytest.raises(AssertionError, match="vbias drop"):
        check_drop(drop(strings, tmp_path, netlist))


@pytest.mark.parametrize("value", [0.0969, 0.1031])
def test_drop_just_outside_fails(value):
    with pytest.raises(AssertionError):
        check_drop(value)


@pytest.mark.parametrize("corner", CORNERS)
def test_enabled_units_at_every_corner(strings, tmp_path, corner):
    check_units(unit_currents(strings, tmp_path, render(bias_table()), corner))


def test_a_missing_ctat_feed_fails(strings, tmp_path):
    netlist = "\n".join(line for line in render(bias_table()).splitlines() if not line.startswith("XMC2 "))
    with pytest.raises(AssertionError, match="pctat"):
        check_units(unit_currents(strings, tmp_path, netlist, "tt"))


def test_a_garbled_netlist_fails(strings, tmp_path):
    netlist = render(bias_table()).replace("XMP1 pptat pptat vdd vdd", "XMP1 pptat pptat vdd")
    with pytest.raises(ngspice.NgspiceError):
        unit_currents(strings, tmp_path, netlist, "tt")


@pytest.mark.parametrize("currents", [
    {"pptat": 5e-6, "pctat": 5e-6, "nptat": 2.9e-6, "nctat": 5e-6},
    {"pptat": 5e-6, "pctat": 8.1e-6, "nptat": 5e-6, "nctat": 5e-6},
])
def test_units_just_outside_fail(currents):
    with pytest.raises(AssertionError, match="unit currents"):
        check_units(currents)


def test_disabled_nodes_at_their_rails(strings, tmp_path):
    check_rails(disabled_nodes(strings, tmp_path, render(bias_table())), 1.2)


def test_a_missing_pulldown_fails(strings, tmp_path):
    netlist = "\n".join(line for line in render(bias_table()).splitlines() if not line.startswith("XMDN "))
    with pytest.raises(AssertionError, match="off their rails"):
        check_rails(disabled_nodes(strings, tmp_path, netlist), 1.2)


def test_rails_check_names_the_line():
    nodes = {name: 0.0 for name in ("vbias", "nptat", "nctat", "enb")} | {"pptat": 1.2, "pctat": 0.0}
    with pytest.raises(AssertionError, match="pctat"):
        check_rails(nodes, 1.2)


def test_impedance_at_tt(strings, tmp_path):
    check_impedance(impedance(strings, tmp_path, render(bias_table())))


def test_impedance_with_little_decoupling_fails(strings, tmp_path):
    netlist = render(bias_table() | {"output_cap_m": 1})
    with pytest.raises(AssertionError, match="over"):
        check_impedance(impedance(strings, tmp_path, netlist))


@pytest.mark.parametrize("values", [{1: 150.0, 10: 201.0, 100: 50.0}, {1: 201.0, 10: 150.0, 100: 50.0}])
def test_impedance_check_finds_either_frequency(values):
    with pytest.raises(AssertionError, match="over"):
        check_impedance(values)
