# Run by KLayout (klayout -zz -r) with requests=JSON and folder=DIR given by -rd.
import json
import sys
from pathlib import Path

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


def say(text):
    print(text)
    sys.stdout.flush()


def produce(library, request, folder):
    device, params, key = request["device"], request["params"], request["key"]
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        return f"{LIBRARY} has no PCell {device!r}"

    declared = {parameter.name: parameter for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - set(declared))
    if unknown:
        return f"{device} has no parameter {', '.join(unknown)} (it takes {', '.join(declared)})"

    # Integer parameters such as Nx and ng must reach the PCell as numbers.
    values = {}
    for name, text in params.items():
        if isinstance(declared[name].default, int):
            try:
                values[name] = int(text)
            except ValueError:
                return f"{device} parameter {name} must be a whole number, not {text!r}"
        else:
            values[name] = text

    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    cell = layout.create_cell(device, LIBRARY, values)
    if cell is None:
        return f"{LIBRARY} could not place {device}"
    flat = layout.create_cell(key)
    flat.copy_tree(cell)
    flat.flatten(-1, True)
    if flat.bbox().empty():
        return f"{device} drew nothing for {params}"
    options = pya.SaveLayoutOptions()
    options.select_cell(flat.cell_index())
    layout.write(str(Path(folder) / f"{key}.gds"), options)
    return None


def main():
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        say(f"@@fatal KLayout has no library {LIBRARY}; is KLAYOUT_PATH the kit's klayout folder?")
        return
    requests = json.loads(Path(requests_file).read_text())
    for request in requests:
        say(f"@@begin {request['key']}")
        try:
            error = produce(library, request, folder)
        except Exception as exception:
            error = f"{type(exception).__name__}: {exception}"
        say(f"@@error {request['key']} {error}" if error else f"@@end {request['key']}")


main()
