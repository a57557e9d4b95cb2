import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db

from sarail.characterise.arcs import arcs, holds
from sarail.files import write_text
from sarail.layout.access import AccessError, read_macro
from sarail.layout.tracks import free_tracks, kit_lef
from sarail.tech import TechError
from sarail.topology.loader import TopologyError, load
from sarail.topology.model import input_pins, is_legal, next_state
from sarail.views.liberty import LibertyError, read

GENERATOR = "python -m sarail.views.datasheet"
CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")
POINT = (1, 1)
PICOSECOND = 1e-12
FEMTOFARAD = 1e-15
FEMTOJOULE = 1e-15
PICOWATT = 1e-12
SPEC_ROWS = (
    ("hold_margin", "hold margin", "uA", "least DC current at the storage node that flips the held value"),
    ("invariant_errors", "invariant errors", "", "input completeness and hysteresis over the stimulus set"),
    ("partial_null_errors", "partial-NULL errors", "", "each held state 10 ns with 1 uA against it"),
)
HOLD_ROWS = ("hold_margin", "partial_null_errors")
PUBLISHED_VERDICTS = ("PASS", "OPEN")

# The benches against the kit run at tt and ss only.
KIT_CORNERS = ("tt_025C_1v80", "ss_125C_1v60")
# Unit on the page, unit in the spec row's name, and decimals of each figure beside the kit.
KIT_UNITS = {
    "area": ("um2", None, 3),
    "rise": ("ps", "ps", 1),
    "fall": ("ps", "ps", 1),
    "energy": ("fJ", "fj", 1),
    "capacitance": ("fF", "ff", 2),
}
KIT_BENCHES = {
    "sarail__th22_1": dict(
        bench="c_element_kit", prefix="th22",
        figures={
            "area": "area", "rise": "rise delay from B", "fall": "fall delay from B", "energy": "energy per cycle",
            "capacitance": "input capacitance of B",
        },
        text="Its X is fed back to C, which makes it a C-element. B switches last in both directions.",
    ),
    "sarail__th12_1": dict(
        bench="or_kit", prefix="th12",
        figures={"rise": "rise delay from A", "fall": "fall delay from A", "energy": "energy per cycle"},
        text="A toggles while B stays low.",
    ),
    "sarail__th24comp_1": dict(
        bench="th24comp_kit", prefix="th24comp",
        figures={
            "area": "area", "rise": "rise delay from D", "fall": "fall delay from the releasing input",
            "energy": "energy per cycle", "capacitance": "input capacitance of D",
        },
        text="With A1 = A, A2 = B, B1 = C and B2 = D, o22a_1 gives X = (A+B)(C+D). B and C stay low. "
        "A rises, then D rises last and sets both cells. D falls and releases the kit's X, then A falls and releases our Z, "
        "so each fall delay runs from the input that releases that cell. "
        "D sits at the ground end of our set stack and A at the VPWR end of our release stack.",
    ),
    "sarail__thand0_1": dict(
        bench="thand0_kit", prefix="thand0",
        figures={
            "area": "area", "rise": "rise delay from A", "fall": "fall delay from the releasing input",
            "energy": "energy per cycle", "capacitance": "input capacitance of A",
        },
        text="The kit has no non-inverting cell of our set function A·B + B·C + A·D, so we take its nearest, the "
        "non-inverting AND-OR of four inputs with the same output stage. With A1 = A, A2 = B, B1 = C and B2 = D we "
        "compare the product A·B that both share. C and D stay low. "
        "B rises, then A rises last and sets both cells. A falls and releases the kit's X, then B falls and releases our Z, "
        "so each fall delay runs from the input that releases that cell. "
        "A is last to rise because it stands at the ground end of both of our A·B paths.",
    ),
}
# Why a figure is above the kit's. A ratio above 1.0 with no entry here is published as not yet explained.
SPLIT_HOLD = (
    "The split hold network puts three drains on X_Z and four gates on Z, and the li1 wires of the nine-site cell are long."
)
KIT_CAUSES = {
    ("sarail__th22_1", "rise"): SPLIT_HOLD,
    ("sarail__th22_1", "fall"): SPLIT_HOLD,
    ("sarail__th22_1", "energy"): SPLIT_HOLD,
    ("sarail__th22_1", "capacitance"): "B drives four gates of 0.5 um, where the B of maj3_1 drives four of 0.42 um.",
    ("sarail__th22_1", "area"): (
        "Drawn with li1 and poly for every inner net, its 14 transistors need nine sites, where maj3_1 has 14 in eight."
    ),
    ("sarail__th24comp_1", "area"): (
        "Its 18 transistors stand on the grid template with one break in the n strip and met1 joins, in 16 sites, "
        "where o22a_1 has 10 transistors in seven."
    ),
    ("sarail__th24comp_1", "rise"): (
        "D discharges X_Z through the set stack, whose inner node also carries A, B and the Z-gated nfet beside "
        "them, and X_Z runs the length of a 16-site cell in li1 and met1."
    ),
    ("sarail__th24comp_1", "energy"): (
        "The hold networks add eight transistors to the ten of o22a_1, and the wires of a 16-site cell switch with them."
    ),
    ("sarail__thand0_1", "area"): (
        "Its 18 transistors stand on the grid template with one break in the n strip and met1 joins, in 15 sites, "
        "where a22o_1 has 10 transistors in seven."
    ),
    ("sarail__thand0_1", "rise"): (
        "A stands at the ground end of both A·B paths, so it discharges X_Z and the two nodes above it, and X_Z runs "
        "the length of a 15-site cell in li1 and met1."
    ),
    ("sarail__thand0_1", "energy"): (
        "The hold terms add eight transistors to the ten of a22o_1, and the wires of a 15-site cell switch with them."
    ),
    ("sarail__th24comp_1", "fall"): (
        "Our Z falls only after four series pfets of 0.63 um charge X_Z, where o22a_1 charges its inner node "
        "through two series pfets of 1.0 um."
    ),
    ("sarail__th24comp_1", "capacitance"): (
        "D drives one nfet of 0.42 um and one pfet of 0.63 um, where the B2 of o22a_1 drives one nfet of 0.65 um "
        "and one pfet of 1.0 um."
    ),
    ("sarail__thand0_1", "fall"): (
        "Our Z falls only after four series pfets of 0.63 um charge X_Z, where a22o_1 charges its inner node "
        "through the 1.0 um pfet of A1 in series with two parallel pfets of 1.0 um."
    ),
    ("sarail__thand0_1", "capacitance"): (
        "A drives two nfets of 0.42 um and two pfets of 0.63 um, where the A1 of a22o_1 drives one nfet of 0.65 um "
        "and one pfet of 1.0 um."
    ),
}
KIT_NEIGHBOURS = {
    "sarail__th22_1": "sky130_fd_sc_hd__maj3_1",
    "sarail__th22_2": "sky130_fd_sc_hd__maj3_2",
    "sarail__th22n_1": "sky130_fd_sc_hd__maj3_1",
    "sarail__th22d_1": "sky130_fd_sc_hd__maj3_1",
    "sarail__th12_1": "sky130_fd_sc_hd__or2_1",
    "sarail__th44_1": "sky130_fd_sc_hd__and4_1",
    "sarail__th24comp_1": "sky130_fd_sc_hd__o22a_1",
    "sarail__thand0_1": "sky130_fd_sc_hd__a22o_1",
}


class DatasheetError(Exception):
    pass


class SpecValues(dict):
    """Spec figures keyed by row and corner, with the file they were read from."""

    def __init__(self, path):
        super().__init__()
        self.path = path


# INPUTS

def read_values(path):
    """Spec figures of a whole sign-off run, keyed by row and corner."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run signoff run signoff/sarail.toml whole first") from None
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1) if not line.startswith("#")]
    reader = csv.DictReader(line for _, line in numbered)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: no row, where and value columns")
    values, first = SpecValues(path), {}
    for record in reader:
        number = numbered[reader.line_num - 1][0]
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: {record.get('value')!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {record['value']!r} is not a finite number")
        key = ((record["row"] or "").strip(), (record["where"] or "").strip())
        if not all(key):
            raise DatasheetError(f"{path}:{number}: a figure needs both its row and its where")
        if key in first:
            raise DatasheetError(f"{path}:{number}: {key[0]} at {key[1]} repeats line {first[key]}")
        first[key] = number
        values[key] = value
    return values


def _at_key(path, text, key):
    """The file and the line of a key's first use."""
    found = re.search(rf'"{key}"\s*:', text)
    if found is None:
        return str(path)
    line = text.count("\n", 0, found.start()) + 1
    return f"{path}:{line}"


def whole_run(report):
    """The report of a whole sign-off run that passed or is open, the only runs whose figures we publish."""
    report = Path(report)
    try:
        text = report.read_text()
        data = json.loads(text)
    except FileNotFoundError:
        raise DatasheetError(f"{report}: no such file; run signoff run signoff/sarail.toml whole first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}:{error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(data, dict) or not isinstance(data.get("not_run"), list):
        raise DatasheetError(f"{report}: not the report of a sign-off run, it has no not_run list")
    if data["not_run"]:
        raise DatasheetError(
            f"{_at_key(report, text, 'not_run')}: the last sign-off run left out {', '.join(map(str, data['not_run']))}, "
            "so it was not whole"
        )
    if "verdict" not in data:
        raise DatasheetError(f"{report}: the run gives no verdict")
    if data["verdict"] not in PUBLISHED_VERDICTS:
        raise DatasheetError(
            f"{_at_key(report, text, 'verdict')}: the verdict of the run is {data['verdict']!r}, "
            f"and only a {' or '.join(PUBLISHED_VERDICTS)} run is published"
        )
    if data.get("early"):
        raise DatasheetError(f"{_at_key(report, text, 'early')}: an early run is no sign-off")
    return data


# UNITS

@dataclass(frozen=True)
class Scales:
    """Factors from one library's units to the page's ps, fF, fJ and pW."""
    time: float
    capacitance: float
    energy: float
    leakage: float


def _page_factor(size, unit):
    # Round to 12 digits, so that 1ns in ps is 1000 and not 1000.0000000000001.
    return float(f"{size / unit:.12g}")


def _figure(value, decimals):
    # Round to 12 digits first, so that a figure at a half-way point prints alike whatever the library's units.
    return f"{float(f'{value:.12g}'):.{decimals}f}"


def scales(library):
    try:
        units = library.units
        time, voltage, leakage, capacitance = units.time_seconds, units.voltage_volts, units.leakage_watts, units.capacitance_farads
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    # Liberty gives internal energy in the capacitive load unit times the voltage unit squared.
    energy = capacitance * voltage * voltage
    return Scales(
        _page_factor(time, PICOSECOND), _page_factor(capacitance, FEMTOFARAD),
        _page_factor(energy, FEMTOJOULE), _page_factor(leakage, PICOWATT),
    )


def _grid_point(table, scale):
    """Slew in ps and load in fF at POINT of a table."""
    if len(table.index_1) <= POINT[0] or len(table.index_2) <= POINT[1]:
        raise DatasheetError(
            f"{table.path}:{table.line}: {table.kind} has {len(table.index_1)} by {len(table.index_2)} points, "
            f"too few for point {POINT[0] + 1}, {POINT[1] + 1}"
        )
    return table.index_1[POINT[0]] * scale.time, table.index_2[POINT[1]] * scale.capacitance


def _at_point(table, scale, point):
    slew, load = _grid_point(table, scale)
    if not (math.isclose(slew, point[0], rel_tol=1e-6) and math.isclose(load, point[1], rel_tol=1e-6)):
        raise DatasheetError(
            f"{table.path}:{table.line}: {table.kind} has its grid point at {slew:g} ps and {load:g} fF, "
            f"but the page gives its figures at {point[0]:g} ps and {point[1]:g} fF"
        )
    return table.at(*POINT)


# PAGE

def _function_rows(topology):
    pins = input_pins(topology)
    rows = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        cells = [str(bit) for bit in bits]
        if not is_legal(topology, inputs):
            cells += ["not legal, both rails of a group high" for _ in topology.outputs]
            rows.append(cells)
            continue
        values = next_state(topology, inputs, {})
        cells += ["holds" if values[name] is None else str(values[name]) for name in topology.outputs]
        rows.append(cells)
    return pins, rows


def _table(header, rows):
    # A when condition may hold an OR, whose bar would end a Markdown cell.
    escape = lambda text: text.replace("|", "\\|")
    lines = ["| " + " | ".join(map(escape, header)) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(map(escape, row)) + " |" for row in rows]
    return lines


def _arc_rows(topology, libraries, scale, point):
    """Delay and energy rows of every pin, output edge and when that the topology has an arc for, the greatest over groups with that when."""
    cell_name = topology.cell
    wanted = []
    for arc in arcs(topology):
        for edge in ("rise", "fall"):
            if (arc.output, arc.pin, edge) not in wanted:
                wanted.append((arc.output, arc.pin, edge))
    delay_rows = []
    energy_rows = []
    for output, pin, edge in wanted:
        # Take the whens of every corner, so that a group missing at any one of them is refused.
        whens = []
        for corner in CORNERS:
            for timing in libraries[corner].cell(cell_name).pin(output).timing_from(pin):
                if f"cell_{edge}" in timing.tables and timing.when not in whens:
                    whens.append(timing.when)
        if not whens:
            raise DatasheetError(f"{libraries[CORNERS[0]].path}: {cell_name} has no cell_{edge} from {pin} to {output}")
        for when in whens:
            delay_cells = []
            energy_cells = []
            for corner in CORNERS:
                library = libraries[corner]
                cell = library.cell(cell_name)
                timings = [timing for timing in cell.pin(output).timing_from(pin)
                           if timing.when == when and f"cell_{edge}" in timing.tables]
                powers = [power for power in cell.pin(output).internal_power
                          if power.related_pin == pin and power.when == when and f"{edge}_power" in power.tables]
                if not timings or not powers:
                    kind = f"cell_{edge}" if not timings else f"{edge}_power"
                    raise DatasheetError(f"{library.path}: {cell_name} has no {kind} from {pin} to {output} when {when}")
                delay = max(_at_point(timing.table(f"cell_{edge}"), scale[corner], point) for timing in timings)
                energy = max(_at_point(power.tables[f"{edge}_power"], scale[corner], point) for power in powers)
                delay_cells.append(_figure(delay * scale[corner].time, 1))
                energy_cells.append(_figure(energy * scale[corner].energy, 1))
            arc = f"{pin} to {output} {edge}, when {when}"
            delay_rows.append([arc] + delay_cells)
            energy_rows.append([arc] + energy_cells)
    return delay_rows, energy_rows


def _spec_rows(cell_name, values, holding):
    """The invariant rows of every cell, and the hold rows of a cell with a held output, each at every corner."""
    short = cell_name.removeprefix("sarail__")
    source = f"{values.path}: " if isinstance(values, SpecValues) else ""
    rows = []
    for row, label, unit, about in SPEC_ROWS:
        key = f"{row}_{short}"
        if row in HOLD_ROWS and not holding:
            if any((key, corner) in values for corner in CORNERS):
                raise DatasheetError(f"{source}{key} is given, but {cell_name} holds no state")
            continue
        cells = []
        for corner in CORNERS:
            if (key, corner) not in values:
                raise DatasheetError(f"{source}spec row {key} has no figure at {corner}")
            value = values[(key, corner)]
            cells.append(f"{value:.1f}" if unit else f"{value:g}")
        rows.append([f"{label}{f' ({unit})' if unit else ''}", *cells])
    return rows


def kit_gds():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def kit_area(cell, gds=None):
    """Bounding box of a kit cell in the kit's GDS in um2, the measure of the area rows of signoff/sarail.toml."""
    gds = Path(gds or kit_gds())
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file")
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: not a GDS that the page can read ({error})") from None
    if not layout.has_cell(cell):
        raise DatasheetError(f"{gds}: no cell {cell}")
    box = layout.cell(cell).dbbox()
    return box.width() * box.height()


def _kit_table(cell_name, values, setup):
    """Rows of a cell beside its kit neighbour, and the figures whose ratio is above 1.0 with their causes."""
    source = f"{values.path}: " if isinstance(values, SpecValues) else ""
    short = cell_name.removeprefix("sarail__")
    bench, prefix = setup["bench"], setup["prefix"]
    rows, above = [], []
    for name, label in setup["figures"].items():
        unit, key_unit, decimals = KIT_UNITS[name]
        if name == "area":
            key = (f"area_{short}", f"the bounding box of {cell_name}")
            if key not in values:
                raise DatasheetError(f"{source}spec row {key[0]} has no figure at {key[1]}")
            ours, kit = values[key], kit_area(KIT_NEIGHBOURS[cell_name])
            figures = [(ours, kit, ours / kit)] * len(KIT_CORNERS)
            origin = "lvs check, and the kit's GDS"
            high = f"({ours / kit:.3f})" if ours / kit > 1.0 else ""
        else:
            figures = []
            for corner in KIT_CORNERS:
                keys = (f"{bench}_{prefix}_{name}_{key_unit}", f"{bench}_kit_{name}_{key_unit}", f"{bench}_{name}_ratio")
                for key in keys:
                    if (key, corner) not in values:
                        raise DatasheetError(f"{source}spec row {key} has no figure at {corner}")
                figures.append(tuple(values[(key, corner)] for key in keys))
            origin = f"{bench} bench"
            corners = [f"{corner} ({ratio:.3f})" for corner, (_, _, ratio) in zip(KIT_CORNERS, figures) if ratio > 1.0]
            high = "at " + " and ".join(corners) if corners else ""
        cells = [text for ours, kit, ratio in figures for text in (f"{ours:.{decimals}f}", f"{kit:.{decimals}f}", f"{ratio:.3f}")]
        rows.append([f"{label} ({unit})", *cells, origin])
        if high:
            above.append((f"{label} {high}", KIT_CAUSES.get((cell_name, name), "The cause is not stated yet.")))
    return rows, above


def _kit_section(cell_name, values, setup):
    kit_cell = KIT_NEIGHBOURS[cell_name]
    short, kit_short = cell_name.removeprefix("sarail__"), kit_cell.removeprefix("sky130_fd_sc_hd__")
    rows, above = _kit_table(cell_name, values, setup)
    setting = f"We put {cell_name} beside the kit's {kit_cell}. {setup['text']}"
    method = (
        "Each cell has its own supply, two kit inv_1 in series on each input and four inv_1 on its output. "
        f"The figures are spec figures of the {setup['bench']} bench on extracted cells, from the same run as the "
        "invariants below. The bench does not run at ff. "
    )
    if "capacitance" in setup["figures"]:
        method += "The input capacitance is the charge that the pin takes as it rises, over vdd. "
    if "area" in setup["figures"]:
        method += (
            "Our area is the bounding box of our GDS from the lvs check of that run, and the kit's is the bounding box "
            f"of {kit_cell} in the kit's {kit_gds().name}. "
        )
    method += "The ratio is our figure over the kit's."
    header = ["figure"] + [f"{who} at {corner}" for corner in KIT_CORNERS for who in (short, kit_short, "ratio")] + ["from"]
    lines = ["## Beside the kit", "", setting, "", method, ""] + _table(header, rows) + [""]
    if above:
        lines += ["A ratio above 1.0 means that our cell is larger, slower, costlier or a heavier load than the kit's.", ""]
        # One line for each cause, in the order of the rows.
        causes = {}
        for figure, cause in above:
            causes.setdefault(cause, []).append(f"in {figure}")
        for cause, figures in causes.items():
            listed = figures[0] if len(figures) == 1 else ", ".join(figures[:-1]) + ", and " + figures[-1]
            lines.append(f"- The ratio is above 1.0 {listed}. {cause}")
        lines += [""]
    return lines


def _free_tracks(path, macro=None):
    try:
        return free_tracks(read_macro(path, macro))
    except (AccessError, TechError) as error:
        raise DatasheetError(str(error)) from None


def _routing(cell_name, lef_folder):
    kit_cell = KIT_NEIGHBOURS.get(cell_name)
    if kit_cell is None:
        raise DatasheetError(f"no kit cell beside {cell_name} in KIT_NEIGHBOURS of {GENERATOR}")
    lef = Path(lef_folder) / f"{cell_name}.lef"
    ours = _free_tracks(lef)
    kit = _free_tracks(kit_lef(), kit_cell)
    lines = [
        "## Routing",
        "",
        "A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, "
        "keeps the met1 spacing from every met1 shape of the cell, rails included. "
        f"`python -m sarail.layout.tracks` counts them in {lef.as_posix()}, and in the kit's {kit_lef().name} "
        "for the nearest kit cell.",
        "",
    ]
    lines += _table(["cell", "free met1 tracks"], [[cell_name, str(len(ours))], [kit_cell, str(len(kit))]])
    if ours:
        lines += ["", f"The free tracks of {cell_name} lie at y = {', '.join(f'{track:g}' for track in ours)} um."]
    return lines + [""]


def page(topology, libraries, values, description, lef_folder=Path("lef")):
    cell_name = topology.cell
    typical = libraries[CORNERS[0]].cell(cell_name)
    pins, function_rows = _function_rows(topology)
    outputs = list(topology.outputs)
    holding = any(holds(topology, output) for output in outputs)
    scale = {corner: scales(libraries[corner]) for corner in CORNERS}
    point = _grid_point(typical.pin(outputs[0]).timing[0].table("cell_rise"), scale[CORNERS[0]])
    lines = [f"# {cell_name}", "", description, ""]

    lines += ["## Function", ""]
    if holding:
        lines += ["A held output keeps the value it had before the inputs moved.", ""]
    lines += _table(pins + outputs, function_rows)

    lines += ["", "## Pins", "", f"Capacitance is read from lib/sarail__{CORNERS[0]}.lib.", ""]
    rows = []
    for name, kind in topology.ports.items():
        if kind == "input":
            pin = typical.pin(name)
            capacitance = pin.group.number("capacitance", required=True) * scale[CORNERS[0]].capacitance
            rows.append([name, "input", _figure(capacitance, 2)])
        elif kind == "output":
            rows.append([name, "output", ""])
        else:
            rows.append([name, kind, ""])
    lines += _table(["pin", "direction", "capacitance (fF)"], rows)

    lines += ["", "## Area", "", f"{typical.area:.4f} um2, the LEF size, as lib/sarail__{CORNERS[0]}.lib states it.", ""]

    lines += _routing(cell_name, lef_folder)

    lines += [
        "## Delay and energy",
        "",
        f"Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, "
        f"at an input slew of {point[0]:g} ps and a load of {point[1]:g} fF. "
        "The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.",
        "",
    ]
    delay_rows, energy_rows = _arc_rows(topology, libraries, scale, point)
    lines += _table(["arc", *(f"{corner} (ps)" for corner in CORNERS)], delay_rows)
    lines += [""]
    lines += _table(["arc", *(f"{corner} (fJ)" for corner in CORNERS)], energy_rows)

    leakage = [
        _figure(libraries[corner].cell(cell_name).group.number("cell_leakage_power", required=True) * scale[corner].leakage, 2)
        for corner in CORNERS
    ]
    lines += ["", f"Mean leakage over the static states, from the same files, in pW: " + ", ".join(
        f"{corner} {value}" for corner, value in zip(CORNERS, leakage)) + ".", ""]

    setup = KIT_BENCHES.get(cell_name)
    if setup:
        lines += _kit_section(cell_name, values, setup)

    lines += [
        "## Hold margin and invariants" if holding else "## Invariants",
        "",
        "These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.",
        "",
    ]
    lines += _table(["figure", *CORNERS], _spec_rows(cell_name, values, holding))
    return "\n".join(lines) + "\n"


def cell_datasheet(cell, lib_folder, values, description, lef_folder=Path("lef")):
    topology = load(Path("cells") / cell / "topology.toml")
    libraries = {corner: read(Path(lib_folder) / f"sarail__{corner}.lib") for corner in CORNERS}
    return page(topology, libraries, values, description, lef_folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write one-page datasheets from Liberty and spec figures.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--values", type=Path, default=Path("doc/datasheets/spec_values.csv"))
    parser.add_argument("--lib", type=Path, default=Path("lib"))
    parser.add_argument("--lef", type=Path, default=Path("lef"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheets"))
    parser.add_argument("--take", type=Path, help="report.json of a whole sign-off run whose spec/values.csv replaces --values first")
    arguments = parser.parse_args(argv)
    try:
        copied = None
        if arguments.take is not None:
            # signoff writes the spec figures of a run to spec/values.csv beside its report.json.
            report = whole_run(arguments.take)
            source = arguments.take.parent / "spec" / "values.csv"
            values = read_values(source)
            copied = (
                f"# copied by {GENERATOR} from {source} of a whole run of signoff {report.get('version')}, verdict {report['verdict']}\n"
                + source.read_text()
            )
        else:
            values = read_values(arguments.values)

        # Build every page before writing any, so that an error leaves the last published set whole.
        pages = {}
        for cell in arguments.cells:
            topology = load(Path("cells") / cell / "topology.toml")
            description = DESCRIPTIONS.get(topology.cell)
            if description is None:
                raise DatasheetError(f"no description of {topology.cell} in {GENERATOR}")
            pages[arguments.out / f"{topology.cell}.md"] = (
                f"<!-- written by {GENERATOR} -->\n" + cell_datasheet(cell, arguments.lib, values, description, arguments.lef)
            )
        if copied is not None:
            write_text(arguments.values, copied)
        for target, text in pages.items():
            print(f"wrote {write_text(target, text)}")
    except (DatasheetError, LibertyError, TopologyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


DESCRIPTIONS = {
    "sarail__th22_1": (
        "A two-input C-element (TH22) with a static hold network, 14 transistors on 9 sites. "
        "Z rises once A and B are both high and falls once both are low. "
        "X_Z, the storage node, is the input of the output inverter. "
        "The hold networks are split into the branches Z·A and Z·B and their duals, so that li1 and poly carry "
        "every inner net and met1 carries only the rails."
    ),
    "sarail__th22_2": (
        "A two-input C-element (TH22) with the hold network of sarail__th22_1 and an output inverter of two fingers a side, "
        "for twice the drive. Z rises once A and B are both high and falls once both are low. "
        "X_Z, the storage node, is the input of the output inverter."
    ),
    "sarail__th22n_1": (
        "A two-input C-element (TH22) with an active-high reset to 0. The output stage is a NOR of X_Z and RST, "
        "so RST high forces Z low whatever A and B are. Once RST falls, Z rises at once if A and B are both high, "
        "and otherwise holds low until they are. "
        "Z rises through the reset pfet in series with the output pfet, so its rise is slower than sarail__th22_1's "
        "in the tables below. The cell is 11 sites wide, two more than its first landing, and that area spec row stays pending."
    ),
    "sarail__th22d_1": (
        "A two-input C-element (TH22) with an active-high reset to 1. RST high pulls the storage node X_Z low "
        "and cuts the whole pull-up network from it, so Z goes high whatever A and B are. "
        "Once RST falls, Z falls at once if A and B are both low, and otherwise holds high until they are. "
        "The reset pfet sits in series with the pull-up network, so its hold margin is the lowest of the TH22 cells."
    ),
    "sarail__th12_1": (
        "A TH12, the OR of a dual-rail pair: a NOR of A and B into the output inverter, with no hold network. "
        "Z is high while either input is high. "
        "The cell has the area of the kit's or2_1 and uses met1 only for its rails. Its NOR is sized so that it rises, "
        "falls and spends energy a little below or2_1 in the bench below, and its inputs load their drivers a little more."
    ),
    "sarail__th44_1": (
        "A four-input C-element (TH44) with a static hold network. "
        "Z rises once A, B, C and D are all high and falls once all four are low. "
        "X_Z, the storage node, is the input of the output inverter."
    ),
    "sarail__th24comp_1": (
        "A TH24COMP with a static hold network, 18 transistors. Z rises once (A+B)(C+D) holds, that is once A or B and "
        "C or D are high, and falls once all four are low. A and C are the rails of one dual-rail pair and B and D of "
        "the other. The hold networks share the set and release networks' C and D through a Z-gated device beside "
        "A and B. X_Z, the storage node, is the input of the output inverter."
    ),
    "sarail__thand0_1": (
        "A THAND0 with a static hold network, 18 transistors. Z rises once A·B + B·C + A·D holds and falls once all four "
        "inputs are low. A and C are the rails of one dual-rail pair and B and D of the other. "
        "One series-parallel network pulls X_Z down for the set and hold-1 terms together, and its dual pulls it up. "
        "X_Z, the storage node, is the input of the output inverter."
    ),
}


if __name__ == "__main__":
    sys.exit(main())
