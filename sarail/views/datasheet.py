import argparse
import csv
import itertools
import json
import math
import sys
from pathlib import Path

from sarail.characterise.arcs import arcs, holds
from sarail.files import write_text
from sarail.layout.access import AccessError, read_macro
from sarail.layout.tracks import free_tracks, kit_lef
from sarail.tech import TechError
from sarail.topology.loader import TopologyError, load
from sarail.topology.model import input_pins, next_state
from sarail.views.liberty import LibertyError, read

GENERATOR = "python -m sarail.views.datasheet"
CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")
POINT = (1, 1)
SPEC_ROWS = (
    ("hold_margin", "hold margin", "uA", "least DC current at the storage node that flips the held value"),
    ("invariant_errors", "invariant errors", "", "input completeness and hysteresis over the stimulus set"),
    ("partial_null_errors", "partial-NULL errors", "", "each held state 10 ns with 1 uA against it"),
)
HOLD_ROWS = ("hold_margin", "partial_null_errors")

# The c_element_kit bench runs at tt and ss only.
KIT_CORNERS = ("tt_025C_1v80", "ss_125C_1v60")
KIT_FIGURES = (
    ("rise", "ps", "rise delay from B (ps)"),
    ("fall", "ps", "fall delay from B (ps)"),
    ("energy", "fj", "energy per cycle (fJ)"),
)
KIT_NEIGHBOURS = {
    "sarail__th22_1": "sky130_fd_sc_hd__maj3_1",
    "sarail__th22_2": "sky130_fd_sc_hd__maj3_2",
    "sarail__th22n_1": "sky130_fd_sc_hd__maj3_1",
    "sarail__th22d_1": "sky130_fd_sc_hd__maj3_1",
    "sarail__th12_1": "sky130_fd_sc_hd__or2_1",
    "sarail__th44_1": "sky130_fd_sc_hd__and4_1",
}


class DatasheetError(Exception):
    pass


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
    values, first = {}, {}
    for record in reader:
        number = numbered[reader.line_num - 1][0]
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: {record.get('value')!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {record['value']!r} is not a finite number")
        key = (record["row"], record["where"])
        if key in first:
            raise DatasheetError(f"{path}:{number}: {key[0]} at {key[1]} repeats line {first[key]}")
        first[key] = number
        values[key] = value
    return values


def whole_run(report):
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{report}: no such file; run signoff run signoff/sarail.toml whole first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}: not JSON ({error})") from None
    if data.get("not_run"):
        raise DatasheetError(f"{report}: the last sign-off run left out {', '.join(data['not_run'])}, so it was not whole")
    return data


# PAGE

def _function_rows(topology):
    pins = input_pins(topology)
    rows = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        values = next_state(topology, inputs, {})
        cells = [str(bit) for bit in bits]
        cells += ["holds" if values[name] is None else str(values[name]) for name in topology.outputs]
        rows.append(cells)
    return pins, rows


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def _arc_rows(topology, libraries):
    """Delay and energy rows of every pin and output edge that the topology has an arc for."""
    cell_name = topology.cell
    wanted = []
    for arc in arcs(topology):
        for edge in ("rise", "fall"):
            if (arc.output, arc.pin, edge) not in wanted:
                wanted.append((arc.output, arc.pin, edge))
    delay_rows = []
    energy_rows = []
    for output, pin, edge in wanted:
        delay_cells = []
        energy_cells = []
        when = None
        for corner in CORNERS:
            library = libraries[corner]
            cell = library.cell(cell_name)
            timings = [timing for timing in cell.pin(output).timing_from(pin) if f"cell_{edge}" in timing.tables]
            powers = [power for power in cell.pin(output).internal_power
                      if power.related_pin == pin and f"{edge}_power" in power.tables]
            if not timings or not powers:
                kind = f"cell_{edge}" if not timings else f"{edge}_power"
                raise DatasheetError(f"{library.path}: {cell_name} has no {kind} from {pin} to {output}")
            when = timings[0].when
            delay_cells.append(f"{max(timing.table(f'cell_{edge}').at(*POINT) for timing in timings) * 1000:.1f}")
            energy_cells.append(f"{max(power.tables[f'{edge}_power'].at(*POINT) for power in powers) * 1000:.1f}")
        arc = f"{pin} to {output} {edge}, when {when}"
        delay_rows.append([arc] + delay_cells)
        energy_rows.append([arc] + energy_cells)
    return delay_rows, energy_rows


def _spec_rows(cell_name, values, holding):
    short = cell_name.removeprefix("sarail__")
    rows = []
    for row, label, unit, about in SPEC_ROWS:
        key = f"{row}_{short}"
        if not any((key, corner) in values for corner in CORNERS):
            continue
        if row in HOLD_ROWS and not holding:
            raise DatasheetError(f"{key} is given, but {cell_name} holds no state")
        cells = []
        for corner in CORNERS:
            if (key, corner) not in values:
                raise DatasheetError(f"spec row {key} has no figure at {corner}")
            value = values[(key, corner)]
            cells.append(f"{value:.1f}" if unit else f"{value:g}")
        rows.append([f"{label}{f' ({unit})' if unit else ''}", *cells])
    if not rows:
        raise DatasheetError(f"no spec figure of {cell_name} in the values")
    return rows


def _kit_table(values):
    """Rows of th22_1 against the kit's C-element, and the ratios above 1.0 by figure."""
    rows, above = [], []
    for name, unit, label in KIT_FIGURES:
        cells, corners = [], []
        for corner in KIT_CORNERS:
            keys = (f"c_element_kit_th22_{name}_{unit}", f"c_element_kit_kit_{name}_{unit}", f"c_element_kit_{name}_ratio")
            for key in keys:
                if (key, corner) not in values:
                    raise DatasheetError(f"spec row {key} has no figure at {corner}")
            ours, kit, ratio = (values[(key, corner)] for key in keys)
            cells += [f"{ours:.1f}", f"{kit:.1f}", f"{ratio:.3f}"]
            if ratio > 1.0:
                corners.append(f"{corner} ({ratio:.3f})")
        rows.append([label, *cells])
        if corners:
            above.append(f"in {label.split(' (')[0]} at {' and '.join(corners)}")
    return rows, above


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
    first_timing = typical.pin(outputs[0]).timing[0].table("cell_rise")
    slew_ps = first_timing.index_1[POINT[0]] * 1000
    load_ff = first_timing.index_2[POINT[1]] * 1000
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
            rows.append([name, "input", f"{pin.capacitance * 1000:.2f}"])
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
        f"at an input slew of {slew_ps:g} ps and a load of {load_ff:g} fF. "
        "The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.",
        "",
    ]
    delay_rows, energy_rows = _arc_rows(topology, libraries)
    lines += _table(["arc", *(f"{corner} (ps)" for corner in CORNERS)], delay_rows)
    lines += [""]
    lines += _table(["arc", *(f"{corner} (fJ)" for corner in CORNERS)], energy_rows)

    leakage = [f"{libraries[corner].cell(cell_name).group.number('cell_leakage_power') * 1000:.2f}" for corner in CORNERS]
    lines += ["", f"Mean leakage over the static states, from the same files, in pW: " + ", ".join(
        f"{corner} {value}" for corner, value in zip(CORNERS, leakage)) + ".", ""]

    if cell_name == "sarail__th22_1":
        kit_rows, above = _kit_table(values)
        lines += [
            "## Against the kit",
            "",
            "These are spec figures of the c_element_kit bench in the same run. The bench puts the extracted cell beside "
            "the kit's C-element, an extracted sky130_fd_sc_hd__maj3_1 with X fed back to C. Each input of both is driven "
            "by two kit inv_1 in series and each output drives four inv_1. B switches last, and each cell has its own supply. "
            "The ratio is our figure over the kit's, and the spec holds it at most 1.0. The bench does not run at ff.",
            "",
        ]
        header = ["figure"] + [f"{who} at {corner}" for corner in KIT_CORNERS for who in ("th22_1", "kit", "ratio")]
        lines += _table(header, kit_rows)
        if above:
            listed = above[0] if len(above) == 1 else ", ".join(above[:-1]) + ", and " + above[-1]
            lines += ["", f"The ratio is above 1.0 {listed}. There {cell_name} misses the spec."]
        lines += [""]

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
        if arguments.take is not None:
            report = whole_run(arguments.take)
            source = arguments.take.parent / "spec" / "values.csv"
            read_values(source)
            text = source.read_text()
            write_text(
                arguments.values,
                f"# copied by {GENERATOR} from {source} of a whole run of signoff {report.get('version')}, verdict {report.get('verdict')}\n"
                + text,
            )
        values = read_values(arguments.values)
        arguments.out.mkdir(parents=True, exist_ok=True)
        for cell in arguments.cells:
            topology = load(Path("cells") / cell / "topology.toml")
            description = DESCRIPTIONS.get(topology.cell)
            if description is None:
                raise DatasheetError(f"no description of {topology.cell} in {GENERATOR}")
            text = f"<!-- written by {GENERATOR} -->\n" + cell_datasheet(cell, arguments.lib, values, description, arguments.lef)
            target = write_text(arguments.out / f"{topology.cell}.md", text)
            print(f"wrote {target}")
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
        "every inner net and met1 carries only the rails. "
        "Against the kit's C-element below, this costs energy at both corners and rise and fall at tt: the split network "
        "puts three drains on X_Z and four gates on Z, and the li1 wires of the nine-site cell are long. "
        "The cell also misses the area of the kit's maj3_1 (11.261 against 10.010 um2). Those spec rows stay pending."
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
        "The reset pfet sits in series with the pull-up network, so its hold margin is the lowest of the library."
    ),
    "sarail__th12_1": (
        "A TH12, the OR of a dual-rail pair: a NOR of A and B into the output inverter, with no hold network. "
        "Z is high while either input is high."
    ),
    "sarail__th44_1": (
        "A four-input C-element (TH44) with a static hold network. "
        "Z rises once A, B, C and D are all high and falls once all four are low. "
        "X_Z, the storage node, is the input of the output inverter."
    ),
}


if __name__ == "__main__":
    sys.exit(main())
