import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sarail.tech import (
    LAYERS_PATH,
    REPOSITORY_ROOT,
    RULES_PATH,
    TechError,
    layer,
    load_layers,
    load_rules,
    rule,
)
from sarail.tech.generate import (
    BLOAT,
    CIFOUTPUT,
    KLAYOUT,
    MAGIC,
    RULES,
    Finding,
    Rule,
    bloat_findings,
    cifoutput_findings,
    generate,
    gdsii_style,
    kit_files,
    klayout_findings,
    magic_findings,
    magic_section,
    magic_units,
    main,
    read_klayout_outputs,
    read_layers,
    resolve,
    rules_text,
)

CASES = Path(__file__).parent / "cases" / "tech"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT = PDK_ROOT / "sky130A" / "libs.tech"



def test_kit_is_installed():
    assert KIT.is_dir(), f"kit sky130A not found under {PDK_ROOT}"


@pytest.fixture(autouse=True)
def default_kit(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)


@pytest.fixture
def kit_copy(tmp_path):
    files = kit_files(tmp_path / "pdk", "sky130A")
    for role, path in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit_files(PDK_ROOT, "sky130A")[role], path)
    return tmp_path / "pdk", files


def garble(path, old, new, near="", after=None):
    lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
    start = 0
    if after is not None:
        start = next(index for index, line in enumerate(lines) if after in line)
    index = next(index for index in range(start, len(lines)) if old in lines[index] and near in lines[index])
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("".join(lines), encoding="utf-8")
    return index + 1


# KIT NAME


def test_kit_nokit_is_refused_by_generator_and_loader(tmp_path, monkeypatch, capsys):
    with pytest.raises(TechError, match="nokit"):
        generate(PDK_ROOT, "nokit", tmp_path / "out")
    with pytest.raises(TechError, match="nokit"):
        load_rules(kit="nokit")
    monkeypatch.setenv("PDK", "nokit")
    assert main(["--output", str(tmp_path / "out")]) == 1
    assert "nokit" in capsys.readouterr().err
    with pytest.raises(TechError, match="nokit"):
        load_layers()
    assert not (tmp_path / "out").exists()


# COMMITTED TABLES


def test_committed_tables_equal_fresh_ones(tmp_path):
    command = [sys.executable, "-m", "sarail.tech", "--pdk-root", str(PDK_ROOT), "--output", str(tmp_path)]
    environment = {**os.environ, "PDK": "sky130A"}
    subprocess.run(command, cwd=REPOSITORY_ROOT, env=environment, check=True, capture_output=True)
    assert (tmp_path / "layers.toml").read_text() == LAYERS_PATH.read_text()
    assert (tmp_path / "rules.toml").read_text() == RULES_PATH.read_text()


def test_committed_rules_hold_the_expected_values():
    expected = {
        "difftap.1": 0.15, "difftap.3": 0.27, "poly.1a": 0.15, "poly.2": 0.21, "licon.2": 0.17, "licon.3": 0.17,
        "npc.1": 0.27, "npc.2": 0.27, "nsdm.1": 0.38, "nsdm.2": 0.38, "psdm.1": 0.38, "psdm.2": 0.38,
        "hvtp.1": 0.38, "hvtp.2": 0.38, "nwell.1": 0.84, "nwell.2a": 1.27, "li.1": 0.17, "li.3": 0.17,
        "li.5": 0.08, "li.6": 0.0561, "ct.1_a": 0.17, "ct.2": 0.19, "m1.1": 0.14, "m1.2": 0.14, "m1.4": 0.03,
        "m1.5": 0.06, "m1.6": 0.083, "poly.4": 0.075, "poly.7": 0.25, "poly.8": 0.13, "licon.5a": 0.04,
        "licon.5c": 0.06, "licon.8": 0.05, "licon.8a": 0.08, "licon.11": 0.05, "licon.14": 0.19,
        "licon.9": 0.235, "difftap.8": 0.18, "difftap.9": 0.34, "hvtp.4": 0.36, "npc.grow": 0.1,
        "nsd.5a": 0.125, "psd.5a": 0.125,
    }
    assert load_rules() == expected


def test_rule_table_has_one_row_a_key():
    keys = [row.key for row in RULES]
    assert len(keys) == len(set(keys))


def test_layers_agree_with_the_kit_layer_map_and_deck():
    mapped = {}
    for line in (KIT / "klayout" / "tech" / "sky130A.map").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4:
            mapped[(fields[0], fields[1])] = (int(fields[2]), int(fields[3]))
    layers = load_layers()
    assert layers["li1.drawing"] == mapped[("li1", "NET,SPNET,VIA")]
    assert layers["li1.pin"] == mapped[("li1", "LEFPIN,PIN")]
    assert layers["met1.drawing"] == mapped[("met1", "LEFPIN,NET,SPNET,PIN,VIA")]
    assert layers["mcon.drawing"] == mapped[("mcon", "VIA,LEFPIN,PIN")]
    deck = (KIT / "klayout" / "drc" / "sky130A_mr.drc").read_text(encoding="utf-8")
    marker = re.search(r"^areaid_sc = polygons\((\d+), (\d+)\)", deck, re.MULTILINE)
    assert layers["areaid.sc"] == (int(marker[1]), int(marker[2]))


def test_rules_agree_with_the_kit_rule_text():
    deck = (KIT / "klayout" / "drc" / "sky130A_mr.drc").read_text(encoding="utf-8")
    magic = (KIT / "magic" / "sky130A.tech").read_text()
    rules = load_rules()
    for name in ("poly.2", "li.3"):
        message = re.search(r'"' + re.escape(name) + r' : [^"]*: ([0-9.]+)um"', deck)
        assert rules[name] == float(message[1])
    statement = re.search(r"spacing pc alldiff (\d+) touching_illegal \\\s*\"poly contact spacing to diffusion", magic)
    assert rules["licon.14"] == int(statement[1]) / 1000


# GARBLED KIT FILES


@pytest.mark.parametrize(
    "role, old, new, near, after",
    [
        ("layers", "<source>67/20@1</source>", "<source>67/2O@1</source>", "", None),
        ("layers", "<name>li1.drawing - 67/20</name>", "<name>li1.drawing - 67/20</nam>", "", None),
        ("layers", "<name>met1.drawing - 68/20</name>", "<name>met1.drawing - 68/21</name>", "", None),
        (KLAYOUT, ': 0.21um")', ': O.21um")', "poly.2", None),
        (MAGIC, "allfetsstd,allfetsspecial 130", "allfetsstd,allfetsspecial 13O", "", None),
        (MAGIC, "\t75 corner_ok", "\t7S corner_ok", "", None),
        (MAGIC, "grow 100", "grow 1OO", "", "layer NPC pc"),
    ],
)
def test_garbled_kit_line_names_file_and_line(kit_copy, tmp_path, role, old, new, near, after):
    pdk_root, files = kit_copy
    line = garble(files[role], old, new, near, after)
    with pytest.raises(TechError, match=re.escape(f"{files[role]}:{line}:")):
        generate(pdk_root, "sky130A", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_kit_file_is_named_and_old_tables_stay(kit_copy, tmp_path):
    pdk_root, files = kit_copy
    files[MAGIC].unlink()
    output = tmp_path / "out"
    output.mkdir()
    (output / "rules.toml").write_text("old\n")
    with pytest.raises(TechError, match=re.escape(str(files[MAGIC]))):
        generate(pdk_root, "sky130A", output)
    assert sorted(path.name for path in output.iterdir()) == ["rules.toml"]
    assert (output / "rules.toml").read_text() == "old\n"


@pytest.mark.parametrize("near", ["overhang *ndiff,rndiff nfet", "overhang *mvndiff,mvrndiff mvnfet"])
def test_magic_rule_with_two_values_is_refused_in_either_order(kit_copy, tmp_path, near):
    pdk_root, files = kit_copy
    garble(files[MAGIC], " 250 ", " 260 ", near)
    with pytest.raises(TechError, match=r"poly\.7 has different values: .*0\.2[56] at .*0\.2[56] at"):
        generate(pdk_root, "sky130A", tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("near", ["  not_sram_nsdm.not(areaid_ce)", "  nsdm.not(areaid_ce)"])
def test_deck_rule_with_two_values_is_refused_in_either_order(kit_copy, tmp_path, near):
    pdk_root, files = kit_copy
    line = garble(files[KLAYOUT], "space(0.38, euclidian).output(\"nsdm.1\", \"nsdm.1 : min. nsdm spacing in periphery : 0.38um", "space(0.39, euclidian).output(\"nsdm.1\", \"nsdm.1 : min. nsdm spacing in periphery : 0.39um", near)
    with pytest.raises(TechError, match=rf"nsdm\.1 has different values: .*:{line}"):
        generate(pdk_root, "sky130A", tmp_path / "out")


@pytest.mark.parametrize(
    "old, new, near",
    [
        # The other nsdm.1 line still gives 0.38, so only the check of every line catches this one.
        ('0.38um")', "0.38um)", "not_sram_nsdm.not(areaid_ce)"),
        ('0.14um")', "0.14um)", 'output("m1.1"'),
    ],
)
def test_deck_rule_line_the_pattern_cannot_read_names_file_and_line(kit_copy, tmp_path, old, new, near):
    pdk_root, files = kit_copy
    line = garble(files[KLAYOUT], old, new, near)
    with pytest.raises(TechError, match=re.escape(f"{files[KLAYOUT]}:{line}: ")):
        generate(pdk_root, "sky130A", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_deck_reader_refuses_every_output_call_it_cannot_read(tmp_path):
    path = tmp_path / "deck.drc"
    lines = [
        'poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")',
        '# poly.space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um)',
        'a.output("x", "x : 1.0um").b.output("y", "y : 1.0um)',
    ]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(TechError, match=re.escape(f"{path}:3: ")):
        read_klayout_outputs(path)


def test_missing_rule_names_the_kit_file(kit_copy, tmp_path):
    pdk_root, files = kit_copy
    garble(files[MAGIC], "(licon.8a)", "(licon.8b)")
    with pytest.raises(TechError, match=re.escape(f"{files[MAGIC]}: Magic drc rule licon.8a not found")):
        generate(pdk_root, "sky130A", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_layer_number_just_past_the_gds_limit_is_refused(kit_copy, tmp_path):
    pdk_root, files = kit_copy
    garble(files["layers"], "<name>li1.drawing - 67/20</name>", "<name>li1.drawing - 65536/20</name>")
    line = garble(files["layers"], "<source>67/20@1</source>", "<source>65536/20@1</source>")
    with pytest.raises(TechError, match=re.escape(f"{files['layers']}:{line}: '65536/20@1' does not fit")):
        generate(pdk_root, "sky130A", tmp_path / "out")


# KIT READERS ON SMALL CASES


def test_layer_reader_keeps_purposes_and_renames_the_cell_marker():
    layers = read_layers(CASES / "layers.lyp")
    assert layers == {"li1.drawing": (67, 20), "areaid.sc": (81, 4), "top.drawing": (65535, 0)}


def test_deck_reader_skips_comments_and_checks_units():
    path = CASES / "deck.drc"
    outputs = read_klayout_outputs(path)

    def value(rule_row):
        return resolve(rule_row, klayout_findings(path, outputs, rule_row), path)

    assert value(Rule("poly.2", KLAYOUT, "poly.2")) == 0.21
    assert value(Rule("nsdm.1", KLAYOUT, "nsdm.1")) == 0.38
    assert value(Rule("li.6", KLAYOUT, "li.6", area=True)) == 0.0561
    with pytest.raises(TechError, match=re.escape(f"{path}:11: KLayout deck rule m1.1 is 0.1404, off the 1 nm grid")):
        value(Rule("m1.1", KLAYOUT, "m1.1"))
    with pytest.raises(TechError, match=re.escape(f"{path}:9: KLayout deck rule li.6 should be a length")):
        value(Rule("li.6", KLAYOUT, "li.6"))
    with pytest.raises(TechError, match=re.escape(f"{path}:10: no value")):
        value(Rule("licon.1", KLAYOUT, "licon.1"))


def read_magic_case(name):
    path = CASES / name
    text = path.read_text()
    drc = magic_section(path, text, "drc")
    gdsii = gdsii_style(path, magic_section(path, text, "cifoutput"))
    cif_unit, drc_unit = magic_units(path, gdsii, drc)
    return path, drc, gdsii, cif_unit, drc_unit


@pytest.fixture
def magic_case():
    return read_magic_case("statements.tech")


def test_magic_reader_joins_continued_statements(magic_case):
    path, drc, gdsii, cif_unit, drc_unit = magic_case

    def value(rule_row):
        if rule_row.source == CIFOUTPUT:
            return resolve(rule_row, cifoutput_findings(path, gdsii, cif_unit, rule_row), path)
        return resolve(rule_row, magic_findings(path, drc, drc_unit, rule_row), path)

    assert value(Rule("poly.2", MAGIC, "poly.2")) == 0.21
    assert value(Rule("poly.4", MAGIC, "poly.4")) == 0.075
    assert value(Rule("poly.7", MAGIC, "poly.7", "N-Diffusion overhang of nFET")) == 0.25
    assert value(Rule("li.6", MAGIC, "li.6", area=True)) == 0.0561
    assert value(Rule("npc.grow", CIFOUTPUT, "NPC pc")) == 0.1
    with pytest.raises(TechError, match=r"poly\.7 has different values"):
        value(Rule("poly.7", MAGIC, "poly.7"))
    with pytest.raises(TechError, match="capm.7 not found"):
        value(Rule("capm.7", MAGIC, "capm.7"))
    with pytest.raises(TechError, match=re.escape(f"{path}:48: cannot read a value from a edge4way")):
        value(Rule("difftap.2", MAGIC, "diff/tap.2"))
    with pytest.raises(TechError, match=re.escape(f"{path}:49: value of width for (li.1) does not parse")):
        value(Rule("li.1", MAGIC, "li.1"))
    with pytest.raises(TechError, match=re.escape(f"{path}:21: layer NSDM baseNSDM has no grow")):
        value(Rule("nsdm.grow", CIFOUTPUT, "NSDM baseNSDM"))


def test_implant_enclosure_is_the_first_distance_of_every_bloat_or_of_its_templayer():
    path, _, gdsii, cif_unit, _ = read_magic_case("bloat.tech")

    def value(name):
        row = Rule("nsd.5a", BLOAT, name)
        return resolve(row, bloat_findings(path, gdsii, cif_unit, row), path)

    # The drc style's templayer of the same name, at 999, is not read.
    assert value("baseNSDM") == 0.125
    with pytest.raises(TechError, match=re.escape(f"rule baseUNEQUAL has different values: 0.125 at {path}:17, 0.13 at {path}:18")):
        value("baseUNEQUAL")
    with pytest.raises(TechError, match=re.escape(f"{path}:21: bloat-or of templayer baseGARBLED does not parse")):
        value("baseGARBLED")
    with pytest.raises(TechError, match=re.escape(f"{path}:24: bloat-or of templayer baseNOSTAR does not parse")):
        value("baseNOSTAR")
    with pytest.raises(TechError, match="rule baseMISSING not found"):
        value("baseMISSING")


@pytest.mark.parametrize("value, message", [(0.001, None), (0.0014, "off the 1 nm grid"), (0.0, "not positive")])
def test_rule_off_the_nanometre_grid_or_zero_is_refused(value, message):
    row = Rule("m1.4", KLAYOUT, "791_m1.4")
    findings = [Finding(value, False, "deck.drc:7")]
    if message is None:
        assert resolve(row, findings, "deck.drc") == 0.001
    else:
        with pytest.raises(TechError, match=f"deck.drc:7: KLayout deck rule 791_m1.4 .*{message}"):
            resolve(row, findings, "deck.drc")


def test_deck_message_that_disagrees_with_its_check_is_refused(kit_copy, tmp_path):
    pdk_root, files = kit_copy
    line = garble(files[KLAYOUT], "poly.width(0.15, euclidian)", "poly.width(0.14, euclidian)", "")
    with pytest.raises(TechError, match=re.escape(f"{files[KLAYOUT]}:{line}: the check of poly.1a uses [0.14]")):
        generate(pdk_root, "sky130A", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_rule_values_are_written_to_the_nanometre():
    rows = (Rule("a", KLAYOUT, "a"), Rule("b", KLAYOUT, "b"), Rule("c", KLAYOUT, "c", area=True))
    text = rules_text("sky130A", {"a": 1.0, "b": 0.1234, "c": 0.0561}, rows)
    assert re.findall(r'^"\w" = (\S+)', text, re.MULTILINE) == ["1.0", "0.123", "0.0561"]


# LOADER


def write_table(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


def test_loader_reads_the_committed_tables():
    assert layer("li1.drawing") == load_layers()["li1.drawing"]
    assert rule("poly.2") == load_rules()["poly.2"]


def test_loader_missing_key_names_the_key():
    with pytest.raises(TechError, match="no layer named li9.drawing"):
        layer("li9.drawing")
    with pytest.raises(TechError, match="no rule named poly.99"):
        rule("poly.99")


def test_loader_missing_file_is_named(tmp_path):
    with pytest.raises(TechError, match=re.escape(f"{tmp_path / 'absent.toml'}: no such file")):
        load_rules(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "text, message",
    [
        ('kit = "sky130A"\n[rules]\n"poly.2" = = 0.21\n', r"Invalid value \(at line 3, column 12\)"),
        ('kit = "sky130A"\n[rules]\n"poly.2" = "0.21"\n', r":3: rule poly.2 must be a positive number"),
        ('kit = "sky130A"\n[rules]\n"poly.2" = 0\n', r":3: rule poly.2 must be a positive number"),
        ('kit = "sky130A"\n[rules]\n"poly.2" = true\n', r":3: rule poly.2 must be a positive number"),
        ('kit = "sky130A"\n"poly.2" = 0.21\n', r":2: unexpected entry poly.2"),
        ('kit = "sky130A"\n', r": no \[rules\] table"),
        ('kit = "nokit"\n[rules]\n', r":1: the table is for kit nokit"),
    ],
)
def test_loader_garbled_rule_table_names_file_and_line(tmp_path, text, message):
    path = write_table(tmp_path, text)
    with pytest.raises(TechError, match=re.escape(str(path)) + ".*" + message):
        load_rules(path)


@pytest.mark.parametrize(
    "loader, text, line",
    [
        (load_rules, 'kit = "sky130A"\n[rules]\n"poly.2" = = 0.21\n"poly.1a" = 0.15\n', 3),
        (load_layers, 'kit = "sky130A"\n\n[layers]\n"li1.drawing" = [67 20]\n"li1.pin" = [67, 16]\n', 4),
        (load_layers, 'kit = "sky130A"\n[layers]\n"li1.drawing" = [67, 20', 3),
    ],
)
def test_loader_toml_syntax_error_names_the_line(tmp_path, loader, text, line):
    path = write_table(tmp_path, text)
    with pytest.raises(TechError, match=re.escape(f"{path}:{line}: TOML syntax error, ")):
        loader(path)


def test_loader_smallest_positive_rule_is_kept(tmp_path):
    path = write_table(tmp_path, 'kit = "sky130A"\n[rules]\n"m1.4" = 0.001\n')
    assert load_rules(path) == {"m1.4": 0.001}


@pytest.mark.parametrize(
    "value, accepted",
    [("[65535, 0]", True), ("[65536, 0]", False), ("[67, -1]", False), ("[67, 20, 0]", False), ('[67, "20"]', False)],
)
def test_loader_layer_numbers_fit_gds(tmp_path, value, accepted):
    path = write_table(tmp_path, f'kit = "sky130A"\n[layers]\n"li1.drawing" = {value}\n')
    if accepted:
        assert load_layers(path) == {"li1.drawing": (65535, 0)}
    else:
        with pytest.raises(TechError, match=re.escape(f"{path}:3: layer li1.drawing must be [layer, datatype]")):
            load_layers(path)


def test_loader_unquoted_dotted_layer_name_names_its_line(tmp_path):
    path = write_table(tmp_path, 'kit = "sky130A"\n[layers]\nli1.drawing = [67, 20]\n')
    with pytest.raises(TechError, match=re.escape(f"{path}:3: layer li1 must be [layer, datatype]")):
        load_layers(path)
