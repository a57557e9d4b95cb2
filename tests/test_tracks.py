import re
from pathlib import Path

import pytest

from sarail.layout.access import AccessError, read_macro, read_macros
from sarail.layout.tracks import free_tracks, kit_lef, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
INNER = [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]


def tracks_of(name, macro=None):
    return free_tracks(read_macro(CASES / name, macro))


# COUNT

def test_li1_blocks_no_track():
    assert tracks_of("tracks_li1_only.lef") == INNER


def test_obstruction_at_the_spacing_blocks_only_the_track_it_covers():
    assert tracks_of("tracks_obs_at_spacing.lef") == [0.51, 0.85, 1.19, 1.87, 2.21]


@pytest.mark.parametrize("case, blocked", [
    ("tracks_obs_five_nm_low.lef", [1.19, 1.53]),
    ("tracks_obs_five_nm_high.lef", [1.53, 1.87]),
])
def test_obstruction_five_nm_inside_the_spacing_blocks_its_neighbour(case, blocked):
    assert tracks_of(case) == [track for track in INNER if track not in blocked]


def test_met1_pin_blocks_its_track():
    assert tracks_of("tracks_met1_pin.lef") == [0.51, 1.19, 1.53, 1.87, 2.21]


@pytest.mark.parametrize("macro, tracks", [
    ("sarail__case_1", INNER),
    ("sarail__case_2", [0.51, 1.19, 1.53, 1.87, 2.21]),
])
def test_macro_is_chosen_by_name(macro, tracks):
    assert tracks_of("tracks_two_macros.lef", macro) == tracks


def test_origin_shifts_the_shapes(tmp_path):
    # ORIGIN 0 -1 moves every shape down by 1 um onto the row, so shapes drawn 1 um high count the same.
    path = tmp_path / "shifted.lef"
    text = (CASES / "tracks_obs_at_spacing.lef").read_text().replace("ORIGIN 0.000 0.000", "ORIGIN 0.000 -1.000")
    text = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", lambda m: f"RECT {m[1]} {float(m[2]) + 1:.3f} {m[3]} {float(m[4]) + 1:.3f} ;", text)
    path.write_text(text)
    assert free_tracks(read_macro(path)) == [0.51, 0.85, 1.19, 1.87, 2.21]


def test_kit_majority_gate_leaves_the_six_inner_tracks():
    assert free_tracks(read_macro(kit_lef(), "sky130_fd_sc_hd__maj3_1")) == INNER


def test_met1_bars_of_the_first_th22_block_every_track():
    assert tracks_of("th22_1_met1_bars.lef") == []


# REFUSALS

# COMMITTED TH22 CELLS

TH22_CELLS = ["th22_1", "th22_2", "th22n_1", "th22d_1"]


@pytest.mark.parametrize("cell", TH22_CELLS)
def test_committed_th22_cell_leaves_every_inner_track_free(cell):
    assert free_tracks(read_macro(ROOT / "lef" / f"sarail__{cell}.lef")) == INNER


def met1_outside_rails(path):
    macro = read_macro(path)
    pins = [name for name, pin in macro.pins.items() if name not in ("VPWR", "VGND") and any(rect[0] == "met1" for rect in pin.rects)]
    return pins + [rect for rect in macro.obstructions if rect[0] == "met1"]


@pytest.mark.parametrize("cell", TH22_CELLS)
def test_committed_th22_cell_has_met1_only_in_its_rails(cell):
    assert met1_outside_rails(ROOT / "lef" / f"sarail__{cell}.lef") == []


def test_first_th22_has_met1_outside_its_rails():
    assert met1_outside_rails(CASES / "th22_1_met1_bars.lef")[0] == "Z"


def test_garbled_rect_names_file_and_line():
    with pytest.raises(AccessError, match=re.escape(f"{CASES / 'obs_garbled_rect.lef'}:24: RECT does not parse")):
        read_macro(CASES / "obs_garbled_rect.lef")


def test_missing_lef_is_named(tmp_path):
    with pytest.raises(AccessError, match=re.escape(f"{tmp_path / 'none.lef'}: ")):
        read_macro(tmp_path / "none.lef")


def test_missing_macro_is_named_with_its_file():
    with pytest.raises(AccessError, match=re.escape(f"{CASES / 'tracks_two_macros.lef'}: no MACRO sarail__case_3")):
        read_macro(CASES / "tracks_two_macros.lef", "sarail__case_3")


def test_many_macros_need_a_name():
    with pytest.raises(AccessError, match="expected one MACRO, found 2"):
        read_macro(CASES / "tracks_two_macros.lef")


def test_macro_without_size_is_refused(tmp_path):
    path = tmp_path / "sizeless.lef"
    path.write_text((CASES / "tracks_li1_only.lef").read_text().replace("  SIZE 1.380 BY 2.720 ;\n", ""))
    with pytest.raises(AccessError, match=re.escape(f"{path}: MACRO sarail__case_1 has no SIZE")):
        free_tracks(read_macro(path))


@pytest.mark.parametrize("line", ["  SIZE 1.380 2.720 ;\n", "  ORIGIN 0.000 ;\n"])
def test_garbled_size_or_origin_names_file_and_line(tmp_path, line):
    path = tmp_path / "garbled.lef"
    text = (CASES / "tracks_li1_only.lef").read_text()
    keyword = line.split()[0]
    text = re.sub(rf"  {keyword} .*\n", line, text)
    path.write_text(text)
    with pytest.raises(AccessError, match=re.escape(f"{path}:") + r"\d+: " + keyword + " does not parse"):
        read_macro(path)


def test_polygon_is_refused_with_file_and_line(tmp_path):
    path = tmp_path / "polygon.lef"
    text = (CASES / "tracks_obs_at_spacing.lef").read_text()
    path.write_text(text.replace("RECT 0.345 1.400 1.035 1.660 ;", "POLYGON 0.345 1.400 1.035 1.400 1.035 1.660 0.345 1.660 ;"))
    with pytest.raises(AccessError, match=re.escape(f"{path}:37: POLYGON is not read")):
        read_macro(path)


@pytest.mark.parametrize("case, old, new, message", [
    ("tracks_obs_at_spacing.lef", "  END\nEND sarail__case_1", "END sarail__case_1", "38: OBS has no END before END sarail__case_1"),
    ("tracks_obs_at_spacing.lef", "  END VPWR\n", "  END VGND\n", "34: END VGND closes nothing open in MACRO sarail__case_1"),
    ("tracks_obs_at_spacing.lef", "  SITE unithd ;\n", "  SITE unithd ;\n  LAYER met1 ;\n  RECT 0.000 0.000 1.000 1.000 ;\n", "10: RECT outside PIN and OBS"),
    ("tracks_two_macros.lef", "sarail__case_2", "sarail__case_1", "36: MACRO sarail__case_1 is given twice"),
])
def test_lef_out_of_order_names_file_and_line(tmp_path, case, old, new, message):
    path = tmp_path / "broken.lef"
    text = (CASES / case).read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(AccessError, match=re.escape(f"{path}:{message}")):
        read_macros(path)


def test_macro_without_end_fails(tmp_path):
    path = tmp_path / "open.lef"
    path.write_text((CASES / "tracks_two_macros.lef").read_text().replace("END sarail__case_1\n", ""))
    with pytest.raises(AccessError, match=re.escape(f"{path}:") + r"\d+: MACRO sarail__case_1 has no END before MACRO sarail__case_2"):
        read_macro(path, "sarail__case_2")


# COMMAND

def test_command_prints_count_and_heights(capsys):
    assert main([str(CASES / "tracks_two_macros.lef"), "--macro", "sarail__case_2"]) == 0
    assert capsys.readouterr().out == "sarail__case_2: 5 free met1 tracks, at y = 0.51, 1.19, 1.53, 1.87, 2.21 um\n"


def test_command_prints_none(capsys):
    assert main([str(CASES / "th22_1_met1_bars.lef")]) == 0
    assert capsys.readouterr().out == "sarail__th22_1: 0 free met1 tracks\n"


@pytest.mark.parametrize("case, arguments", [
    ("pin_garbled_rect.lef", []),
    ("none.lef", []),
    ("tracks_two_macros.lef", ["--macro", "sarail__case_3"]),
])
def test_command_fails_on_bad_input_with_the_file_named(case, arguments, capsys):
    assert main([str(CASES / case), *arguments]) != 0
    assert str(CASES / case) in capsys.readouterr().err
