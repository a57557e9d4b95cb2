import bisect
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sarail.topology.invariants import VALUES, VectorsError, read_vectors
from sarail.topology.loader import SUPPLY_DIRECTIONS, TopologyError, load
from sarail.topology.model import input_pins

# Times are whole picoseconds, so every step edge in the deck is exact.
# A held step must carry the full 1 uA for at least 10 ns (architecture 6), so each step is 12 ns with 0.1 ns ramps.
STEP_PS = 12000
RAMP_PS = 100
PRINT_STEP_PS = 10
MAX_STEP_PS = 20
STRESS_AMPERES = 1e-6
LOAD_FARADS = 2e-15
BAND = 0.10
TIME_TOLERANCE = 1e-15
RUNS = ("plain", "stressed")
HELD = "LH"
DECK = "invariants.sp"
LOG = "ngspice.log"
REPORT = "steps.txt"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
_NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not find a valid modelname", re.I)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    path: Path
    times: list
    columns: dict

    def at(self, name, time):
        values = self.columns[name]
        index = bisect.bisect_left(self.times, time)
        if index < len(self.times) and self.times[index] == time:
            return values[index]
        # ngspice prints time to nine digits, so the last sample may stand a hair before the stop time.
        if index == len(self.times) and time - self.times[-1] <= TIME_TOLERANCE:
            return values[-1]
        if index == 0 or index == len(self.times):
            raise BenchError(f"{self.path}: no sample around {time * 1e9:g} ns")
        t0, t1 = self.times[index - 1], self.times[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)

    def between(self, name, start, end):
        first = bisect.bisect_left(self.times, start)
        last = bisect.bisect_right(self.times, end)
        return [self.at(name, start), *self.columns[name][first:last], self.at(name, end)]


@dataclass(frozen=True)
class Failure:
    step: int
    line: int
    output: str
    reason: str


# CELL AND NETLIST

def find_topology(root, cell):
    found = []
    for path in sorted(Path(root).glob("cells/*/topology.toml")):
        try:
            with path.open("rb") as handle:
                name = tomllib.load(handle).get("cell")
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"{path}: cannot be read ({error})") from None
        if name == cell:
            found.append(path)
    if len(found) != 1:
        where = " and ".join(map(str, found)) if found else f"no cells/*/topology.toml under {root}"
        raise BenchError(f"cell {cell} is described by {where}")
    try:
        return load(found[0])
    except TopologyError as error:
        raise BenchError(str(error)) from None


def read_subckt(path, cell):
    """The ports of the cell's .subckt in the netlist, and every net name of its body, in lower case."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    ports, nets = None, set()
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word for word in words[2:] if "=" not in word]
                start = number
            continue
        if keyword == ".ends":
            return ports, nets
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    if ports is None:
        raise BenchError(f"{path}: no .subckt {cell}")
    raise BenchError(f"{path}:{start}: .subckt {cell} has no .ends")


def connections(topology, ports, netlist):
    """The bench node of each subcircuit port, in the netlist's order."""
    declared = {name.lower(): direction for name, direction in topology.ports.items()}
    if sorted(port.lower() for port in ports) != sorted(declared):
        raise BenchError(f"{netlist}: .subckt {topology.cell} has ports {' '.join(ports)}, the topology declares {' '.join(topology.ports)}")
    nodes = []
    for port in ports:
        direction = declared[port.lower()]
        if direction in SUPPLY_DIRECTIONS:
            nodes.append("vpwr" if direction in ("power", "nwell") else "0")
        else:
            nodes.append(port.lower())
    return nodes


# DECK

def _pwl(points):
    kept = []
    for point in points:
        if not kept or kept[-1] != point:
            kept.append(point)
    return "pwl(" + " ".join(f"{time}p {value:g}" for time, value in kept) + ")"


def input_wave(vectors, pin, vdd):
    bits = [step.inputs[pin] for step in vectors.steps]
    points = [(0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * STEP_PS
            points += [(start, bits[index - 1] * vdd), (start + RAMP_PS, bits[index] * vdd)]
    return _pwl(points)


def stress_wave(vectors, output):
    """+1 pushes current into the storage node (output held high), -1 draws it out (output held low)."""
    points = [(0, 0)]
    for index, step in enumerate(vectors.steps):
        letter = step.outputs[output]
        if letter in HELD:
            start, end = index * STEP_PS, (index + 1) * STEP_PS
            sign = 1 if letter == "H" else -1
            points += [(start, 0), (start + RAMP_PS, sign), (end - RAMP_PS, sign), (end, 0)]
    return _pwl(points)


def held_steps(vectors):
    return [index for index, step in enumerate(vectors.steps) if any(letter in HELD for letter in step.outputs.values())]


def probes(topology):
    names = []
    for name in topology.pins("output"):
        names += [f"v({name.lower()})", f"v(xdut.{topology.outputs[name].storage.lower()})"]
    return names


def deck_text(topology, vectors, nodes, header, netlist, vdd, corner):
    outputs = topology.pins("output")
    stop = len(vectors.steps) * STEP_PS
    lines = [
        f"* {topology.cell} invariant bench at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* SUPPLY AND INPUTS",
        f"vpwr vpwr 0 {vdd:g}",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {input_wave(vectors, pin, vdd)}" for pin in input_pins(topology)]
    lines += ["", "* CELL AND LOADS", f"xdut {' '.join(nodes)} {topology.cell}"]
    lines += [f"c{name.lower()} {name.lower()} 0 {LOAD_FARADS:g}" for name in outputs]
    lines += ["", "* STORAGE NODE STRESS", "* Each gain is 0 in the plain run and 1 uA per volt in the stressed run."]
    for name in outputs:
        storage = topology.outputs[name].storage.lower()
        lines += [
            f"vstress_{name.lower()} stress_{name.lower()} 0 {stress_wave(vectors, name)}",
            f"gstress_{name.lower()} 0 xdut.{storage} stress_{name.lower()} 0 0",
        ]
    transient = f"tran {PRINT_STEP_PS}p {stop}p 0 {MAX_STEP_PS}p"
    saved = " ".join(probes(topology))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", transient, f"wrdata {RUNS[0]}.txt {saved}"]
    # A set with no held step would repeat the plain run unchanged, so it gets no stressed run.
    if held_steps(vectors):
        lines += [
            *(f"alter @gstress_{name.lower()}[gain]={STRESS_AMPERES:g}" for name in outputs),
            transient,
            f"wrdata {RUNS[1]}.txt {saved}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(folder):
    for run in RUNS:
        (folder / f"{run}.txt").unlink(missing_ok=True)
    log = folder / LOG
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    text = log.read_text(errors="replace")
    complaints = [line.strip() for line in text.splitlines() if _NGSPICE_ERROR.search(line)]
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")
    if complaints:
        raise BenchError(f"ngspice reported {complaints[0]!r}, see {log}")


def read_results(path, names, stop_seconds):
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file, so the run wrote no results") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise BenchError(f"{path}:1: empty")
    header = [word.lower() for word in lines[0].split()]
    if header != ["time", *names]:
        raise BenchError(f"{path}:1: columns {' '.join(header) or 'none'}, expected time {' '.join(names)}")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(header):
            raise BenchError(f"{path}:{number}: {len(values)} numbers, expected {len(header)}")
        # Refuse NaN here, since every comparison with it is false and the judgement would pass it.
        for word, value in zip(words, values):
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {word!r} is not a finite number")
        if times and values[0] < times[-1]:
            raise BenchError(f"{path}:{number}: time {values[0]:g} s runs backwards")
        times.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if not times or times[0] > 0 or times[-1] < stop_seconds - TIME_TOLERANCE:
        reached = f"{times[-1] * 1e9:g} ns" if times else "no sample"
        raise BenchError(f"{path}:{len(lines)}: the run ends at {reached}, the stimulus needs 0 to {stop_seconds * 1e9:g} ns")
    return Waveform(path, times, columns)


# JUDGEMENT

def seconds(picoseconds):
    # Dividing the whole count gives the same double as ngspice's printed time, where multiplying by 1e-12 may not.
    return picoseconds / 1e12


def judge(vectors, outputs, waveform, vdd, held_only):
    """The failures of each step: the end value off its rail by more than the band, or a held value crossing VDD/2."""
    failures = []
    band = BAND * vdd
    middle = vdd / 2
    for index, step in enumerate(vectors.steps):
        start, end = seconds(index * STEP_PS), seconds((index + 1) * STEP_PS)
        for name in outputs:
            letter = step.outputs[name]
            if held_only and letter not in HELD:
                continue
            probe = f"v({name.lower()})"
            rail = VALUES[letter] * vdd
            final = waveform.at(probe, end)
            if abs(final - rail) > band:
                failures.append(Failure(index, step.line, name, f"ended at {volts(final)}, expected {volts(rail)} within {volts(band)}"))
            if index == 0 or VALUES[vectors.steps[index - 1].outputs[name]] != VALUES[letter]:
                continue
            values = waveform.between(probe, start, end)
            worst = min(values) if VALUES[letter] else max(values)
            if (worst < middle) if VALUES[letter] else (worst > middle):
                failures.append(Failure(index, step.line, name, f"crossed {volts(middle)}, reaching {volts(worst)}, while it keeps {VALUES[letter]}"))
    return failures


def volts(value):
    return f"{value + 0.0:.3f} V".replace("-0.000", "0.000")


def count_steps(failures):
    return len({failure.step for failure in failures})


def describe(vectors, failure, run):
    step = vectors.steps[failure.step]
    bits = "".join(str(step.inputs[pin]) for pin in vectors.inputs)
    letters = "".join(step.outputs[name] for name in vectors.outputs)
    return f"{run} run, step {failure.step + 1} (line {failure.line}, {bits} {letters}), {failure.output} {failure.reason}"


# COMMAND

def main(argv=None, root=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m sarail.benches.invariants CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    root = Path.cwd() if root is None else Path(root)
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{' '.join(missing)} not set: signoff sets them for each corner")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            vdd = math.nan
        if not math.isfinite(vdd):
            raise BenchError(f"SIGNOFF_VDD is not a finite number: {os.environ['SIGNOFF_VDD']!r}")
        corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

        topology = find_topology(root, cell)
        outputs = topology.pins("output")
        try:
            vectors = read_vectors(root / "tests" / "cases" / f"{cell}.vectors")
        except VectorsError as error:
            raise BenchError(str(error)) from None
        if vectors.inputs != input_pins(topology) or vectors.outputs != outputs:
            raise BenchError(f"{vectors.path}: pins {' '.join(vectors.inputs)} / {' '.join(vectors.outputs)} differ from {topology.path}")
        ports, nets = read_subckt(netlist, cell)
        nodes = connections(topology, ports, netlist)
        # A stress source on a net the netlist lacks would make a node of its own and stress nothing.
        for name in outputs:
            storage = topology.outputs[name].storage.lower()
            if storage not in nets:
                raise BenchError(f"{netlist}: .subckt {cell} has no net {storage}, the storage node of {name}")

        folder.mkdir(parents=True, exist_ok=True)
        (folder / DECK).write_text(deck_text(topology, vectors, nodes, header, netlist, vdd, corner))
        simulate(folder)
        stop = seconds(len(vectors.steps) * STEP_PS)
        names = probes(topology)
        plain = judge(vectors, outputs, read_results(folder / f"{RUNS[0]}.txt", names, stop), vdd, held_only=False)
        stressed = []
        if held_steps(vectors):
            stressed = judge(vectors, outputs, read_results(folder / f"{RUNS[1]}.txt", names, stop), vdd, held_only=True)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report = [describe(vectors, failure, RUNS[0]) for failure in plain]
    report += [describe(vectors, failure, RUNS[1]) for failure in stressed]
    (folder / REPORT).write_text("".join(f"{line}\n" for line in report) or "no step failed\n")
    for line in report:
        print(line, file=sys.stderr)
    print(f"errors = {count_steps(plain)}")
    print(f"partial_null_errors = {count_steps(stressed)}")
    if not held_steps(vectors):
        print(f"note: {cell} has no held step, so no step was stressed and partial_null_errors is 0 by default")
    return 0


if __name__ == "__main__":
    sys.exit(main())
