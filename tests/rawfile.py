from pathlib import Path

import numpy as np


def write_raw(path, time, vectors):
    """An ngspice binary raw file of one transient plot, every value a little-endian double."""
    names = ["time", *vectors]
    kinds = ["time"] + ["current" if "#branch" in name or name.startswith("i(") else "voltage"
                        for name in vectors]
    header = ("Title: caplib synthetic run\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(time)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\t{kind}\n" for index, (name, kind) in enumerate(zip(names, kinds)))
              + "Binary:\n")
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    Path(path).write_bytes(header.encode("ascii") + data.tobytes())
    return path
