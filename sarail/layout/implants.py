import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from sarail.layout.template import ROW
from sarail.tech import TechError, load_layers, load_rules

NAME = "sarail"
# Rule, implant, opposite implant.
RULES = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))
SHOWN = 3


class ImplantError(Exception):
    pass


class Item(NamedTuple):
    key: str
    failed: bool
    message: str


# LAYOUT
def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise ImplantError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantError(f"{path}: {len(tops)} top cells, where one is needed")
    return layout, tops[0]


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def rule_text(rule, implant, rules):
    return f"min. enclosure of diffusion or tap by {implant}: {rules[rule]:g} um"


# ENCLOSURE
def markers(layout, top, rule, implant, opposite, rules, layers, path):
    """Centres, in um, of the places where the implant encloses diffusion or tap by less than the rule.

    Butting edges are exempt, since Magic's bloat-or of each implant grows it by 0 towards the opposite implant's
    tap or diffusion. Such an edge of the diffusion in this implant lies on diffusion or tap of the opposite implant.
    """
    active = _region(layout, top, layers["diff.drawing"]) | _region(layout, top, layers["tap.drawing"])
    if active.is_empty():
        raise ImplantError(f"{path}: no diffusion or tap in {top.name}")
    own = _region(layout, top, layers[f"{implant}.drawing"])
    other = _region(layout, top, layers[f"{opposite}.drawing"])
    inside = (active & own).merged()
    butting = inside.edges() & (active & other).merged().edges()
    distance = round(rules[rule] / layout.dbu)
    found = []
    for pair in own.enclosing_check(inside, distance, False, db.Region.Euclidian).each():
        if (db.Edges([pair.second]) - butting).is_empty():
            continue
        centre = pair.bbox().to_dtype(layout.dbu).center()
        found.append((round(centre.x, 4), round(centre.y, 4)))
    return sorted(found, key=lambda point: (point[1], point[0]))


def _places(points, where=""):
    shown = [f"({x:g}, {y:g}){where}" for x, y in points[:SHOWN]]
    more = len(points) - SHOWN
    return ", ".join(shown) + (f" and {more} more" if more > 0 else "")


def _rule_items(path, rules, layers, key, where=""):
    layout, top = read_top(path)
    items = []
    for rule, implant, opposite in RULES:
        points = markers(layout, top, rule, implant, opposite, rules, layers, path)
        if points:
            message = f"{len(points)} of '{rule_text(rule, implant, rules)}' at {_places(points)}{where}"
        else:
            message = "no violation"
        items.append(Item(key(top.name, rule), bool(points), message))
    return items


def cell_items(path, rules, layers):
    return _rule_items(path, rules, layers, lambda cell, rule: f"{NAME}:drc:{cell}/{rule}")


def rows_items(path, rules, layers):
    key = lambda cell, rule: f"{NAME}:abutment:rows_{ROW.height:g}um/{rule}"
    return _rule_items(path, rules, layers, key, " of the array")


def routed_items(path, rules, layers):
    layout, top = read_top(path)
    parts = []
    for rule, implant, opposite in RULES:
        points = markers(layout, top, rule, implant, opposite, rules, layers, path)
        if points:
            parts.append(f"{rule}: {len(points)} of '{rule_text(rule, implant, rules)}' at {_places(points, f' in {top.name}')}")
    message = "; ".join(parts) if parts else f"no implant enclosure violation in {top.name}"
    return [Item(f"{NAME}:routed:drc/KLayout", bool(parts), message)]


# KNOWN ISSUES
def read_known(path):
    path = Path(path)
    if not path.is_file():
        raise ImplantError(f"{path}: no known-issues list")
    known = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise ImplantError(f"{path}:{number}: a row needs a name and a reason: {line.strip()!r}")
        if fields[0] in known:
            raise ImplantError(f"{path}:{number}: {fields[0]} is listed twice")
        known[fields[0]] = fields[1].strip()
    return known


def verdict(items, known):
    """Lines to print and the number of problems: failures not listed, and listed rows under which nothing fails."""
    lines, problems = [], 0
    for item in items:
        if item.failed and item.key in known:
            lines.append(f"known {item.key}: {item.message} [known: {known[item.key]}]")
        elif item.failed:
            lines.append(f"FAIL  {item.key}: {item.message}")
            problems += 1
        elif item.key in known:
            lines.append(f"FAIL  {item.key}: listed as a known issue, but nothing fails under it")
            problems += 1
        else:
            lines.append(f"pass  {item.key}: {item.message}")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sarail.layout.implants")
    parser.add_argument("--cells", nargs="*", default=[], help="cell GDS files")
    parser.add_argument("--rows", help="the abutment array that signoff lays, abutment/placed.gds")
    parser.add_argument("--routed", help="the routed block's GDS")
    parser.add_argument("--known", required=True, help="the known-issues list")
    args = parser.parse_args(argv)
    if not (args.cells or args.rows or args.routed):
        parser.error("give --cells, --rows or --routed")
    try:
        rules, layers = load_rules(), load_layers()
        known = read_known(args.known)
        items = []
        for path in args.cells:
            items += cell_items(path, rules, layers)
        if args.rows:
            items += rows_items(args.rows, rules, layers)
        if args.routed:
            items += routed_items(args.routed, rules, layers)
    except (ImplantError, TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    lines, problems = verdict(items, known)
    print("\n".join(lines))
    failed = sum(item.failed for item in items)
    print(f"implant enclosure: {len(items)} items, {failed} failed, {problems} not on the known-issues list")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
