import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sarail.characterise.schematic import schematic_spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sarail.toml"
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A"
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
# Each bench puts one of our cells, by its figure prefix, beside a kit cell.
BENCHES = {
    "c_element_kit": {"th22": "sarail__th22_1", "kit": "sky130_fd_sc_hd__maj3_1"},
    "or_kit": {"th12": "sarail__th12_1", "kit": "sky130_fd_sc_hd__or2_1"},
}
VDD, TEMP = 1.8, 25
EXTRA_FARADS = 20e-15
# The extra load adds its C VDD^2 to the supply that drives Z. Its slower edge adds some short-circuit charge
# in the output stage, a few percent, so 10 % passes that and still fails a factor of 2 or a swapped sign.
AGREEMENT = 0.10
DELAYS = ("rise_ps", "fall_ps")


def deck(bench):
    return ROOT / "benches" / f"{bench}.sp"


def figure_names(cells):
    return [f"{cell}_{name}" for cell in cells for name in (*DELAYS, "energy_fj")] + ["rise_ratio", "fall_ratio", "energy_ratio"]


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
    bench, cells = request.param, BENCHES[request.param]
    folder = tmp_path_factory.mktemp(bench)
    path = deck(bench)
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    ours = next(name for name in cells.values() if name.startswith("sarail__"))
    netlist = folder / f"{ours}.spice"
    netlist.write_text(schematic_spice(ROOT / "cells" / ours.removeprefix("sarail__") / f"{ours}.cdl"))
    loads = [f"cextra_{cell} {output_node(text, name)} 0 {EXTRA_FARADS:g}" for cell, name in cells.items()]
    decks = {"plain": composed(text, netlist), "loaded": composed(text, netlist, loads)}
    names = figure_names(cells)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(ngspice, folder / name, text, names) for name, text in decks.items()}
        found = {name: future.result() for name, future in futures.items()}
    return found | {"half_period": deck_parameter(text, "period") / 2, "cells": cells}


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
    for name in ("rise", "fall", "energy"):
        unit = "fj" if name == "energy" else "ps"
        expected = values[f"{ours}_{name}_{unit}"] / values[f"kit_{name}_{unit}"]
        assert values[f"{name}_ratio"] == pytest.approx(expected, rel=1e-3), name


def test_or_kit_holds_b_low_in_both_cells():
    text = deck("or_kit").read_text()
    for prefix in ("th12", "kit"):
        assert f"\nx{prefix}_b1 0 0 0 drive drive {prefix}_b_inverted sky130_fd_sc_hd__inv_1\n" in text


# READING THE OUTPUT

def test_a_figure_that_failed_fails_by_name(runs, tmp_path):
    output = re.sub(r"(?im)^kit_fall_ps\s*=.*$", "kit_fall_ps = failed", runs["plain"][1])
    with pytest.raises(pytest.fail.Exception, match="kit_fall_ps = failed"):
        figures(output, tmp_path / "deck.log", figure_names(runs["cells"]))


def test_a_figure_that_is_missing_fails_by_name(runs, tmp_path):
    output = re.sub(r"(?im)^kit_energy_fj\s*=.*\n", "", runs["plain"][1])
    with pytest.raises(pytest.fail.Exception, match="no kit_energy_fj"):
        figures(output, tmp_path / "deck.log", figure_names(runs["cells"]))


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
        figures(output, tmp_path / "deck.log", figure_names(runs["cells"]))


def test_a_garbled_time_is_refused():
    with pytest.raises(AssertionError, match="not a time"):
        seconds("16 ns")
