from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import Corner
from sarail.characterise.liberty import Measured, library_text
from sarail.characterise.session import LOADS_PF, SLEWS_NS
from sarail.topology import load
from sarail.views.liberty import parse

ROOT = Path(__file__).resolve().parents[1]
TWO_OUTPUTS = ROOT / "tests" / "cases" / "liberty_picks" / "two_outputs.toml"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def measured(topology, capacitance_pf):
    """Figures of every arc at every grid point; the pin charge of each arc gives the capacitance_pf of its (pin, output, edge)."""
    points = {}
    for number, arc in enumerate(arcs(topology)):
        charges = {
            f"pin_{edge}": -capacitance_pf.get((arc.pin, arc.output, edge), 0.001) * 1e-12 * CORNER.vdd
            for edge in ("rise", "fall")
        }
        for slew_index in range(len(SLEWS_NS)):
            for load_index in range(len(LOADS_PF)):
                points[(number, slew_index, load_index)] = {
                    "delay_rise": 1e-10, "transition_rise": 5e-11, "delay_fall": 1.2e-10, "transition_fall": 6e-11,
                    "supply_rise": -1e-14, "bulk_rise": 0.0, "supply_fall": -1e-14, "bulk_fall": 0.0,
                    "window_rise": 2e-9, "window_fall": 2e-9, **charges,
                }
    leakage = {
        number: {"supply": -1e-13, "bulk": 0.0, **{f"level_{name.lower()}": CORNER.vdd * value for name, value in state.outputs}}
        for number, state in enumerate(states(topology))
    }
    return Measured(topology, CORNER, points, leakage, 10.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("to_z, to_y", [(0.002, 0.003), (0.003, 0.002)], ids=["greater_to_y", "greater_to_z"])
def test_pin_capacitance_is_the_greatest_over_the_arcs_of_the_pin(edge, to_z, to_y):
    topology = load(TWO_OUTPUTS)
    assert [(arc.pin, arc.output) for arc in arcs(topology)].count(("A", "Z")) == 1
    assert [arc.pin for arc in arcs(topology)].count("A") == 2
    text = library_text(CORNER, [measured(topology, {("A", "Z", edge): to_z, ("A", "Y", edge): to_y})], "test")
    pin = parse(text).cell("sarail__case_two_outputs").pin("A")
    greatest = getattr(pin, f"{edge}_capacitance")
    other = getattr(pin, f"{OTHER_EDGE[edge]}_capacitance")
    assert greatest == pytest.approx(0.003)
    assert other == pytest.approx(0.001)
    assert pin.capacitance == pytest.approx(0.002)
