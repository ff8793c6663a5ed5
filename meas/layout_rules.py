"""Two of the kit's layout rules, measured on a drawn GDS as the kit's rule text reads.

- LU.b: each part of N+Activ outside NWell lies within 20.0 um of a substrate tie, taken here as
  p+ Activ (Activ under pSD) outside NWell with a contact on it. The distance is Euclidean, with
  each tie grown by an inscribed 256-gon, so that a point counts as covered only when it is nearer.
- M1.f to M5.f: where a line is wider than 10.0 um, another shape of its metal that runs beside it
  for more than 10.0 um stands at least 0.6 um off. A space inside one joined shape (a notch) is
  not measured here.

The values come from the kit's rule table (sg13g2_tech_default.json). The sign-off's DRC, the kit's
KLayout deck, does not report every miss of these two rules, so the project measures them itself.
Each rule prints its count and the centres of its misses; LU.b also prints the largest distance
from N+Activ to its nearest tie. Exit status 1 on any miss or on an input that cannot be read.

Usage: layout_rules.py GDS [--top CELL] [--rules JSON]
"""

import argparse
import json
import math
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from band import MeasurementError  # noqa: E402

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Layer and datatype of the drawn layers
ACTIV, CONT, PSD, NWELL, NSD_BLOCK = (1, 0), (6, 0), (14, 0), (31, 0), (7, 21)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}

CIRCLE_POINTS = 256


def read_values(path):
    """The rule values that these checks use, in um, from the kit's rule table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing rule table {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{path}: no drc_rules table") from None
    names = ("LU_b", "M1_f", "M1_f_w", "M1_f_cr", "Mn_f", "Mn_f_w", "Mn_f_cr")
    values = {}
    for name in names:
        try:
            values[name] = float(table[name])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: no number for {name}") from None
        if not values[name] > 0:
            raise MeasurementError(f"{path}: {name} is {values[name]}, not a positive length")
    return values


def read_layout(path, top=None):
    """The layout and its top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MeasurementError(f"{path}: {len(tops)} top cells, name one with --top")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise MeasurementError(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    """The merged, flattened shapes of one layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def centres(layout, polygons):
    """The centres of a region's merged parts, in um, west to east then south to north."""
    points = [(p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu) for p in polygons.merged().each()]
    return sorted(points)


def grown(ties, radius):
    """The ties with every point within radius of them (radius in dbu), by an inscribed polygon."""
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return (ties.minkowski_sum(circle) + ties).merged()


def latch_up(layout, cell, reach):
    """LU.b: the parts of N+Activ outside NWell farther than reach (um) from a tie, and the largest distance."""
    activ, psd, nwell = region(layout, cell, ACTIV), region(layout, cell, PSD), region(layout, cell, NWELL)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT)).merged()
    if n_active.is_empty():
        raise MeasurementError("no N+Activ outside NWell to measure")
    if ties.is_empty():
        return n_active, math.inf
    misses = (n_active - grown(ties, to_dbu(layout, reach))).merged()

    # The largest distance, by halving between a radius that leaves a part out and one that does not
    low, high, left = 0, to_dbu(layout, reach), misses
    while left.count():
        low, high = high, 2 * high
        left = (n_active - grown(ties, high)).merged()
    while high - low > to_dbu(layout, 0.01):
        middle = (low + high) // 2
        if (n_active - grown(ties, middle)).merged().count():
            low = middle
        else:
            high = middle
    return misses, high * layout.dbu


def wide_space(layout, cell, layer, space, width, run):
    """Mn.f: where a line wider than width runs beside another shape over more than run, spaces below space."""
    metal = region(layout, cell, layer)
    polygons = list(metal.each())
    half = to_dbu(layout, width) // 2
    found = db.Region()
    for index, polygon in enumerate(polygons):
        wide = db.Region(polygon).sized(-half).sized(half)
        if wide.is_empty():
            continue
        near = db.Region(polygon).sized(to_dbu(layout, space))
        others = db.Region([other for k, other in enumerate(polygons) if k != index]).interacting(near)
        pairs = wide.separation_check(others, to_dbu(layout, space), False, db.Metrics.Euclidian,
                                      None, to_dbu(layout, run) + 1, None)
        found += pairs.polygons(1)
    return found.merged()


def measure(gds, top=None, rules=None):
    """Every rule's misses as (name, text, centres) and the largest tie distance in um."""
    if rules is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasurementError("PDK_ROOT is unset, so the kit's rule table cannot be found")
        rules = pathlib.Path(pdk) / RULES
    values = read_values(rules)
    layout, cell = read_layout(gds, top)
    results = []
    misses, farthest = latch_up(layout, cell, values["LU_b"])
    results.append(("LU.b", f"Max. space from each part of N+Activ outside NWell to a substrate tie is "
                            f"{values['LU_b']} um", centres(layout, misses)))
    for name, layer in METALS.items():
        key = "M1_f" if name == "M1" else "Mn_f"
        space, width, run = values[key], values[key + "_w"], values[key + "_cr"]
        spots = centres(layout, wide_space(layout, cell, layer, space, width, run))
        results.append((f"{name}.f", f"Min. space beside a line wider than {width} um, over a run of more than "
                                     f"{run} um, is {space} um", spots))
    return results, farthest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--rules")
    args = parser.parse_args(argv)
    try:
        results, farthest = measure(args.gds, args.top, args.rules)
    except MeasurementError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 1
    missed = 0
    for name, text, spots in results:
        places = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in spots[:3])
        more = f" and {len(spots) - 3} more" if len(spots) > 3 else ""
        print(f"{name}: {len(spots)} of '{text}'" + (f" at {places}{more}" if spots else ""))
        missed += len(spots)
    print(f"LU.b: largest distance from N+Activ outside NWell to a tie {farthest:.2f} um")
    print(f"layout rules: {missed} misses" if missed else "layout rules: no misses")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
