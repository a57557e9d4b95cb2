import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sarail.toml"
CELL = "sarail__th22_1"
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CORNERS = {"tt_025C_1v80": ("tt", 1.8, 25), "ss_125C_1v60": ("ss", 1.6, 125), "ff_n40C_1v95": ("ff", 1.95, -40)}
PRINTED = re.compile(r"^v\((?:z|xdut\.x_z)\)\s*=", re.IGNORECASE)
VALUE = re.compile(r"^(v\((?:z|xdut\.x_z)\))\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def spice_options():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def deck(netlist, process, vdd, temp):
    return f"""* {CELL} operating points on the extracted netlist
.lib {MODELS} {process}
.include {netlist}
.temp {temp}
.options {spice_options()}
vdd vpwr 0 {vdd}
va a 0 {vdd}
vb b 0 {vdd}
xdut a b 0 0 vpwr vpwr z {CELL}
.control
set num_threads=1
op
print v(z) v(xdut.x_z)
alter va dc=0
alter vb dc=0
op
print v(z) v(xdut.x_z)
.endc
.end
"""


def read_values(text, where):
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not PRINTED.match(line.strip()):
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise AssertionError(f"{where}: line {number} is not a voltage: {line.strip()}")
        values.append((match.group(1).lower(), float(match.group(2))))
    if len(values) != 4:
        raise AssertionError(f"{where}: expected four printed voltages, found {len(values)}")
    return values


def run_corner(corner, netlist, folder):
    process, vdd, temp = CORNERS[corner]
    run = folder / corner
    run.mkdir()
    (run / "op.sp").write_text(deck(netlist, process, vdd, temp))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run / "op.log").write_text(output)
    return corner, vdd, result.returncode, output


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is missing: run make built-views first"
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), CELL], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


def test_special_nfet_fingers_are_extracted(extracted):
    text = extracted.read_text()
    assert "sky130_fd_pr__special_nfet_01v8" in text
    assert re.search(r"special_nfet_01v8 .*w=0\.36 ", text)


def test_operating_point_at_three_corners(extracted, tmp_path):
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, extracted, tmp_path), CORNERS))
    for corner, vdd, code, output in results:
        where = f"{CELL} at {corner}"
        assert code == 0, f"{where}: ngspice exit {code}\n{output[-2000:]}"
        assert "could not find a valid modelname" not in output, f"{where}: a device size has no model"
        values = read_values(output, where)
        assert [name for name, _ in values] == ["v(z)", "v(xdut.x_z)"] * 2, f"{where}: printed {values}"
        (_, z_set), (_, x_set), (_, z_released), (_, x_released) = values
        assert z_set > 0.9 * vdd and x_set < 0.1 * vdd, f"{where}: A = B = 1 gives Z {z_set} V, X_Z {x_set} V"
        assert z_released < 0.1 * vdd and x_released > 0.9 * vdd, f"{where}: A = B = 0 gives Z {z_released} V, X_Z {x_released} V"


def test_missing_print_fails():
    with pytest.raises(AssertionError, match="four printed voltages"):
        read_values("v(z) = 1.8\nv(xdut.x_z) = 0\n", "case")


def test_garbled_value_is_not_read():
    with pytest.raises(AssertionError, match="line 3 is not a voltage"):
        read_values("v(z) = 1.8\nv(xdut.x_z) = 0\nv(z) = 1.8x\nv(z) = 0\nv(xdut.x_z) = 1.8\n", "case")
