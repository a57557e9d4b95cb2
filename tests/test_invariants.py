import re
import stat
from pathlib import Path

import pytest

from sarail.benches import invariants as bench
from sarail.benches.invariants import BenchError, Waveform
from sarail.topology import load
from sarail.topology.invariants import read_vectors

ROOT = Path(__file__).resolve().parents[1]
CELL = "sarail__th22_1"
VECTORS = ROOT / "tests" / "cases" / f"{CELL}.vectors"
NETLIST = ROOT / "cells" / "th22_1" / f"{CELL}.cdl"
VDD = 1.8
PROBES = ["v(z)", "v(xdut.x_z)"]


@pytest.fixture(scope="module")
def topology():
    return load(ROOT / "cells" / "th22_1" / "topology.toml")


@pytest.fixture(scope="module")
def vectors():
    return read_vectors(VECTORS)


# HELPERS

def ideal(vectors, vdd=VDD):
    """Samples at each step's start, middle and end, at the rail each step expects."""
    times, z, storage = [], [], []
    for index, step in enumerate(vectors.steps):
        value = bench.VALUES[step.outputs["Z"]] * vdd
        for tenth in (1, 5, 10):
            times.append(bench.seconds((index * 10 + tenth) * bench.STEP_PS // 10))
            z.append(value)
            storage.append(vdd - value)
    times.insert(0, 0.0)
    z.insert(0, z[0])
    storage.insert(0, storage[0])
    return times, z, storage


def waveform(times, z, storage, path="case.txt"):
    return Waveform(Path(path), list(times), {"v(z)": list(z), "v(xdut.x_z)": list(storage)})


def results_text(times, z, storage):
    rows = [f" {time:.8e}  {a:.8e}  {b:.8e} " for time, a, b in zip(times, z, storage)]
    return "\n".join([" time            v(z)            v(xdut.x_z)", *rows]) + "\n"


def sample_index(times, step, tenth):
    return times.index(bench.seconds((step * 10 + tenth) * bench.STEP_PS // 10))


def stop(vectors):
    return bench.seconds(len(vectors.steps) * bench.STEP_PS)


# RESULTS FILE

def test_results_are_read(tmp_path, vectors):
    times, z, storage = ideal(vectors)
    path = tmp_path / "plain.txt"
    path.write_text(results_text(times, z, storage))
    read = bench.read_results(path, PROBES, stop(vectors))
    assert read.times == times and read.columns["v(z)"] == z


def test_missing_results_file_fails(tmp_path, vectors):
    path = tmp_path / "plain.txt"
    with pytest.raises(BenchError, match=f"^{path}: no such file"):
        bench.read_results(path, PROBES, stop(vectors))


@pytest.mark.parametrize(
    "change, line, fragment",
    [
        (lambda lines: lines.__setitem__(5, lines[5].replace("e", "x", 1)), 6, "not a row of numbers"),
        (lambda lines: lines.__setitem__(5, lines[5].rsplit(None, 1)[0]), 6, "2 numbers, expected 3"),
        (lambda lines: lines.__setitem__(0, " time v(z)"), 1, "expected time v(z) v(xdut.x_z)"),
        (lambda lines: lines.__setitem__(3, lines[1]), 4, "runs backwards"),
        (lambda lines: lines.__delitem__(slice(-3, None)), 29, "the run ends at 108 ns, the stimulus needs 0 to 120 ns"),
        (lambda lines: lines.__delitem__(slice(1, None)), 1, "the run ends at no sample"),
        (lambda lines: lines.clear(), 1, "empty"),
    ],
)
def test_garbled_results_file_fails(tmp_path, vectors, change, line, fragment):
    lines = results_text(*ideal(vectors)).splitlines()
    change(lines)
    path = tmp_path / "plain.txt"
    path.write_text("\n".join(lines) + "\n" if lines else "")
    with pytest.raises(BenchError) as caught:
        bench.read_results(path, PROBES, stop(vectors))
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ") and fragment in message, message


NON_FINITE = ["nan", "NaN", "-nan", "inf", "-inf", "+Infinity", "1e999"]


@pytest.mark.parametrize("word", NON_FINITE)
@pytest.mark.parametrize("column", [0, 1])
def test_non_finite_value_fails(tmp_path, vectors, word, column):
    lines = results_text(*ideal(vectors)).splitlines()
    words = lines[5].split()
    words[column] = word
    lines[5] = "  ".join(words)
    path = tmp_path / "plain.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError) as caught:
        bench.read_results(path, PROBES, stop(vectors))
    message = str(caught.value)
    assert message.startswith(f"{path}:6: ") and f"{word!r} is not a finite number" in message, message


# COUNTING

def test_ideal_run_has_no_error(vectors):
    assert bench.judge(vectors, ["Z"], waveform(*ideal(vectors)), VDD, held_only=False) == []


@pytest.mark.parametrize(
    "step, end, failing",
    [
        (2, 0.9 * VDD - 1e-6, True),
        (2, 0.9 * VDD + 1e-6, False),
        (4, 0.1 * VDD + 1e-6, True),
        (4, 0.1 * VDD - 1e-6, False),
    ],
)
def test_end_value_band(vectors, step, end, failing):
    times, z, storage = ideal(vectors)
    z[sample_index(times, step, 10)] = end
    failures = bench.judge(vectors, ["Z"], waveform(times, z, storage), VDD, held_only=False)
    ended = [failure for failure in failures if "ended at" in failure.reason]
    assert [failure.step for failure in ended] == ([step] if failing else [])


@pytest.mark.parametrize("step, level, failing", [(3, 0.5 * VDD - 1e-6, True), (3, 0.5 * VDD + 1e-6, False), (1, 0.5 * VDD + 1e-6, True), (1, 0.5 * VDD - 1e-6, False)])
@pytest.mark.parametrize("tenth", [1, 5])
def test_held_value_crossing_half_vdd(vectors, step, level, failing, tenth):
    """A dip of a held 1 (step 3) or a bump of a held 0 (step 1), early or midway through the step."""
    times, z, storage = ideal(vectors)
    z[sample_index(times, step, tenth)] = level
    failures = bench.judge(vectors, ["Z"], waveform(times, z, storage), VDD, held_only=False)
    assert [(failure.step, "crossed" in failure.reason) for failure in failures] == ([(step, True)] if failing else [])


@pytest.mark.parametrize("order", [(0.2, 1.0), (1.0, 0.2)])
def test_worst_sample_of_a_step_is_found_in_either_order(vectors, order):
    times, z, storage = ideal(vectors)
    z[sample_index(times, 3, 1)], z[sample_index(times, 3, 5)] = order
    failures = bench.judge(vectors, ["Z"], waveform(times, z, storage), VDD, held_only=False)
    assert [failure.reason for failure in failures] == ["crossed 0.900 V, reaching 0.200 V, while it keeps 1"]


def test_changing_output_may_cross(vectors):
    times, z, storage = ideal(vectors)
    z[sample_index(times, 2, 1)] = 0.0
    assert bench.judge(vectors, ["Z"], waveform(times, z, storage), VDD, held_only=False) == []


def test_a_step_counts_once(vectors):
    times, z, storage = ideal(vectors)
    z[sample_index(times, 3, 5)] = 0.0
    z[sample_index(times, 3, 10)] = 0.0
    z[sample_index(times, 8, 10)] = 0.0
    failures = bench.judge(vectors, ["Z"], waveform(times, z, storage), VDD, held_only=False)
    # Step 3 crosses, step 8 ends low and so crosses too.
    assert [(failure.step, failure.reason.split()[0]) for failure in failures] == [(3, "ended"), (3, "crossed"), (8, "ended"), (8, "crossed")]
    assert bench.count_steps(failures) == 2


def test_stressed_run_counts_only_held_steps(vectors):
    times, z, storage = ideal(vectors)
    z[sample_index(times, 2, 10)] = 0.0
    z[sample_index(times, 3, 10)] = 0.0
    failures = bench.judge(vectors, ["Z"], waveform(times, z, storage), VDD, held_only=True)
    assert {failure.step for failure in failures} == {3}
    assert vectors.steps[3].outputs["Z"] == "H"


def test_interpolated_end_value(vectors):
    times, z, storage = ideal(vectors)
    end = sample_index(times, 0, 10)
    del times[end], z[end], storage[end]
    assert waveform(times, z, storage).at("v(z)", bench.seconds(bench.STEP_PS)) == pytest.approx(0.0)
    with pytest.raises(BenchError, match="no sample around"):
        waveform(times, z, storage).at("v(z)", stop(vectors) + 1e-9)


# DECK

def test_held_steps_last_ten_nanoseconds_at_full_stress():
    assert bench.STEP_PS - 2 * bench.RAMP_PS >= 10000
    assert bench.STRESS_AMPERES == 1e-6


def pwl_points(text):
    words = re.fullmatch(r"pwl\((.*)\)", text)[1].split()
    return [(int(time.removesuffix("p")), float(value)) for time, value in zip(words[::2], words[1::2])]


def test_stress_acts_against_the_held_value(vectors):
    points = pwl_points(bench.stress_wave(vectors, "Z"))
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    for index, step in enumerate(vectors.steps):
        middle = index * bench.STEP_PS + bench.STEP_PS // 2
        value = [value for time, value in points if time <= middle][-1]
        # The output held high has its storage node low, so current is pushed in, and the reverse.
        assert value == {"H": 1, "L": -1}.get(step.outputs["Z"], 0), (index, step)


def test_input_ramps(vectors):
    points = pwl_points(bench.input_wave(vectors, "A", VDD))
    assert points[:3] == [(0, 0), (bench.STEP_PS, 0), (bench.STEP_PS + bench.RAMP_PS, VDD)]
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_deck(topology, vectors):
    text = bench.deck_text(topology, vectors, ["a", "b", "0", "0", "vpwr", "vpwr", "z"], Path("/h.spice"), Path("/n.spice"), VDD, "tt_025C_1v80")
    assert '.include "/h.spice"' in text and '.include "/n.spice"' in text
    assert "xdut a b 0 0 vpwr vpwr z sarail__th22_1" in text
    assert "gstress_z 0 xdut.x_z stress_z 0 0" in text
    assert "set num_threads=1" in text
    transients = re.findall(r"(?m)^tran .*$", text)
    assert transients == [f"tran 10p {len(vectors.steps) * bench.STEP_PS}p 0 20p"] * 2
    control = text[text.index(".control"):]
    assert control.index("wrdata plain.txt") < control.index("alter @gstress_z[gain]=1e-06") < control.index("wrdata stressed.txt")


# NETLIST

def test_subckt_ports_and_nets(topology):
    ports, nets = bench.read_subckt(NETLIST, CELL)
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    assert "x_z" in nets
    assert bench.connections(topology, ports, NETLIST) == ["a", "b", "0", "0", "vpwr", "vpwr", "z"]


def test_subckt_continuation_line(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt {CELL} A B\n+ VGND Z\nM1 x_z A VGND VGND nfet w=1\n.ends\n")
    assert bench.read_subckt(path, CELL) == (["A", "B", "VGND", "Z"], {"x_z", "a", "vgnd", "nfet"})


@pytest.mark.parametrize(
    "text, fragment",
    [
        (".subckt other A B\n.ends\n", f"no .subckt {CELL}"),
        (f"* cells\n.subckt {CELL} A B Z\nM1 a b c d n\n", f":2: .subckt {CELL} has no .ends"),
    ],
)
def test_subckt_refusals(tmp_path, text, fragment):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=re.escape(fragment)):
        bench.read_subckt(path, CELL)


def test_port_mismatch_is_refused(topology):
    with pytest.raises(BenchError, match="has ports A B VGND VPWR Z, the topology declares"):
        bench.connections(topology, ["A", "B", "VGND", "VPWR", "Z"], NETLIST)


def test_unknown_cell_is_refused():
    with pytest.raises(BenchError, match="cell sarail__nokit_1 is described by no cells"):
        bench.find_topology(ROOT, "sarail__nokit_1")


# COMMAND

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text())
    folder = tmp_path / "run"
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder, "SIGNOFF_VDD": VDD, "SIGNOFF_CORNER": "tt_025C_1v80"}.items():
        monkeypatch.setenv(name, str(value))
    return folder


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_command_prints_figures(tmp_path, monkeypatch, capsys, corner, vectors):
    times, z, storage = ideal(vectors)
    good = tmp_path / "good.txt"
    good.write_text(results_text(times, z, storage))
    z[sample_index(times, 3, 5)] = 0.0
    z[sample_index(times, 8, 10)] = 0.0
    bad = tmp_path / "bad.txt"
    bad.write_text(results_text(times, z, storage))
    fake_ngspice(tmp_path, monkeypatch, f"cp {good} plain.txt\ncp {bad} stressed.txt\n")
    assert bench.main([CELL], root=ROOT) == 0
    printed = capsys.readouterr()
    assert printed.out == "errors = 0\npartial_null_errors = 2\n"
    assert "stressed run, step 4 (line 8, 01 H), Z crossed 0.900 V" in printed.err
    assert (corner / "invariants.sp").is_file()
    assert (corner / "steps.txt").read_text().count("stressed run") == 3


def test_command_fails_when_the_output_is_nan(tmp_path, monkeypatch, capsys, corner, vectors):
    times, z, storage = ideal(vectors)
    first = sample_index(times, 1, 1)
    z[first:] = [float("nan")] * (len(z) - first)
    results = tmp_path / "nan.txt"
    results.write_text(results_text(times, z, storage))
    fake_ngspice(tmp_path, monkeypatch, f"cp {results} plain.txt\ncp {results} stressed.txt\n")
    assert bench.main([CELL], root=ROOT) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"error: {corner / 'plain.txt'}:{first + 2}: 'nan' is not a finite number"), printed.err


@pytest.mark.parametrize(
    "script, fragment",
    [
        ("exit 1\n", "ngspice exited with 1"),
        ("echo 'Error: unknown subckt: xdut'\n", "ngspice reported 'Error: unknown subckt: xdut'"),
        ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep too small"),
        ("exit 0\n", "plain.txt: no such file, so the run wrote no results"),
    ],
)
def test_command_fails_when_the_simulation_fails(tmp_path, monkeypatch, capsys, corner, script, fragment):
    fake_ngspice(tmp_path, monkeypatch, script)
    assert bench.main([CELL], root=ROOT) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error: ") and fragment in printed.err, printed.err


@pytest.mark.parametrize("vdd", ["nan", "-inf", "1.8V"])
def test_command_fails_on_a_supply_that_is_no_finite_number(tmp_path, monkeypatch, capsys, corner, vectors, vdd):
    results = tmp_path / "good.txt"
    results.write_text(results_text(*ideal(vectors)))
    fake_ngspice(tmp_path, monkeypatch, f"cp {results} plain.txt\ncp {results} stressed.txt\n")
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert bench.main([CELL], root=ROOT) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"error: SIGNOFF_VDD is not a finite number: {vdd!r}\n"


def test_command_fails_without_ngspice(tmp_path, monkeypatch, capsys, corner):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert bench.main([CELL], root=ROOT) == 1
    assert "ngspice is not on the path" in capsys.readouterr().err


def test_command_fails_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main([CELL], root=ROOT) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_command_fails_without_storage_net(tmp_path, monkeypatch, capsys, corner):
    netlist = Path(bench.os.environ["SIGNOFF_NETLIST"])
    netlist.write_text(netlist.read_text().replace("X_Z", "n_other"))
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    assert bench.main([CELL], root=ROOT) == 1
    assert f"{netlist}: .subckt {CELL} has no net x_z, the storage node of Z" in capsys.readouterr().err


def test_command_fails_on_garbled_vectors(tmp_path, monkeypatch, capsys, corner):
    root = tmp_path / "project"
    (root / "cells" / "th22_1").mkdir(parents=True)
    (root / "tests" / "cases").mkdir(parents=True)
    (root / "cells" / "th22_1" / "topology.toml").write_text((ROOT / "cells" / "th22_1" / "topology.toml").read_text())
    garbled = root / "tests" / "cases" / f"{CELL}.vectors"
    garbled.write_text((ROOT / "tests" / "cases" / "vectors" / "garbled_line.vectors").read_text())
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    assert bench.main([CELL], root=root) == 1
    assert f"{garbled}:6: not a step" in capsys.readouterr().err


# CELLS OF THE REGISTER RANK

def cell_paths(cell):
    short = cell.removeprefix("sarail__")
    return ROOT / "cells" / short / "topology.toml", ROOT / "tests" / "cases" / f"{cell}.vectors"


def level_at(points, time):
    """The value of a PWL source at a time, between its points."""
    before = [(at, value) for at, value in points if at <= time]
    after = [(at, value) for at, value in points if at > time]
    if not after:
        return before[-1][1]
    (t0, v0), (t1, v1) = before[-1], after[0]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


@pytest.mark.parametrize("cell", ["sarail__th22n_1", "sarail__th22d_1"])
def test_reset_is_driven_low_outside_the_reset_section(cell):
    topology_path, vectors_path = cell_paths(cell)
    vectors = read_vectors(vectors_path)
    lines = vectors_path.read_text().splitlines()
    section = lines.index("# reset against every state") + 1
    first = next(index for index, step in enumerate(vectors.steps) if step.line > section)
    points = pwl_points(bench.input_wave(vectors, "RST", VDD))
    # Sample the start and middle of every step before the section, and the start of its first step.
    times = sorted({index * bench.STEP_PS + offset for index in range(first) for offset in (0, bench.STEP_PS // 2)} | {first * bench.STEP_PS})
    assert all(level_at(points, time) == 0 for time in times)
    highs = [index for index, step in enumerate(vectors.steps) if step.inputs["RST"]]
    assert len(highs) == 6 and highs[0] >= first
    for index in highs:
        assert level_at(points, index * bench.STEP_PS + bench.STEP_PS // 2) == VDD
        assert vectors.steps[index].outputs["Z"] in "01"


def test_reset_steps_carry_no_stress():
    topology_path, vectors_path = cell_paths("sarail__th22n_1")
    vectors = read_vectors(vectors_path)
    points = pwl_points(bench.stress_wave(vectors, "Z"))
    for index, step in enumerate(vectors.steps):
        if step.inputs["RST"]:
            assert level_at(points, index * bench.STEP_PS + bench.STEP_PS // 2) == 0


def test_th44_set_is_short_enough_for_ci():
    vectors = read_vectors(cell_paths("sarail__th44_1")[1])
    # 24 orders of one code, nine steps each, so 2.592 us a transient where every pairing took 62 us.
    assert len(vectors.steps) == 216
    assert bench.seconds(len(vectors.steps) * bench.STEP_PS) == pytest.approx(2.592e-6)


def test_th12_deck_has_no_stressed_run():
    topology_path, vectors_path = cell_paths("sarail__th12_1")
    vectors = read_vectors(vectors_path)
    assert not bench.held_steps(vectors)
    text = bench.deck_text(load(topology_path), vectors, ["a", "b", "0", "0", "vpwr", "vpwr", "z"], Path("/h.spice"), Path("/n.spice"), VDD, "tt_025C_1v80")
    assert len(re.findall(r"(?m)^tran ", text)) == 1
    assert "alter" not in text and "stressed.txt" not in text


def project_with(tmp_path, cell):
    """A copy of the project's topology and stimulus set of one cell, with a netlist holding its schematic."""
    topology_path, vectors_path = cell_paths(cell)
    root = tmp_path / "project"
    (root / "cells" / topology_path.parent.name).mkdir(parents=True)
    (root / "tests" / "cases").mkdir(parents=True)
    (root / "cells" / topology_path.parent.name / "topology.toml").write_text(topology_path.read_text())
    (root / "tests" / "cases" / vectors_path.name).write_text(vectors_path.read_text())
    return root


@pytest.fixture
def th12_corner(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "th12_1" / "sarail__th12_1.cdl").read_text())
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    folder = tmp_path / "run"
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder, "SIGNOFF_VDD": VDD, "SIGNOFF_CORNER": "tt_025C_1v80"}.items():
        monkeypatch.setenv(name, str(value))
    return folder


def th12_results(vectors):
    times, z, storage = ideal(vectors)
    return results_text(times, z, storage)


def test_th12_command_notes_that_no_step_is_held(tmp_path, monkeypatch, capsys, th12_corner):
    vectors = read_vectors(cell_paths("sarail__th12_1")[1])
    good = tmp_path / "good.txt"
    good.write_text(th12_results(vectors))
    fake_ngspice(tmp_path, monkeypatch, f"cp {good} plain.txt\n")
    assert bench.main(["sarail__th12_1"], root=ROOT) == 0
    printed = capsys.readouterr()
    assert printed.out == (
        "errors = 0\n"
        "partial_null_errors = 0\n"
        "note: sarail__th12_1 has no held step, so no step was stressed and partial_null_errors is 0 by default\n"
    )


def test_th12_command_still_counts_plain_errors(tmp_path, monkeypatch, capsys, th12_corner):
    vectors = read_vectors(cell_paths("sarail__th12_1")[1])
    times, z, storage = ideal(vectors)
    z[sample_index(times, 1, 10)] = 0.0
    bad = tmp_path / "bad.txt"
    bad.write_text(results_text(times, z, storage))
    fake_ngspice(tmp_path, monkeypatch, f"cp {bad} plain.txt\n")
    assert bench.main(["sarail__th12_1"], root=ROOT) == 0
    out = capsys.readouterr().out
    assert out.startswith("errors = 1\npartial_null_errors = 0\nnote: ")


def test_held_cell_prints_no_note(tmp_path, monkeypatch, capsys, corner, vectors):
    good = tmp_path / "good.txt"
    good.write_text(results_text(*ideal(vectors)))
    fake_ngspice(tmp_path, monkeypatch, f"cp {good} plain.txt\ncp {good} stressed.txt\n")
    assert bench.main([CELL], root=ROOT) == 0
    assert "note" not in capsys.readouterr().out


def test_held_cell_without_its_stressed_results_fails(tmp_path, monkeypatch, capsys, corner, vectors):
    good = tmp_path / "good.txt"
    good.write_text(results_text(*ideal(vectors)))
    fake_ngspice(tmp_path, monkeypatch, f"cp {good} plain.txt\n")
    assert bench.main([CELL], root=ROOT) == 1
    assert "stressed.txt: no such file" in capsys.readouterr().err
