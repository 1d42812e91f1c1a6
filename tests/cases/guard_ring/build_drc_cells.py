"""Write the guard rings that the kit's DRC and LVS are run on."""

import sys
from pathlib import Path

from caplib.primitives.guard_ring import guard_ring

CASES = [
    ("ring_ptap_small", "ptap", "vss", (0.0, 0.0, 20.0, 10.0)),
    ("ring_ntap_small", "ntap", "vdd", (0.0, 0.0, 20.0, 10.0)),
    ("ring_ptap_large", "ptap", "vss", (0.0, 0.0, 300.0, 300.0)),
    ("ring_ntap_large", "ntap", "vdd", (0.0, 0.0, 300.0, 300.0)),
]


def main(build):
    for name, kind, net, box in CASES:
        view = guard_ring(name, box, kind=kind, net=net)
        view.write(build)
        print(name, view.params["width"], view.params["contacts"])


if __name__ == "__main__":
    main(Path(sys.argv[1]))
