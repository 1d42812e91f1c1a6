"""Inductance, resistance and oxide capacitance of the octagonal TopMetal2 spiral."""

import math
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import jinja2

from caplib import tech

MU0 = 4e-7 * math.pi        # H/m
UM = 1e-6
REFERENCE_C = 27.0          # temperature of the sheet resistance

# current-sheet coefficients c1..c4, Mohan et al., IEEE JSSC 34(10), 1999, Table II
SHEET_COEFFICIENTS = {
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagon": (1.09, 2.23, 0.00, 0.17),
    "octagon": (1.07, 2.29, 0.00, 0.19),
    "circle": (1.00, 2.46, 0.00, 0.20),
}

# The halves are interwound on every turn and share most of their flux. The value is
# the Greenhouse sum over the two drawn halves of the nominal spiral (n 5, w 6, s 2.1,
# d 173), port leads included.
COUPLING = 0.75

# The generator draws the marker this far beyond the outer turn, and the TopMetal1 port
# leads run from the marker's edge to the innermost turn.
MARGIN = 30.0               # um

TEMPLATE = Path(__file__).parent / "templates" / "inductor3.spice.j2"


def current_sheet(turns, average_um, fill, shape="octagon"):
    """Mohan current-sheet inductance in H."""
    c1, c2, c3, c4 = SHEET_COEFFICIENTS[shape]
    return (MU0 * turns ** 2 * average_um * UM * c1 / 2
            * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2))


def _size(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return float(value)


def _temperature(value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"temperature must be a finite number, got {value!r}")
    if value <= -273.15:
        raise ValueError(f"temperature {value} C is below absolute zero")
    return float(value)


@dataclass(frozen=True)
class Spiral:
    turns: int
    width: float            # um
    space: float            # um
    inner: float            # um, flat to flat at the inner edge of the innermost turn

    def __post_init__(self):
        if isinstance(self.turns, bool) or not isinstance(self.turns, Integral):
            raise ValueError(f"turns must be a whole number, got {self.turns!r}")
        if self.turns < 1:
            raise ValueError(f"turns must be at least 1, got {self.turns}")
        object.__setattr__(self, "turns", int(self.turns))
        object.__setattr__(self, "width", _size(self.width, "width"))
        object.__setattr__(self, "space", _size(self.space, "space"))
        object.__setattr__(self, "inner", _size(self.inner, "inner diameter"))

    # GEOMETRY, um
    @property
    def outer(self):
        return self.inner + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.space

    @property
    def average(self):
        return (self.inner + self.outer) / 2

    @property
    def fill(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def length(self):
        """Centre-line length of the turns drawn as closed regular octagons."""
        return 8 * math.tan(math.pi / 8) * self.turns * self.average

    @property
    def lead_length(self):
        """Centre-line length of one TopMetal1 port lead, marker edge to the innermost turn.

        With an odd number of turns the innermost turn opens at the far side, so the
        leads also cross the spiral's hole.
        """
        return self.lead_single + self.lead_strapped

    @property
    def lead_single(self):
        """Part of a lead in TopMetal1 alone, from the marker's edge."""
        pitch = self.width + self.space
        lead = MARGIN + (self.turns - 1) * pitch + self.width / 2
        if self.turns % 2:
            lead += self.space + self.width
        return lead

    @property
    def lead_strapped(self):
        """Part of a lead across the hole, where TopMetal2 runs over the TopMetal1."""
        return self.inner - self.space if self.turns % 2 else 0.0

    # ELEMENTS, SI
    @property
    def inductance(self):
        return current_sheet(self.turns, self.average, self.fill)

    @property
    def half_inductance(self):
        """Each half of the centre-tapped model, so the halves in series give inductance."""
        return self.inductance / (2 * (1 + COUPLING))

    def turn_resistance(self, temperature=REFERENCE_C):
        drift = 1 + tech.TM2_TC1 * (_temperature(temperature) - REFERENCE_C)
        return tech.TM2_SHEET_OHM * self.length / self.width * drift

    def lead_resistance(self, temperature=REFERENCE_C):
        """Both port leads together."""
        warmer = _temperature(temperature) - REFERENCE_C
        lower = tech.TM1_SHEET_OHM * (1 + tech.TM1_TC1 * warmer)
        upper = tech.TM2_SHEET_OHM * (1 + tech.TM2_TC1 * warmer)
        strapped = lower * upper / (lower + upper)
        return 2 * (lower * self.lead_single + strapped * self.lead_strapped) / self.width

    def resistance(self, temperature=REFERENCE_C):
        return self.turn_resistance(temperature) + self.lead_resistance(temperature)

    @property
    def turn_capacitance(self):
        area = self.length * self.width * UM ** 2
        return tech.OXIDE_EPS_R * tech.EPS0 * area / (tech.TM2_OXIDE_UM * UM)

    @property
    def lead_capacitance(self):
        """Both port leads together."""
        area = 2 * self.lead_length * self.width * UM ** 2
        return tech.OXIDE_EPS_R * tech.EPS0 * area / (tech.TM1_OXIDE_UM * UM)

    @property
    def oxide_capacitance(self):
        return self.turn_capacitance + self.lead_capacitance

    def quality_factor(self, frequency, temperature=REFERENCE_C):
        """omega L / R, the series coil alone."""
        frequency = _size(frequency, "frequency")
        return 2 * math.pi * frequency * self.inductance / self.resistance(temperature)

    def differential_impedance(self, frequency, temperature=REFERENCE_C):
        """Impedance from LA to LB with LC open and the substrate grounded, as the model draws it.

        The oxide capacitance of each side sits at its port, so the two halves to the
        substrate are in series across the coil.
        """
        omega = 2 * math.pi * _size(frequency, "frequency")
        coil = self.resistance(temperature) + 1j * omega * self.inductance
        oxide = 2 / (1j * omega * self.oxide_capacitance / 2)
        return coil * oxide / (coil + oxide)

    def differential_quality(self, frequency, temperature=REFERENCE_C):
        """Im Z / Re Z from LA to LB, the Q the oscillator's start-up gain is defined with."""
        impedance = self.differential_impedance(frequency, temperature)
        return impedance.imag / impedance.real


# SPICE MODEL

def subckt_text():
    """The inductor3 subcircuit, element values as .param expressions of w, s, d, nr_r."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATE.parent),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    c1, c2, c3, c4 = SHEET_COEFFICIENTS["octagon"]
    return environment.get_template(TEMPLATE.name).render(
        c1=c1, c2=c2, c3=c3, c4=c4, coupling=COUPLING, reference=REFERENCE_C,
        mu0=MU0, octant_tan=math.tan(math.pi / 8),
        sheet=tech.TM2_SHEET_OHM, tc1=tech.TM2_TC1, oxide=tech.TM2_OXIDE_UM * UM,
        lead_sheet=tech.TM1_SHEET_OHM, lead_tc1=tech.TM1_TC1, lead_oxide=tech.TM1_OXIDE_UM * UM,
        margin=MARGIN * UM,
        eps_r=tech.OXIDE_EPS_R, eps0=tech.EPS0)


def write_subckt(path):
    path = Path(path)
    path.write_text(subckt_text())
    return path


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        sys.exit("usage: python -m caplib.spiral_model OUT.spice")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    write_subckt(sys.argv[1])
