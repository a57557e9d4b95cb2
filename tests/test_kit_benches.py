import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sarail.characterise.schematic import schematic_spice
from sarail.topology import load
from sarail.topology.cdl import cdl_text, port_order

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sarail.toml"
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
# Each bench puts one of our cells, by its figure prefix, beside a kit cell. Pins names the input of each
# whose charge the bench reads, and held the inputs that stay low in both cells.
BENCHES = {
    "c_element_kit": dict(
        cells={"th22": "sarail__th22_1", "kit": "sky130_fd_sc_hd__maj3_1"}, pins={"th22": "B", "kit": "B"}, held=(),
    ),
    "or_kit": dict(cells={"th12": "sarail__th12_1", "kit": "sky130_fd_sc_hd__or2_1"}, pins={}, held=("b",)),
    "th24comp_kit": dict(
        cells={"th24comp": "sarail__th24comp_1", "kit": "sky130_fd_sc_hd__o22a_1"}, pins={"th24comp": "D", "kit": "B2"},
        held=("b", "c"),
    ),
    "thand0_kit": dict(
        cells={"thand0": "sarail__thand0_1", "kit": "sky130_fd_sc_hd__a22o_1"}, pins={"thand0": "A", "kit": "A1"},
        held=("c", "d"),
    ),
}
VDD, TEMP = 1.8, 25
EXTRA_FARADS = 20e-15
# The extra load adds its C VDD^2 to the supply that drives Z. Its slower edge adds some short-circuit charge
# in the output stage, a few percent, so 10 % passes that and still fails a factor of 2 or a swapped sign.
AGREEMENT = 0.10
DELAYS = ("rise_ps", "fall_ps")
# Gate oxide capacitance per area in F/um2, epsrox times the permittivity of free space over toxe, as the kit's
# continuous models_fet.spice gives them for each model.
PERMITTIVITY = 3.9 * 8.854e-12
GATE_FARADS_PER_UM2 = {
    "sky130_fd_pr__nfet_01v8": PERMITTIVITY / 4.148e-9 * 1e-12,
    "sky130_fd_pr__pfet_01v8_hvt": PERMITTIVITY / 4.23e-9 * 1e-12,
}
# On these cells the measure lands within a few percent of the gate area's charge, so 10 % passes that and still
# fails a factor of 2.
GATE_AGREEMENT = 0.10


def deck(bench):
    return ROOT / "benches" / f"{bench}.sp"


def figure_names(bench):
    cells, pins = BENCHES[bench]["cells"], BENCHES[bench]["pins"]
    quantities = (*DELAYS, "energy_fj", "capacitance_ff") if pins else (*DELAYS, "energy_fj")
    ratios = ("rise", "fall", "energy", "capacitance") if pins else ("rise", "fall", "energy")
    return [f"{cell}_{name}" for cell in cells for name in quantities] + [f"{name}_ratio" for name in ratios]


def spec_figures(config, bench):
    """The figures of the bench that the spec rows of the configuration name."""
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    return {row["figure"].split(".", 1)[1] for row in rows if row.get("figure", "").startswith(f"{bench}.")}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(word):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)s?", word.strip().lower())
    assert match, f"{word!r} is not a time"
    return float(match[1]) * SUFFIXES[match[2]]


def deck_parameter(text, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
    assert match, f"the deck has no .param {name}"
    return seconds(match[1])


def output_node(text, cell):
    """The last node before the cell's name on its instance line, Z for our cells and X for the kit's."""
    lines = re.findall(rf"(?im)^x\S*\s+(.*?)\s+{cell}\s*$", text)
    assert len(lines) == 1, f"the deck instantiates {cell} {len(lines)} times, not once"
    return lines[0].split()[-1]


def figures(output, log, names):
    """Every figure of the bench as a float. One that ngspice did not print as a finite number fails, by name."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{name}\s*=\s*(\S+)", output)
        if not match:
            pytest.fail(f"ngspice printed no {name} in {log}")
        if not re.fullmatch(NUMBER, match[1]) or not math.isfinite(float(match[1])):
            pytest.fail(f"ngspice printed {name} = {match[1]} in {log}, not a finite number")
        found[name] = float(match[1])
    return found


def our_netlist(cell, folder):
    """Our cell's schematic from its topology, which a new cell has before its committed CDL."""
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(cdl_text(load(ROOT / "cells" / cell.removeprefix("sarail__") / "topology.toml")))
    netlist = folder / f"{cell}.spice"
    netlist.write_text(schematic_spice(cdl))
    return netlist


def kit_devices(cell):
    """Model, gate, W and L in um of each transistor of a kit cell, and its ports, from the kit's SPICE."""
    text = KIT_CELLS.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert match, f"{KIT_CELLS} has no {cell}"
    devices = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        assert len(words) >= 6 and {"w", "l"} <= set(sizes), f"{KIT_CELLS}: unread line {line!r} in {cell}"
        # The kit gives sizes in micro-units of um, 420000u for 0.42 um.
        micro = [re.fullmatch(rf"({NUMBER})u", sizes[key]) for key in ("w", "l")]
        assert all(micro), f"{KIT_CELLS}: unread size in {line!r} of {cell}"
        devices.append((words[5], words[2], *(float(match[1]) * 1e-6 for match in micro)))
    return devices, match[1].split()


def our_devices(cell):
    topology = load(ROOT / "cells" / cell.removeprefix("sarail__") / "topology.toml")
    devices = [(device.model, device.gate, device.w * device.fingers, device.l) for device in topology.devices]
    return devices, port_order(topology)


def gate_femtofarads(devices, pin):
    """The hand figure, each transistor's W L on the pin times its model's gate capacitance per area."""
    total = 0.0
    on_pin = [device for device in devices if device[1] == pin]
    assert on_pin, f"no transistor has its gate on {pin}"
    for model, _, width, length in on_pin:
        assert model in GATE_FARADS_PER_UM2, f"no gate capacitance per area for {model}"
        total += width * length * GATE_FARADS_PER_UM2[model]
    return total * 1e15


def agrees(measured, hand):
    return abs(measured - hand) <= GATE_AGREEMENT * hand


def composed(text, netlist, extra=()):
    """The committed deck with the tt models, the schematic cells, vdd and the temperature after its title line."""
    title, body = text.split("\n", 1)
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    header = [f'.lib "{MODELS}" tt', f'.include "{KIT_CELLS}"', f'.include "{netlist}"',
              f".temp {TEMP}", f".param vdd={VDD}", f".options {options}", *extra]
    return "\n".join([title, *header, body])


def ngspice(folder, text, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = folder / "deck.log"
    log.write_text(output)
    assert result.returncode == 0, f"ngspice failed, see {log}"
    assert not re.search(r"(?im)^\s*(error|fatal)\b", output), f"ngspice reported an error, see {log}"
    return figures(output, log, names), output


# RUNS

@pytest.fixture(scope="module", params=list(BENCHES))
def runs(request, tmp_path_factory):
    bench, cells = request.param, BENCHES[request.param]["cells"]
    folder = tmp_path_factory.mktemp(bench)
    path = deck(bench)
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    ours = next(name for name in cells.values() if name.startswith("sarail__"))
    netlist = our_netlist(ours, folder)
    loads = [f"cextra_{cell} {output_node(text, name)} 0 {EXTRA_FARADS:g}" for cell, name in cells.items()]
    decks = {"plain": composed(text, netlist), "loaded": composed(text, netlist, loads)}
    names = figure_names(bench)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(ngspice, folder / name, text, names) for name, text in decks.items()}
        found = {name: future.result() for name, future in futures.items()}
    return found | {"half_period": deck_parameter(text, "period") / 2, "cells": cells, "bench": bench}


def our_prefix(cells):
    return next(cell for cell in cells if cell != "kit")


# HAND CHECK OF THE ENERGY

def test_extra_load_adds_its_c_vdd_squared_to_each_cell_supply(runs):
    plain, loaded = runs["plain"][0], runs["loaded"][0]
    hand = EXTRA_FARADS * VDD ** 2 * 1e15
    for cell in runs["cells"]:
        grown = loaded[f"{cell}_energy_fj"] - plain[f"{cell}_energy_fj"]
        assert grown == pytest.approx(hand, rel=AGREEMENT), (cell, plain[f"{cell}_energy_fj"], loaded[f"{cell}_energy_fj"], hand)


@pytest.mark.parametrize("run", ["plain", "loaded"])
def test_energies_are_positive(runs, run):
    values = runs[run][0]
    for cell in runs["cells"]:
        assert values[f"{cell}_energy_fj"] > 0, (run, cell, values)


@pytest.mark.parametrize("run", ["plain", "loaded"])
def test_delays_lie_between_zero_and_the_half_period(runs, run):
    values = runs[run][0]
    half_period_ps = runs["half_period"] * 1e12
    for cell in runs["cells"]:
        for name in DELAYS:
            assert 0 < values[f"{cell}_{name}"] < half_period_ps, (run, cell, name, values[f"{cell}_{name}"], half_period_ps)


def test_ratios_are_ours_over_the_kit(runs):
    values = runs["plain"][0]
    ours = our_prefix(runs["cells"])
    units = {"rise": "ps", "fall": "ps", "energy": "fj", "capacitance": "ff"}
    for name in (ratio.removesuffix("_ratio") for ratio in figure_names(runs["bench"]) if ratio.endswith("_ratio")):
        expected = values[f"{ours}_{name}_{units[name]}"] / values[f"kit_{name}_{units[name]}"]
        assert values[f"{name}_ratio"] == pytest.approx(expected, rel=1e-3), name


@pytest.mark.parametrize("bench", list(BENCHES))
def test_held_inputs_stay_low_in_both_cells(bench):
    text = deck(bench).read_text()
    for prefix in BENCHES[bench]["cells"]:
        for pin in BENCHES[bench]["held"]:
            assert f"\nx{prefix}_{pin}1 0 0 0 drive drive {prefix}_{pin}_inverted sky130_fd_sc_hd__inv_1\n" in text


# SPEC ROWS

@pytest.mark.parametrize("bench", list(BENCHES))
def test_spec_rows_name_the_figures_that_the_deck_prints(bench):
    named = spec_figures(CONFIG, bench)
    assert named == set(figure_names(bench)), (
        f"{CONFIG}: spec rows of {bench} lack {sorted(set(figure_names(bench)) - named)} "
        f"and name {sorted(named - set(figure_names(bench)))} that the test does not read"
    )


def test_every_figure_named_by_a_spec_row_is_printed(runs):
    output = runs["plain"][1]
    named = spec_figures(CONFIG, runs["bench"])
    assert named, f"{CONFIG} has no spec row of {runs['bench']}"
    for name in named:
        assert re.search(rf"(?im)^{name}\s*=\s*{NUMBER}\s", output), f"the {runs['bench']} deck printed no {name}"


def test_spec_figures_of_another_bench_are_not_taken(tmp_path):
    config = tmp_path / "sarail.toml"
    config.write_text(
        '[[spec]]\nname = "a"\nfigure = "or_kit.rise_ratio"\n\n'
        '[[spec]]\nname = "b"\nfigure = "or_kit_extra.fall_ratio"\n\n'
        '[[spec]]\nname = "c"\nfigure = "sarail__th12_1.area_um2"\n'
    )
    assert spec_figures(config, "or_kit") == {"rise_ratio"}


# HAND CHECK OF THE INPUT CAPACITANCE

def sensed_pins(text, bench):
    """The pin of each cell whose node a 0 V source feeds from its driver."""
    found = {}
    for prefix, cell in BENCHES[bench]["cells"].items():
        lines = re.findall(rf"(?im)^x\S*\s+(.*?)\s+{cell}\s*$", text)
        assert len(lines) == 1, f"the deck instantiates {cell} {len(lines)} times, not once"
        nodes = lines[0].split()
        ports = our_devices(cell)[1] if cell.startswith("sarail__") else kit_devices(cell)[1]
        assert len(nodes) == len(ports), f"{cell} has {len(ports)} ports and the deck gives {len(nodes)} nodes"
        sensed = [port for port, node in zip(ports, nodes) if re.search(rf"(?im)^v\S+\s+\S+\s+{node}\s+0\s*$", text)]
        found[prefix] = sensed
    return found


@pytest.mark.parametrize("bench", [bench for bench in BENCHES if BENCHES[bench]["pins"]])
def test_charge_is_read_at_the_named_pin_of_each_cell(bench):
    pins = sensed_pins(deck(bench).read_text(), bench)
    assert pins == {prefix: [pin] for prefix, pin in BENCHES[bench]["pins"].items()}


@pytest.mark.parametrize("runs", [bench for bench in BENCHES if BENCHES[bench]["pins"]], indirect=True)
def test_input_capacitance_is_the_gate_area_times_the_oxide_capacitance(runs):
    pins = BENCHES[runs["bench"]]["pins"]
    values = runs["plain"][0]
    for prefix, cell in runs["cells"].items():
        devices = our_devices(cell)[0] if cell.startswith("sarail__") else kit_devices(cell)[0]
        hand = gate_femtofarads(devices, pins[prefix])
        measured = values[f"{prefix}_capacitance_ff"]
        assert agrees(measured, hand), (cell, pins[prefix], measured, hand)


@pytest.mark.parametrize("factor, agreed", [(1.09, True), (0.91, True), (1.11, False), (0.89, False), (2.0, False), (0.5, False), (-1.0, False)])
def test_agreement_passes_a_few_percent_and_fails_a_factor_of_two(factor, agreed):
    assert agrees(factor * 2.5, 2.5) is agreed


def test_hand_figure_of_th22_b_adds_its_four_gates():
    devices = our_devices("sarail__th22_1")[0]
    nfet, pfet = (GATE_FARADS_PER_UM2[f"sky130_fd_pr__{model}"] for model in ("nfet_01v8", "pfet_01v8_hvt"))
    assert gate_femtofarads(devices, "B") == pytest.approx(2 * 0.5 * 0.15 * (nfet + pfet) * 1e15)


def test_kit_cell_sizes_are_read_in_micrometres():
    devices, ports = kit_devices("sky130_fd_sc_hd__inv_1")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted(devices) == [
        ("sky130_fd_pr__nfet_01v8", "A", pytest.approx(0.65), pytest.approx(0.15)),
        ("sky130_fd_pr__pfet_01v8_hvt", "A", pytest.approx(1.0), pytest.approx(0.15)),
    ]


def test_pin_without_a_gate_is_refused():
    with pytest.raises(AssertionError, match="no transistor has its gate on Q"):
        gate_femtofarads(our_devices("sarail__th22_1")[0], "Q")


def test_model_without_a_gate_capacitance_is_refused():
    with pytest.raises(AssertionError, match="no gate capacitance per area for sky130_fd_pr__nfet_01v8_lvt"):
        gate_femtofarads([("sky130_fd_pr__nfet_01v8_lvt", "A", 0.42, 0.15)], "A")


@pytest.mark.parametrize("size", ["w=0.65", "w=650000n", "w=lots"])
def test_kit_size_without_its_micro_unit_is_refused(size, tmp_path, monkeypatch):
    spice = tmp_path / "kit.spice"
    spice.write_text(
        ".subckt sky130_fd_sc_hd__nokit_1 A VGND VNB VPB VPWR Y\n"
        f"X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 {size} l=150000u\n.ends\n"
    )
    monkeypatch.setitem(globals(), "KIT_CELLS", spice)
    with pytest.raises(AssertionError, match="unread size"):
        kit_devices("sky130_fd_sc_hd__nokit_1")


def test_kit_cell_that_is_not_in_the_kit_is_refused():
    with pytest.raises(AssertionError, match="has no sky130_fd_sc_hd__nokit_1"):
        kit_devices("sky130_fd_sc_hd__nokit_1")


# READING THE OUTPUT

def test_a_figure_that_failed_fails_by_name(runs, tmp_path):
    output = re.sub(r"(?im)^kit_fall_ps\s*=.*$", "kit_fall_ps = failed", runs["plain"][1])
    with pytest.raises(pytest.fail.Exception, match="kit_fall_ps = failed"):
        figures(output, tmp_path / "deck.log", figure_names(runs["bench"]))


def test_a_figure_that_is_missing_fails_by_name(runs, tmp_path):
    output = re.sub(r"(?im)^kit_energy_fj\s*=.*\n", "", runs["plain"][1])
    with pytest.raises(pytest.fail.Exception, match="no kit_energy_fj"):
        figures(output, tmp_path / "deck.log", figure_names(runs["bench"]))


def test_a_cell_instantiated_twice_is_refused():
    text = "* deck\nx1 a b z sarail__th22_1\nx2 a b y sarail__th22_1\n.end\n"
    with pytest.raises(AssertionError, match="2 times"):
        output_node(text, "sarail__th22_1")


@pytest.mark.parametrize("word, value", [("16n", 16e-9), ("100p", 100e-12), ("2e-9", 2e-9)])
def test_times_read_with_their_suffix(word, value):
    assert seconds(word) == pytest.approx(value)


def test_a_figure_that_overflows_fails_by_name(runs, tmp_path):
    output = re.sub(r"(?im)^kit_rise_ps\s*=.*$", "kit_rise_ps = 1e999", runs["plain"][1])
    with pytest.raises(pytest.fail.Exception, match="kit_rise_ps = 1e999"):
        figures(output, tmp_path / "deck.log", figure_names(runs["bench"]))


def test_a_garbled_time_is_refused():
    with pytest.raises(AssertionError, match="not a time"):
        seconds("16 ns")
