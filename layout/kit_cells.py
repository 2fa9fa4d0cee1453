import os
import sys

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layers of the kit's two-terminal inductor device, as its LVS deck reads them
IND, IND_PIN, IND_TEXT, TEXT = (27, 0), (27, 2), (27, 25), (63, 0)


def um(value):
    return int(round(float(value) * 1000))


def segment(layout, name, width, points):
    """IND over a TopMetal2 path drawn elsewhere, a pin across each end, and the device's name.

    The deck measures d from the edges of the line's bounding box that no pin touches, and s
    between facing edges. So the marker reaches 5 nm past each end but for a notch as wide as
    the pin, which keeps the pin off the box: d is then twice the centre-line length, and s the
    notch's width.
    """
    cell = layout.create_cell(name)
    half = um(width) / 2
    corners = [(um(x), um(y)) for x, y in zip(points[::2], points[1::2])]
    legs = list(zip(corners, corners[1:]))
    marker, notches = db.Region(), db.Region()
    for k, ((x1, y1), (x2, y2)) in enumerate(legs):
        grow1 = half if k > 0 else 5
        grow2 = half if k < len(legs) - 1 else 5
        if y1 == y2:
            sign = 1 if x2 > x1 else -1
            marker.insert(db.Box(x1 - sign * grow1, y1 - half, x2 + sign * grow2, y1 + half))
        else:
            sign = 1 if y2 > y1 else -1
            marker.insert(db.Box(x1 - half, y1 - sign * grow1, x1 + half, y2 + sign * grow2))

    # pins straddle each end and stay 1 um inside the line's sides
    ends = [(corners[0], corners[1], "LA"), (corners[-1], corners[-2], "LB")]
    for (x, y), (xn, yn), text in ends:
        step = 1000 if xn > x or yn > y else -1000
        if y == yn:
            pin = db.Box(x - 1000, y - half + 1000, x + 1000, y + half - 1000)
            notches.insert(db.Box(x, y - half + 1000, x - step // 200, y + half - 1000))
            inside = db.Point(x + step // 2, y)
        else:
            pin = db.Box(x - half + 1000, y - 1000, x + half - 1000, y + 1000)
            notches.insert(db.Box(x - half + 1000, y, x + half - 1000, y - step // 200))
            inside = db.Point(x, y + step // 2)
        cell.shapes(layout.layer(*IND_PIN)).insert(pin)
        cell.shapes(layout.layer(*IND_TEXT)).insert(db.Text(text, db.Trans(inside)))
    cell.shapes(layout.layer(*IND)).insert(marker.merged() - notches)
    (x1, y1), (x2, y2) = max(legs, key=lambda leg: abs(leg[1][0] - leg[0][0]) + abs(leg[1][1] - leg[0][1]))
    cell.shapes(layout.layer(*TEXT)).insert(db.Text("inductor2", db.Trans(db.Point((x1 + x2) // 2, (y1 + y2) // 2))))


def main(out, specs):
    layout = db.Layout()
    layout.dbu = 0.001
    for spec in specs:
        name, _, rest = spec.partition("=")
        pcell, *pairs = rest.split(":")
        params = dict(pair.split("=", 1) for pair in pairs)
        if pcell == "segment":
            points = [float(value) for value in params["points"].split(",")]
            if len(points) < 4 or len(points) % 2:
                sys.exit(f"kit_cells: {name} needs two or more points")
            segment(layout, name, params["w"], points)
            continue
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
