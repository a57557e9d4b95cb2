from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sarail.characterise.schematic import schematic_spice
from test_c_element_kit import AGREEMENT, EXTRA_FARADS, VDD, composed, deck_parameter, figures, ngspice, output_node

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "or_kit.sp"
SCHEMATIC = ROOT / "cells" / "th12_1" / "sarail__th12_1.cdl"
CELLS = {"th12": "sarail__th12_1", "kit": "sky130_fd_sc_hd__or2_1"}
DELAYS = ("rise_ps", "fall_ps")
FIGURES = [f"{cell}_{name}" for cell in CELLS for name in (*DELAYS, "energy_fj")] + ["rise_ratio", "fall_ratio", "energy_ratio"]


# RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("or_kit")
    assert DECK.is_file(), f"{DECK} is missing"
    text = DECK.read_text()
    netlist = folder / "sarail__th12_1.spice"
    netlist.write_text(schematic_spice(SCHEMATIC))
    loads = [f"cextra_{cell} {output_node(text, name)} 0 {EXTRA_FARADS:g}" for cell, name in CELLS.items()]
    decks = {"plain": composed(text, netlist), "loaded": composed(text, netlist, loads)}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(ngspice, folder / name, deck, FIGURES) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()} | {"half_period": deck_parameter(text, "period") / 2}


# HAND CHECK OF THE ENERGY

@pytest.mark.parametrize("cell", CELLS)
def test_extra_load_adds_its_c_vdd_squared_to_the_cell_supply(runs, cell):
    plain, loaded = runs["plain"][0], runs["loaded"][0]
    hand = EXTRA_FARADS * VDD ** 2 * 1e15
    grown = loaded[f"{cell}_energy_fj"] - plain[f"{cell}_energy_fj"]
    assert grown == pytest.approx(hand, rel=AGREEMENT), (cell, plain[f"{cell}_energy_fj"], loaded[f"{cell}_energy_fj"], hand)


# FIGURES

@pytest.mark.parametrize("run", ["plain", "loaded"])
def test_delays_lie_between_zero_and_the_half_period(runs, run):
    values = runs[run][0]
    half_period_ps = runs["half_period"] * 1e12
    for cell in CELLS:
        for name in DELAYS:
            assert 0 < values[f"{cell}_{name}"] < half_period_ps, (run, cell, name, values[f"{cell}_{name}"], half_period_ps)


def test_ratios_are_th12_over_the_kit(runs):
    values = runs["plain"][0]
    for name in ("rise", "fall", "energy"):
        unit = "fj" if name == "energy" else "ps"
        expected = values[f"th12_{name}_{unit}"] / values[f"kit_{name}_{unit}"]
        assert values[f"{name}_ratio"] == pytest.approx(expected, rel=1e-3), name


def test_b_is_held_low_in_both_cells():
    text = DECK.read_text()
    for prefix in ("th12", "kit"):
        assert f"\nx{prefix}_b1 0 0 0 drive drive {prefix}_b_inverted sky130_fd_sc_hd__inv_1\n" in text
