"""Wide-line spacing rules of the kit's metals on a GDS: M1.e, M1.f, Mn.e and Mn.f (Metal2 to Metal5)
and TM2.bR.

Each rule asks for a larger space where at least one of two lines is wider than a width and the
two run side by side for more than a length. The kit's KLayout deck, which signoff's drc runs, takes
each as the separation between a metal and its own wide part, and that finds no pair in which both
lines are wide. This check takes every space under the rule's figure over a longer run and keeps the
pairs with a wide line on either side. The figures come from the kit's rule table.

usage: wide_space.py GDS [CELL]     exit 1 on any pair, 2 when the check cannot run
"""
import json
import os
import sys

import klayout.db as db

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rule name, GDS layer, key of its figures in the kit's table
RULES = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")] \
    + [(f"M{n}.{k}", (layer, 0), f"Mn_{k}") for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
       for k in ("e", "f")] \
    + [("TM2.bR", (134, 0), "TM2_bR")]


class CheckError(Exception):
    pass


def rule_figures(pdk_root):
    path = os.path.join(pdk_root, TABLE)
    try:
        with open(path) as f:
            table = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError) as err:
        raise CheckError(f"cannot read the kit's rule table {path}: {err}")
    figures = []
    for name, layer, key in RULES:
        try:
            space, width, run = (float(table[k]) for k in (key, key + "_w", key + "_cr"))
        except (KeyError, ValueError) as err:
            raise CheckError(f"the kit's rule table has no figure for {name}: {err}")
        figures.append((name, layer, space, width, run))
    return figures


def pairs(metal, space, width, run, dbu):
    """Edge pairs of one metal closer than space over a run longer than run, a line on either side
    wider than width (the deck's own test of width: what survives shrinking and growing by width/2)."""
    d = lambda um: int(round(um / dbu))
    close = metal.space_check(d(space), False, db.Metrics.Euclidian, None, d(run) + 1, None)
    if close.is_empty():
        return []
    wide = metal.sized(-d(width / 2)).sized(d(width / 2))
    rims = wide.edges()
    found = []
    for pair in close.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & rims).is_empty():
                found.append(pair)
                break
    return found


def check(path, cell_name, figures):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CheckError(f"cannot read {path}: {err}")
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    results = []
    for name, (number, datatype), space, width, run in figures:
        index = layout.find_layer(number, datatype)
        metal = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        results.append((name, space, width, run, pairs(metal, space, width, run, layout.dbu)))
    return results, layout.dbu


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1])
        return 2
    try:
        figures = rule_figures(os.environ.get("PDK_ROOT", "/opt/pdk"))
        results, dbu = check(argv[1], argv[2] if len(argv) > 2 else None, figures)
    except CheckError as err:
        print(f"wide_space: {err}")
        return 2
    bad = 0
    for name, space, width, run, found in results:
        print(f"wide_space: {name} (space {space:g} um beside a line over {width:g} um, run over {run:g} um):"
              f" {len(found)} pairs")
        for pair in found[:10]:
            box = pair.bbox()
            print(f"    at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}), "
                  f"{pair.distance() * dbu:.3f} um apart")
        bad += len(found)
    print(f"wide_space: {argv[1]}: {'FAIL, ' + str(bad) + ' pairs' if bad else 'pass'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
