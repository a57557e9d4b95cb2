import argparse
import os
import sys
from pathlib import Path

from sarail.layout.access import AccessError, read_macro
from sarail.layout.template import ROW
from sarail.tech import TechError, load_rules


def kit_lef():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


# Compare in whole picometres, so that a shape exactly at the spacing counts as clear.
def _picometres(value):
    return round(value * 1_000_000)


def free_tracks(macro, rules=None, row=ROW):
    """Heights of the horizontal met1 routing tracks that a minimum-width wire can take across the macro.

    The wire runs the whole width and must keep the met1 spacing from every met1 shape of the macro,
    pins, rails and obstructions alike.
    """
    rules = rules or load_rules()
    if macro.size is None:
        raise AccessError(f"{macro.path}: MACRO {macro.name} has no SIZE")
    width, height = (_picometres(value) for value in macro.size)
    shift_x, shift_y = (_picometres(value) for value in macro.origin)
    wire, spacing = _picometres(rules["m1.1"]), _picometres(rules["m1.2"])
    offset, pitch = _picometres(row.met1_track_offset), _picometres(row.met1_track_pitch)

    # PLACED SHAPES, DOUBLED
    # Doubling every coordinate puts the wire's edges, half a width from its centre, on whole numbers.
    rects = [rect for pin in macro.pins.values() for rect in pin.rects] + macro.obstructions
    shapes = []
    for layer, x0, y0, x1, y1, _ in rects:
        if layer == "met1":
            shapes.append((
                2 * (_picometres(x0) + shift_x), 2 * (_picometres(y0) + shift_y),
                2 * (_picometres(x1) + shift_x), 2 * (_picometres(y1) + shift_y),
            ))

    free = []
    for centre in range(offset, height + 1, pitch):
        low, high = 2 * centre - wire, 2 * centre + wire
        clear = True
        for x0, y0, x1, y1 in shapes:
            across = max(0, x0 - 2 * width, -x1)
            along = max(0, y0 - high, low - y1)
            if across * across + along * along < (2 * spacing) ** 2:
                clear = False
                break
        if clear:
            free.append(centre / 1_000_000)
    return free


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sarail.layout.tracks",
        description="Count the horizontal met1 routing tracks that cross a cell, read from its LEF.",
    )
    parser.add_argument("lef", type=Path)
    parser.add_argument("--macro", help="the macro to read, needed when the file holds more than one")
    arguments = parser.parse_args(argv)
    try:
        macro = read_macro(arguments.lef, arguments.macro)
        tracks = free_tracks(macro)
    except (AccessError, TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    line = f"{macro.name}: {len(tracks)} free met1 tracks"
    if tracks:
        line += ", at y = " + ", ".join(f"{track:g}" for track in tracks) + " um"
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
