"""One SG13G2 PCell, flattened into a uniquely named cell of its own GDS file.

Runs under the Python that carries KLayout's module. The kit's PCells write <module>_pre.py into
TMPDIR, so every call must have a private one.
"""

import argparse
import json
import os
import sys


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("pcell: PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    return [python, os.path.join(python, "pycell4klayout-api", "source", "python")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", help="kit PCell name, such as pmos or via_stack")
    parser.add_argument("params", help="parameters as a JSON object")
    parser.add_argument("cell", help="name of the flattened cell")
    parser.add_argument("out", help="GDS file to write")
    args = parser.parse_args(argv)

    sys.path[:0] = kit_paths()
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(args.device, "SG13_dev", json.loads(args.params))
    if device is None:
        sys.exit(f"pcell: {args.device} is not in SG13_dev")

    # a bad parameter only logs an error, so an empty cell is the failure to catch
    cell = layout.create_cell(args.cell)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    cell.flatten(True)
    if cell.bbox().empty():
        sys.exit(f"pcell: {args.device} {args.params} drew nothing")

    layout.write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
