import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sarail.toml"
CELL = "sarail__th22_1"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
DRAW = [sys.executable, "-m", "sarail.layout", "th22_1", "--out", "build/gds"]
EXTRACT = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), CELL]
# th44_1 still has nfet fingers of 0.36 um, which Magic extracts as special_nfet_01v8.
NARROW = "sarail__th44_1"
NARROW_GDS = ROOT / "build" / "gds" / f"{NARROW}.gds"
NARROW_NETLIST = ROOT / "build" / "extracted" / f"{NARROW}.spice"
NARROW_DRAW = [sys.executable, "-m", "sarail.layout", "th44_1", "--out", "build/gds"]
NARROW_EXTRACT = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), NARROW]
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CORNERS = {"tt_025C_1v80": ("tt", 1.8, 25), "ss_125C_1v60": ("ss", 1.6, 125), "ff_n40C_1v95": ("ff", 1.95, -40)}
STORAGE = "x_z"
PRINTED = re.compile(r"^v\((?:z|xdut\.x_z)\)\s*=", re.IGNORECASE)
VALUE = re.compile(r"^(v\((?:z|xdut\.x_z)\))\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.IGNORECASE)

# The layout takes about 4 s, the extraction 2 s and one ngspice run 6 s on the shared 2-core machine.
DRAW_SECONDS = 60
EXTRACT_SECONDS = 60
NGSPICE_SECONDS = 120

# Operating points as (A, B, preset Z, expected Z). The driven states start from the opposite Z.
STATES = [
    (1, 1, 0, 1),
    (0, 0, 1, 0),
    (1, 0, 1, 1),
    (1, 0, 0, 0),
    (0, 1, 1, 1),
    (0, 1, 0, 0),
]


# SUBPROCESSES


def run(command, seconds, cwd):
    # Kill the whole process group at the time-out, so that no tool started by the command is left running.
    process = subprocess.Popen(
        command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True
    )
    try:
        output, _ = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise AssertionError(f"{' '.join(command)} in {cwd} did not finish within {seconds} s") from None
    return process.returncode, output


def build(command, seconds):
    code, output = run(command, seconds, ROOT)
    assert code == 0, f"{' '.join(command)}: exit {code}\n{output[-2000:]}"


def draw_and_extract(draw, extract, gds, netlist):
    netlist.unlink(missing_ok=True)
    drawn = gds.stat().st_mtime_ns if gds.is_file() else 0
    build(draw, DRAW_SECONDS)
    assert gds.is_file() and gds.stat().st_mtime_ns > drawn, f"{' '.join(draw)} did not redraw {gds}"
    build(extract, EXTRACT_SECONDS)
    assert netlist.is_file(), f"{' '.join(extract)} wrote no {netlist}"
    assert netlist.stat().st_mtime_ns > gds.stat().st_mtime_ns, f"{netlist} is older than {gds}"
    return netlist


# OPERATING POINTS


def spice_options():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def deck(netlist, process, vdd, temp):
    lines = [
        f"* {CELL} operating points on the extracted netlist",
        f".lib {MODELS} {process}",
        f".include {netlist}",
        f".temp {temp}",
        f".options {spice_options()}",
        ".param preset=0",
        f"vdd vpwr 0 {vdd}",
        "va a 0 0",
        "vb b 0 0",
        f"xdut a b 0 0 vpwr vpwr z {CELL}",
        f".nodeset v(z)={{preset}} v(xdut.{STORAGE})={{{vdd}-preset}}",
        ".control",
        "set num_threads=1",
    ]
    # Change the preset before the inputs, because reset rebuilds the circuit and drops earlier alters.
    # Destroy each plot, so that an op that fails prints nothing rather than the values before it.
    for a, b, preset, _ in STATES:
        lines += [
            f"alterparam preset={vdd * preset:g}",
            "reset",
            f"alter va dc={vdd * a:g}",
            f"alter vb dc={vdd * b:g}",
            "op",
            f"print v(z) v(xdut.{STORAGE})",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder, seconds=NGSPICE_SECONDS):
    folder.mkdir()
    (folder / "op.sp").write_text(text)
    code, output = run(["ngspice", "-b", "op.sp"], seconds, folder)
    (folder / "op.log").write_text(output)
    return code, output


def run_corners(netlist, folder):
    def corner_run(corner):
        process, vdd, temp = CORNERS[corner]
        code, output = simulate(deck(netlist, process, vdd, temp), folder / corner)
        return f"{netlist.name} at {corner}", vdd, code, output

    with ThreadPoolExecutor(max_workers=min(len(CORNERS), len(os.sched_getaffinity(0)))) as pool:
        return list(pool.map(corner_run, CORNERS))


def read_values(text, where):
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not PRINTED.match(line.strip()):
            continue
        match = VALUE.match(line.strip())
        if not match or not math.isfinite(float(match.group(2))):
            raise AssertionError(f"{where}: line {number} is not a voltage: {line.strip()}")
        values.append((match.group(1).lower(), float(match.group(2))))
    if len(values) != 2 * len(STATES):
        raise AssertionError(f"{where}: expected {2 * len(STATES)} printed voltages, found {len(values)}")
    return values


def check_corner(where, vdd, code, output):
    assert code == 0, f"{where}: ngspice exit {code}\n{output[-2000:]}"
    assert "could not find a valid modelname" not in output, f"{where}: a device size has no model"
    values = read_values(output, where)
    assert [name for name, _ in values] == ["v(z)", f"v(xdut.{STORAGE})"] * len(STATES), f"{where}: printed {values}"
    failures = []
    for (a, b, preset, expected), (_, z), (_, storage) in zip(STATES, values[0::2], values[1::2]):
        high, low = (z, storage) if expected else (storage, z)
        if not (high > 0.9 * vdd and low < 0.1 * vdd):
            failures.append(
                f"{where}: A = {a}, B = {b} from Z = {preset} gives Z {z} V, X_Z {storage} V, not Z = {expected}"
            )
    return failures


# HOLD DEVICES


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def without_hold_devices(netlist, target):
    # Magic names the devices itself, so we find the hold devices by their gate on Z and a diffusion on X_Z.
    kept, removed = [], []
    for line in logical_lines(netlist.read_text()):
        fields = line.lower().split()
        if len(fields) > 5 and fields[0].startswith("x") and fields[2] == "z" and STORAGE in (fields[1], fields[3]):
            removed.append(line)
        else:
            kept.append(line)
    target.write_text("\n".join(kept) + "\n")
    return removed


def device_kind(line):
    model = line.split()[5]
    kinds = [kind for kind in ("nfet", "pfet") if kind in model]
    assert len(kinds) == 1, f"{line}: model {model} is neither one nfet nor one pfet"
    return kinds[0]


# TESTS


@pytest.fixture(scope="module")
def extracted():
    return draw_and_extract(DRAW, EXTRACT, GDS, NETLIST)


def nfet_models(netlist):
    """(model, width) of each extracted nfet."""
    found = []
    for line in logical_lines(netlist.read_text()):
        fields = line.split()
        width = re.search(r"\bw=([0-9.]+)", line)
        if len(fields) > 5 and fields[0].lower().startswith("x") and "nfet" in fields[5]:
            assert width, f"{netlist}: {line} has no w"
            found.append((fields[5], float(width[1])))
    return found


def test_wide_nfet_fingers_are_extracted_as_nfet_01v8(extracted):
    # th22_1 has no nfet narrower than 0.42 um since it was resized against the kit's C-element.
    models = nfet_models(extracted)
    assert len(models) == 7
    assert all(model == "sky130_fd_pr__nfet_01v8" and width >= 0.42 for model, width in models), models


def test_narrow_nfet_fingers_are_extracted_as_special_nfet():
    netlist = draw_and_extract(NARROW_DRAW, NARROW_EXTRACT, NARROW_GDS, NARROW_NETLIST)
    models = nfet_models(netlist)
    assert models, f"{netlist} has no nfet"
    assert all(model == "sky130_fd_pr__special_nfet_01v8" and width == 0.36 for model, width in models), models


def test_operating_point_at_three_corners(extracted, tmp_path):
    failures = []
    for result in run_corners(extracted, tmp_path):
        failures += check_corner(*result)
    assert not failures, "\n".join(failures)


def test_checks_fail_without_hold_devices(extracted, tmp_path):
    netlist = tmp_path / f"{CELL}_without_hold.spice"
    removed = without_hold_devices(extracted, netlist)
    assert sorted(device_kind(line) for line in removed) == ["nfet", "nfet", "pfet", "pfet"], f"removed {removed}"
    # The run itself must be sound, so that only the held points can fail.
    for result in run_corners(netlist, tmp_path):
        failures = check_corner(*result)
        assert failures, f"{result[0]}: the checks pass without the Z-gated hold devices"
        assert all("A = 1, B = 0" in failure or "A = 0, B = 1" in failure for failure in failures), failures


def test_missing_print_fails():
    with pytest.raises(AssertionError, match="expected 12 printed voltages, found 2"):
        read_values("v(z) = 1.8\nv(xdut.x_z) = 0\n", "case")


def test_garbled_value_is_not_read():
    with pytest.raises(AssertionError, match="line 3 is not a voltage"):
        read_values("v(z) = 1.8\nv(xdut.x_z) = 0\nv(z) = 1.8x\nv(z) = 0\nv(xdut.x_z) = 1.8\n", "case")


def test_stale_netlist_is_not_accepted(tmp_path):
    gds, netlist = tmp_path / "cell.gds", tmp_path / "cell.spice"
    netlist.write_text("* stale\n")
    with pytest.raises(AssertionError, match="wrote no"):
        draw_and_extract(["touch", str(gds)], ["true"], gds, netlist)


def test_netlist_older_than_gds_is_not_accepted(tmp_path):
    gds, netlist = tmp_path / "cell.gds", tmp_path / "cell.spice"
    with pytest.raises(AssertionError, match="is older than"):
        draw_and_extract(["touch", str(gds)], ["touch", "-d", "2000-01-01", str(netlist)], gds, netlist)


def test_gds_left_as_it_was_is_not_extracted(tmp_path):
    gds, netlist = tmp_path / "cell.gds", tmp_path / "cell.spice"
    gds.write_text("stale\n")
    with pytest.raises(AssertionError, match="did not redraw"):
        draw_and_extract(["true"], ["touch", str(netlist)], gds, netlist)


def test_hung_command_fails_at_time_out(tmp_path):
    # The shell leaves its sleep holding the output pipe, which a kill of the shell alone would wait on.
    start = time.monotonic()
    with pytest.raises(AssertionError, match="did not finish within 1 s"):
        run(["sh", "-c", "sleep 60 & wait"], 1, tmp_path)
    assert time.monotonic() - start < 30


def test_hung_ngspice_fails_at_time_out(tmp_path):
    start = time.monotonic()
    with pytest.raises(AssertionError, match="ngspice -b op.sp in .* did not finish within 1 s"):
        simulate("* hung run\n.control\nshell sleep 60\n.endc\n.end\n", tmp_path / "hung", seconds=1)
    assert time.monotonic() - start < 30
