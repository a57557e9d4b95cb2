import os
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from sarail.layout.__main__ import draw_cell, main as layout_main
from sarail.layout.canvas import Canvas, joined_spans
from sarail.layout.implants import RULES as CHECKED, ImplantError, main as check_main, markers, read_known
from sarail.layout.layers import Layers
from sarail.library import cells
from sarail.tech import load_layers, load_rules

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "signoff" / "known_issues"
KIT_GDS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
CELLS = cells()
RULES = load_rules()


def probe(width=2.3):
    canvas = Canvas(SimpleNamespace(cell="probe", devices=[]))
    canvas.width = width
    canvas.draw_rails_and_wells()
    return canvas


def implant(canvas, layer):
    return db.Region(canvas.component.begin_shapes_rec(canvas.component.kcl.layer(*layer))).merged()


def step_boxes(canvas, layer, edge, sense):
    """Boxes of the implant beyond its band's inner edge, in um."""
    region = implant(canvas, layer)
    if sense > 0:
        beyond = region & db.Region(db.Box(-1000, round(edge * 1000), 100000, 100000))
    else:
        beyond = region & db.Region(db.Box(-1000, -100000, 100000, round(edge * 1000)))
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (piece.bbox() for piece in beyond.each()))


# IMPLANT STEPS
def test_n_diffusion_at_the_enclosure_gets_no_step():
    canvas = probe()
    canvas.box(Layers.diff, 0.9, 0.235, 1.4, 0.89)
    canvas.draw_implant_steps()
    assert step_boxes(canvas, Layers.nsdm, 1.015, 1) == []


def test_n_diffusion_just_past_the_enclosure_gets_a_step_as_wide_as_the_implant_width():
    canvas = probe()
    canvas.box(Layers.diff, 1.0, 0.235, 1.1, 0.895)
    canvas.draw_implant_steps()
    # 0.35 um grown by the enclosure is under nsdm.2 (0.38 um), so the step widens about its centre.
    assert step_boxes(canvas, Layers.nsdm, 1.015, 1) == [(0.86, 1.015, 1.24, 1.02)]


def test_p_diffusion_just_past_the_enclosure_lowers_the_p_implant():
    canvas = probe()
    canvas.box(Layers.diff, 0.9, 1.475, 1.4, 2.485)
    canvas.draw_implant_steps()
    assert step_boxes(canvas, Layers.psdm, 1.355, -1) == [(0.775, 1.35, 1.525, 1.355)]
    assert step_boxes(canvas, Layers.nsdm, 1.015, 1) == []


def steps_or_refusal(diffusion, refusal, steps):
    canvas = probe()
    canvas.box(Layers.diff, *diffusion)
    if refusal:
        with pytest.raises(ValueError, match=refusal):
            canvas.draw_implant_steps()
    else:
        canvas.draw_implant_steps()
        assert step_boxes(canvas, Layers.nsdm, 1.015, 1) == steps


@pytest.mark.parametrize("left, refusal", [
    (0.315, None),
    (0.31, "from x = 0.185 to 1.125 um comes within 0.185 um of a side of the cell"),
])
def test_step_keeps_half_the_spacing_from_a_side(left, refusal):
    steps_or_refusal((left, 0.235, 1.0, 0.915), refusal, [(0.19, 1.015, 1.125, 1.04)])


@pytest.mark.parametrize("top, refusal", [(0.945, None), (0.95, "comes within 0.2 um of a side of the cell")])
def test_deep_step_near_a_side_keeps_the_spacing_from_a_tap_cell(top, refusal):
    # 0.2 um from the side, a step up to 1.075 um comes 0.377 um from the corner of the tap cell's nsdm at 1.395 um.
    steps_or_refusal((0.325, 0.235, 1.0, top), refusal, [(0.2, 1.015, 1.125, 1.07)])


@pytest.mark.parametrize("top, refusal", [
    (1.225, None),
    (1.23, "probe: the n implant step from x = 0.775 to 1.525 um reaches the other implant"),
])
def test_step_that_reaches_the_p_implant_is_refused(top, refusal):
    steps_or_refusal((0.9, 0.235, 1.4, top), refusal, [(0.775, 1.015, 1.525, 1.35)])


@pytest.mark.parametrize("left, refusal", [
    (0.125, None),
    (0.12, "probe: n diffusion within nsd.5a of a side of its implant band"),
])
def test_diffusion_too_near_the_side_of_its_band_is_refused(left, refusal):
    steps_or_refusal((left, 0.235, 0.6, 0.5), refusal, [])


@pytest.mark.parametrize("gap, spans", [
    (0.375, [(0.5, 1.635, 0.03)]),
    (0.38, [(0.5, 0.88, 0.025), (1.26, 1.64, 0.03)]),
])
def test_steps_closer_than_the_spacing_are_joined(gap, spans):
    first = (0.5, 0.88, 0.025)
    second = (0.88 + gap, 0.88 + gap + 0.38, 0.03)
    for order in ((first, second), (second, first)):
        assert joined_spans(list(order), 5.0, 0.38, 0.38) == [pytest.approx(span) for span in spans]


def test_narrow_step_at_a_side_widens_inwards():
    assert joined_spans([(0.0, 0.2, 0.025)], 5.0, 0.38, 0.38) == [pytest.approx((0.0, 0.38, 0.025))]


# CHECK ON DRAWN CELLS
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert layout_main(CELLS + ["--out", str(out)]) == 0
    return out


def test_every_cell_passes_the_implant_check(built, capsys):
    gds = [str(built / f"sarail__{cell}.gds") for cell in CELLS]
    assert check_main(["--cells", *gds, "--known", str(KNOWN)]) == 0
    out = capsys.readouterr().out
    assert out.count("pass  sarail:drc:") == 2 * len(CELLS)


@pytest.mark.parametrize("cell, place", [
    ("th22_1", "(3.3, 0.965)"),
    ("th22d_1", "(3.78, 0.965)"),
    ("th22n_1", "(4.095, 0.965)"),
])
def test_check_finds_what_the_issue_deck_found_without_the_steps(cell, place, tmp_path, monkeypatch, capsys):
    # Issue 30 ran a KLayout deck with nsd.5a on these cells before the steps were drawn, and gave these places.
    monkeypatch.setattr(Canvas, "draw_implant_steps", lambda self: None)
    component, topology = draw_cell(cell)
    gds = tmp_path / f"{topology.cell}.gds"
    component.write_gds(gds)
    assert check_main(["--cells", str(gds), "--known", str(KNOWN)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL  sarail:drc:{topology.cell}/nsd.5a: 1 of 'min. enclosure of diffusion or tap by nsdm: 0.125 um' at {place}" in out
    assert f"pass  sarail:drc:{topology.cell}/psd.5a" in out


def test_every_kit_cell_with_diffusion_passes():
    # The kit steps its nsdm in mux4_1 and sdfrbp_1 and draws taps in tapvpwrvgnd_1, so these are judged too.
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    layers = load_layers()
    judged, found = 0, {}
    for top in layout.top_cells():
        active = db.Region(top.begin_shapes_rec(layout.layer(*layers["diff.drawing"])))
        active |= db.Region(top.begin_shapes_rec(layout.layer(*layers["tap.drawing"])))
        if active.is_empty():
            continue
        judged += 1
        for rule, own, opposite in CHECKED:
            points = markers(layout, top, rule, own, opposite, RULES, layers, KIT_GDS)
            if points:
                found[(top.name, rule)] = points
    assert found == {}
    assert judged > 400


# CHECK ON CASES
def write_case(path, boxes, tops=1):
    """A GDS of (layer, box in um) shapes, in one top cell unless told otherwise."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"case{index}")
        for layer, (x0, y0, x1, y1) in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


NSDM = (0.0, -0.19, 2.3, 1.015)
PSDM = (0.0, 1.355, 2.3, 2.91)


def run(tmp_path, boxes, known="", **options):
    gds = write_case(tmp_path / "case.gds", boxes, **options)
    listed = tmp_path / "known"
    listed.write_text(known)
    return check_main(["--cells", str(gds), "--known", str(listed)])


@pytest.mark.parametrize("top, result", [(0.89, 0), (0.891, 1)])
def test_n_enclosure_just_past_the_limit_fails(tmp_path, top, result):
    boxes = [(Layers.nsdm, NSDM), (Layers.psdm, PSDM), (Layers.diff, (0.5, 0.235, 1.0, top))]
    assert run(tmp_path, boxes) == result


@pytest.mark.parametrize("bottom, result", [(1.48, 0), (1.479, 1)])
def test_p_enclosure_just_past_the_limit_fails(tmp_path, bottom, result, capsys):
    boxes = [(Layers.nsdm, NSDM), (Layers.psdm, PSDM), (Layers.diff, (0.5, bottom, 1.0, 2.485))]
    assert run(tmp_path, boxes) == result
    if result:
        assert "FAIL  sarail:drc:case0/psd.5a: 1 of 'min. enclosure of diffusion or tap by psdm: 0.125 um'" in capsys.readouterr().out


def test_tap_is_judged_as_diffusion(tmp_path):
    boxes = [(Layers.nsdm, NSDM), (Layers.psdm, PSDM), ((65, 44), (0.5, 0.235, 1.0, 0.95))]
    assert run(tmp_path, boxes) == 1


def test_diffusion_across_the_implant_edge_fails(tmp_path):
    boxes = [(Layers.nsdm, NSDM), (Layers.diff, (0.5, 0.235, 1.0, 1.2))]
    assert run(tmp_path, boxes) == 1


@pytest.mark.parametrize("tap_left, result", [(1.0, 0), (1.005, 1)])
def test_butting_edge_is_exempt(tmp_path, tap_left, result):
    # n diffusion in nsdm up to x = 1.0 and a p tap in psdm beyond it, butting only when the tap starts at 1.0.
    boxes = [
        (Layers.nsdm, (0.0, 0.0, 1.0, 1.0)),
        (Layers.psdm, (1.0, 0.0, 2.0, 1.0)),
        (Layers.diff, (0.3, 0.3, 1.0, 0.6)),
        ((65, 44), (tap_left, 0.3, 1.5, 0.6)),
    ]
    assert run(tmp_path, boxes) == result


def test_places_are_listed_by_position_whatever_the_drawing_order(tmp_path, capsys):
    low = (Layers.diff, (0.5, 0.235, 0.9, 0.9))
    high = (Layers.diff, (1.5, 0.235, 1.9, 0.95))
    messages = []
    for order in ((low, high), (high, low)):
        assert run(tmp_path, [(Layers.nsdm, NSDM), (Layers.psdm, PSDM), *order]) == 1
        messages.append([line for line in capsys.readouterr().out.splitlines() if "nsd.5a" in line])
    assert messages[0] == messages[1]
    assert "2 of" in messages[0][0] and messages[0][0].endswith("at (0.7, 0.9575), (1.7, 0.9825)")


@pytest.mark.parametrize("option, passed, failed", [
    ("--rows", "pass  sarail:abutment:rows_2.72um/psd.5a", "FAIL  sarail:abutment:rows_2.72um/nsd.5a: 1 of"),
    ("--routed", None, "FAIL  sarail:routed:drc/KLayout: nsd.5a: 1 of"),
])
def test_array_and_block_items_carry_the_names_of_the_issue(tmp_path, capsys, option, passed, failed):
    gds = write_case(tmp_path / "case.gds", [(Layers.nsdm, NSDM), (Layers.psdm, PSDM), (Layers.diff, (0.5, 0.235, 1.0, 0.95))])
    (tmp_path / "known").write_text("")
    assert check_main([option, str(gds), "--known", str(tmp_path / "known")]) == 1
    out = capsys.readouterr().out
    assert failed in out
    if passed:
        assert passed in out
    else:
        assert "at (0.75, 0.9825) in case0" in out


def test_no_layout_to_check_is_refused(tmp_path):
    (tmp_path / "known").write_text("")
    with pytest.raises(SystemExit) as stop:
        check_main(["--known", str(tmp_path / "known")])
    assert stop.value.code == 2


# KNOWN ISSUES
def test_listed_failure_passes_and_is_printed(tmp_path, capsys):
    boxes = [(Layers.nsdm, NSDM), (Layers.diff, (0.5, 0.235, 1.0, 0.95))]
    assert run(tmp_path, boxes, "sarail:drc:case0/nsd.5a  the step is not drawn\n") == 0
    assert "known sarail:drc:case0/nsd.5a" in capsys.readouterr().out


def test_listed_row_under_which_nothing_fails_is_refused(tmp_path, capsys):
    boxes = [(Layers.nsdm, NSDM), (Layers.diff, (0.5, 0.235, 1.0, 0.85))]
    assert run(tmp_path, boxes, "sarail:drc:case0/nsd.5a  the step is not drawn\n") == 1
    assert "nothing fails under it" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("sarail:drc:case0/nsd.5a\n", ":1: a row needs a name and a reason"),
    ("\nfirst  one\nfirst  two\n", ":3: first is listed twice"),
])
def test_garbled_known_list_names_file_and_line(tmp_path, text, message):
    path = tmp_path / "known"
    path.write_text(text)
    with pytest.raises(ImplantError, match=f"{path}{message}"):
        read_known(path)


def test_committed_known_list_reads():
    read_known(KNOWN)


# BAD INPUT
def test_missing_gds_is_named(tmp_path, capsys):
    missing = tmp_path / "missing.gds"
    assert check_main(["--cells", str(missing), "--known", str(KNOWN)]) == 2
    assert f"{missing}: no such GDS" in capsys.readouterr().err


def test_garbled_gds_is_named(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert check_main(["--cells", str(garbled), "--known", str(KNOWN)]) == 2
    assert f"{garbled}: not a readable GDS" in capsys.readouterr().err


def test_two_top_cells_are_refused(tmp_path, capsys):
    assert run(tmp_path, [(Layers.nsdm, NSDM), (Layers.diff, (0.5, 0.235, 1.0, 0.8))], tops=2) == 2
    assert "2 top cells, where one is needed" in capsys.readouterr().err


def test_layout_without_diffusion_is_refused(tmp_path, capsys):
    assert run(tmp_path, [(Layers.nsdm, NSDM)]) == 2
    assert "no diffusion or tap in case0" in capsys.readouterr().err


def test_missing_known_list_is_named(tmp_path, capsys):
    gds = write_case(tmp_path / "case.gds", [(Layers.nsdm, NSDM), (Layers.diff, (0.5, 0.235, 1.0, 0.8))])
    assert check_main(["--cells", str(gds), "--known", str(tmp_path / "absent")]) == 2
    assert "absent: no known-issues list" in capsys.readouterr().err
