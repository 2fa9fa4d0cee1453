import os
import sys

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(out, specs):
    layout = db.Layout()
    layout.dbu = 0.001
    for spec in specs:
        name, _, rest = spec.partition("=")
        pcell, *pairs = rest.split(":")
        params = dict(pair.split("=", 1) for pair in pairs)
        params = {key: int(value) if value.isdigit() else value for key, value in params.items()}
        # one PCell at a time: IHP's PCells share module state
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            sys.exit(f"kit_cells: no PCell {pcell} in SG13_dev")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: kit_cells.py OUT.gds NAME=PCELL:KEY=VALUE:... ...")
    main(sys.argv[1], sys.argv[2:])
