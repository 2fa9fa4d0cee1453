"""Spaces beside wide metal lines in a drawn cell, for the kit's rules that ask more room there.

Each rule asks a least space beside a line wider than some width, over a parallel run
longer than some length:

    M1.e    Metal1              0.22 um beside a line over 0.3 um, run over 1 um
    M1.f    Metal1              0.60 um beside a line over 10 um, run over 10 um
    Mn.e    Metal2 to Metal5    0.24 um beside a line over 0.39 um, run over 1 um
    Mn.f    Metal2 to Metal5    0.60 um beside a line over 10 um, run over 10 um
    TM2.bR  TopMetal2           5.0 um beside a line over 5 um, run over 50 um,
                                the line's part under the inductor marker left out

The kit's KLayout deck, which the sign-off runs, measures each metal against its own
wide part; where both sides of a gap are wide, the wide part's edges lie on the metal's
own and shield the gap, and the deck reports nothing. This check stands in for these
rules.

The wide part of a metal is what survives shrinking it by half the width and growing it
back. The check measures from the metal's edges that bound a wide part to every edge of
the same metal, notches inside one shape included, and takes the run as the edges'
projection on each other.
"""

import argparse
import os
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
# (rule, metal, least space, width over which a line is wide, run over which the space counts), um
RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.60, 10.0, 10.0)]
RULES += [(f"M{n}.{letter}", f"Metal{n}", space, wide, run)
          for n in (2, 3, 4, 5) for letter, space, wide, run in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))]
RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
# as in the kit's deck, TopMetal2 under the inductor marker (IND) is never the wide side
NOT_WIDE_UNDER = {"TM2.bR": (27, 0)}


def read_top(path, cell=None):
    """The layout and the named (or only top) cell of a GDS file; a missing or unreadable file raises."""
    if not os.path.isfile(path):
        raise OSError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from exc
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells; name one")
    return layout, tops[0]


def wide_spaces(layout, top, rules=RULES):
    """Every space under a rule's least space beside a line over its width, over a run over its length.

    Returns a list of (rule, metal, space_um, x_um, y_um, run_um), least space first; x and y
    are the middle of the gap.
    """
    dbu = layout.dbu
    found = []
    indices = [layout.find_layer(*layer) for layer in METALS.values()]
    if all(index is None or top.bbox_per_layer(index).empty() for index in indices):
        raise ValueError(f"cell {top.name} has none of {', '.join(METALS)}")
    for rule, metal_name, space_um, wide_um, run_um in rules:
        index = layout.find_layer(*METALS[metal_name])
        if index is None:
            continue
        space, half, run = round(space_um / dbu), round(wide_um / 2 / dbu), round(run_um / dbu)
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        candidate = metal
        if rule in NOT_WIDE_UNDER:
            marker = layout.find_layer(*NOT_WIDE_UNDER[rule])
            if marker is not None:
                candidate = metal - db.Region(top.begin_shapes_rec(marker))
        wide = candidate.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        edges = metal.edges()
        # the metal's own edges where they bound a wide part
        wide_edges = edges & wide.edges()
        # a run of exactly the rule's length is allowed, so the least projection counted is one grid step more
        pairs = wide_edges.separation_check(edges, space, False, db.Metrics.Projection, None, run + 1, None)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:  # a gap between two wide parts is found from both sides
                continue
            seen.add(key)
            length = min(pair.first.length(), pair.second.length()) * dbu
            centre = box.center()
            found.append((rule, metal_name, pair.distance() * dbu, centre.x * dbu, centre.y * dbu, length))
    return sorted(found, key=lambda item: (item[2], item[0], item[3], item[4]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, top = read_top(args.gds, args.cell)
        found = wide_spaces(layout, top)
    except (OSError, ValueError) as exc:
        print(f"widespace failed: {exc}", file=sys.stderr)
        return 1
    asks = {rule: (space, wide) for rule, _, space, wide, _ in RULES}
    for rule, metal, gap, x, y, length in found:
        space, wide = asks[rule]
        print(f"{top.name}: {rule} {metal}: {gap:.3f} um beside a line over {wide:g} um wide, "
              f"run {length:.2f} um, at ({x:.3f}, {y:.3f}); the rule asks {space:.2f} um")
    print(f"wide_space_errors = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
