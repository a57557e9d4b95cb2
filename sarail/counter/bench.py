import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sarail.counter.model import BITS, RegisterRank, code_of
from sarail.counter.netlist import NetlistError, read_netlist
from sarail.files import REPOSITORY

MODELS = REPOSITORY / "verilog"
CELL_PREFIX = "sarail__"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
PORTS = ("RST", "D0", "D1", "KO", "KI", "KN", "Q0", "Q1", "K1")
# The producer sends these codes after count 0 of reset, so every count is captured and the last wraps to 0.
CODES = (*range(1, 1 << BITS), 0)
# The first pass enters each code lowest bit first and the second highest bit first. Each NULL leaves in the same order.
ORDERS = (tuple(range(BITS)), tuple(reversed(range(BITS))))
# Each step lasts far longer than the slowest path through the block, about six gates of under 0.3 ns.
SETTLE_NS = 20
# The gate whose inputs disagree in the first reset step; it keeps its start value, which must be x.
JOIN_CELL = "sarail__th22_2"
COMPILE_SECONDS = 120
RUN_SECONDS = 120


class BenchError(Exception):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"


# MODELS OF THE CELLS

def model_files(netlist, models=MODELS, kit=None):
    """The Verilog models that the netlist needs, one file per library cell and then the kit's two files."""
    kit = kit_folder() if kit is None else Path(kit)
    files = []
    for cell in sorted({instance.cell for instance in netlist.instances}):
        if cell.startswith(CELL_PREFIX):
            path = Path(models) / f"{cell}.v"
            if not path.is_file():
                raise BenchError(f"{path}: no such file, the model of {cell} in {netlist.path}")
            files.append(path)
        elif not cell.startswith(KIT_PREFIX):
            raise BenchError(f"{netlist.path}: cell {cell} is neither the library's nor the kit's")
    for name in KIT_FILES:
        path = kit / name
        if not path.is_file():
            raise BenchError(f"{path}: no such file, the kit's Verilog models are needed")
        files.append(path)
    return files


def module_outputs(cells, files):
    """Output pins of each cell, from the first module of its name in the model files."""
    texts = [(path, path.read_text(encoding="utf-8", errors="replace")) for path in files]
    outputs = {}
    for cell in cells:
        for path, text in texts:
            found = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\((.*?)^\s*endmodule\b", text, re.M | re.S)
            if found:
                names = []
                for declared in re.findall(r"^\s*output\s+(?:reg\s+)?(?:\[[^\]]*\]\s*)?([\w\s,]+?)\s*;", found.group(1), re.M):
                    names += [name.strip() for name in declared.split(",")]
                if not names:
                    raise BenchError(f"{path}: module {cell} declares no output")
                outputs[cell] = names
                break
        else:
            raise BenchError(f"no model file declares module {cell}")
    return outputs


# STIMULUS

def producer_steps(codes=CODES):
    """D0 and D1 after each step of the producer, as pairs of words with bit i at weight 2**i. Each step changes one rail."""
    steps = []
    for order in ORDERS:
        for code in codes:
            d0 = d1 = 0
            for bit in order:
                if code >> bit & 1:
                    d1 |= 1 << bit
                else:
                    d0 |= 1 << bit
                steps.append((d0, d1))
            for bit in order:
                d0 &= ~(1 << bit)
                d1 &= ~(1 << bit)
                steps.append((d0, d1))
    return steps


def sent_codes(codes=CODES):
    """The complete codes of the producer's steps in the order it sends them."""
    full = (1 << BITS) - 1
    return [d1 for d0, d1 in producer_steps(codes) if d0 ^ d1 == full]


# BENCH TEXT

def _reference(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def bench_text(netlist, outputs, codes=CODES):
    producer = producer_steps(codes)
    captures = len(sent_codes(codes)) + 1
    checks = []
    for instance in netlist.instances:
        for pin in outputs[instance.cell]:
            signal = f"block.{_reference(instance.name)}.{pin}"
            checks.append(
                f'            if ({signal} !== 1\'b0 && {signal} !== 1\'b1) $display("unknown %0d {instance.name}.{pin}", steps);'
            )
    loads = "\n".join(
        f"        producer[{index}] = {{{BITS}'d{d1}, {BITS}'d{d0}}};" for index, (d0, d1) in enumerate(producer)
    )
    connections = ", ".join(f".{port}({port})" for port in PORTS)
    limit = (len(producer) + captures * 4 + 8) * SETTLE_NS
    return f"""`timescale 1ns / 1ps
module bench;
    reg RST, KI, KN;
    reg [{BITS - 1}:0] D0, D1;
    wire KO, K1;
    wire [{BITS - 1}:0] Q0, Q1;
    reg [{2 * BITS - 1}:0] producer [0:{len(producer) - 1}];
    integer steps, played, captured, idle;

    {netlist.module} block ({connections});

    task report_unknown;
        begin
{chr(10).join(checks)}
        end
    endtask

    task step;
        input [8 * 16 - 1:0] label;
        begin
            #{SETTLE_NS};
            $display("step %0d %0s RST=%b D0=%b D1=%b KI=%b KN=%b Q0=%b Q1=%b KO=%b K1=%b", steps, label, RST, D0, D1, KI, KN, Q0, Q1, KO, K1);
            report_unknown;
            steps = steps + 1;
        end
    endtask

    // The producer plays its steps up to complete DATA or up to NULL, and only then looks at KO again.
    task play_data;
        begin
            {{D1, D0}} = producer[played];
            played = played + 1;
            step("data");
            while ((D0 ^ D1) !== {{{BITS}{{1'b1}}}} && played < {len(producer)}) begin
                {{D1, D0}} = producer[played];
                played = played + 1;
                step("data");
            end
        end
    endtask

    task play_null;
        begin
            {{D1, D0}} = producer[played];
            played = played + 1;
            step("null");
            while ((D0 | D1) !== 0 && played < {len(producer)}) begin
                {{D1, D0}} = producer[played];
                played = played + 1;
                step("null");
            end
        end
    endtask

    // TIME LIMIT
    initial begin
        #{limit};
        $display("timeout %0d", steps);
        $finish;
    end

    // RESET, WITH KN LOW AND THEN HIGH
    initial begin
{loads}
        steps = 0;
        played = 0;
        captured = 0;
        RST = 1;
        KI = 1;
        KN = 0;
        D0 = 0;
        D1 = 0;
        step("reset_kn_low");
        KN = 1;
        step("reset");
        RST = 0;
        step("release");

        // CONSUMER AND THE REST OF THE RING, THEN PRODUCER
        while (captured < {captures}) begin
            idle = 1;
            if (KI === 1'b1 && (Q0 ^ Q1) === {{{BITS}{{1'b1}}}}) begin
                $display("capture %0d Q0=%b Q1=%b KO=%b K1=%b", steps - 1, Q0, Q1, KO, K1);
                captured = captured + 1;
                // The two requests fall and rise in turn, so the join holds with either input first.
                if (captured % 2) begin
                    KN = 0;
                    step("kn_low");
                    KI = 0;
                    step("ki_low");
                end else begin
                    KI = 0;
                    step("ki_low");
                    KN = 0;
                    step("kn_low");
                end
                idle = 0;
            end else if (KI === 1'b0 && Q0 === 0 && Q1 === 0) begin
                if (captured % 2) begin
                    KI = 1;
                    step("ki_high");
                    KN = 1;
                    step("kn_high");
                end else begin
                    KN = 1;
                    step("kn_high");
                    KI = 1;
                    step("ki_high");
                end
                idle = 0;
            end
            // The producer also waits for the consumer's request, so that its rails pass through both ranks one at a time.
            if (KO === 1'b1 && KI === 1'b1 && KN === 1'b1 && D0 === 0 && D1 === 0 && played < {len(producer)}) begin
                play_data;
                idle = 0;
            end else if (KO === 1'b0 && KI === 1'b0 && KN === 1'b0 && (D0 | D1) !== 0) begin
                play_null;
                idle = 0;
            end
            if (idle) begin
                $display("stall %0d", steps - 1);
                $finish;
            end
        end
        $display("done %0d", captured);
        $finish;
    end
endmodule
"""


# RUN

@dataclass(frozen=True)
class Step:
    number: int
    label: str
    inputs: dict
    outputs: dict


def _run(command, seconds, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {seconds} s") from None
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit {result.returncode}:\n{result.stderr}{result.stdout}")
    return result.stdout


def run_bench(netlist_path, work, models=MODELS, kit=None, codes=CODES):
    """Compile and run the bench on a netlist, and return the printed trace with the netlist it read."""
    try:
        netlist = read_netlist(netlist_path)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    missing = [port for port in PORTS if port not in netlist.ports]
    if missing:
        raise BenchError(f"{netlist_path}: module {netlist.module} lacks ports {' '.join(missing)}")
    files = model_files(netlist, models, kit)
    outputs = module_outputs(sorted({instance.cell for instance in netlist.instances}), files)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "bench.v"
    bench.write_text(bench_text(netlist, outputs, codes))
    binary = work / "bench.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary), str(bench), str(netlist_path)]
    _run(command + [str(path) for path in files], COMPILE_SECONDS, "iverilog")
    trace = _run(["vvp", "-n", str(binary)], RUN_SECONDS, "vvp")
    (work / "trace.txt").write_text(trace)
    return trace, netlist


# CHECK AGAINST THE MODEL

_STEP = re.compile(
    r"step (\d+) (\w+) RST=(\S+) D0=(\S+) D1=(\S+) KI=(\S+) KN=(\S+) Q0=(\S+) Q1=(\S+) KO=(\S+) K1=(\S+)"
)


def _bits(text):
    """Bit i of a printed vector at index i, with None for x or z."""
    return tuple({"0": 0, "1": 1}.get(character) for character in reversed(text))


def _printed(bits):
    return "".join("x" if bit is None else str(bit) for bit in reversed(bits))


def _input_bits(step):
    """Each input bit of a step by name, with D0[i] for bit i of D0."""
    bits = {}
    for name, value in sorted(step.inputs.items()):
        if name in ("D0", "D1"):
            bits |= {f"{name}[{bit}]": character for bit, character in enumerate(reversed(value))}
        else:
            bits[name] = value
    return bits


def check_trace(trace, netlist, codes=CODES):
    """Every way the trace departs from the model, the expected captures or a defined state after reset."""
    problems = []
    model = RegisterRank()
    steps, captures, unknown = [], [], {}
    ended = None
    for line_number, line in enumerate(trace.splitlines(), start=1):
        match = _STEP.fullmatch(line.strip())
        if match:
            number, label, rst, d0, d1, ki, kn, *outputs = match.groups()
            inputs = {"RST": rst, "D0": d0, "D1": d1, "KI": ki, "KN": kn}
            if any(character not in "01" for character in "".join(inputs.values())):
                problems.append(f"step {number} {label}: the bench drove an unknown input, {inputs}")
                continue
            steps.append(Step(int(number), label, inputs, dict(zip(("Q0", "Q1", "KO", "K1"), outputs))))
        elif line.startswith("step "):
            problems.append(f"trace line {line_number}: cannot read {line!r}")
        elif line.startswith("capture "):
            fields = line.split()
            values = dict(field.split("=") for field in fields[2:])
            captures.append((int(fields[1]), values))
        elif line.startswith("unknown "):
            _, number, output = line.split()
            unknown.setdefault(int(number), []).append(output)
        elif line.split()[:1] and line.split()[0] in ("done", "stall", "timeout"):
            ended = line.split()[0]
    if not steps:
        return [f"the bench printed no step:\n{trace}"]
    for before, after in zip(steps, steps[1:]):
        old, new = _input_bits(before), _input_bits(after)
        changed = [name for name in sorted(old.keys() | new.keys()) if old.get(name) != new.get(name)]
        if len(changed) != 1:
            changes = " ".join(changed) or "no input"
            problems.append(f"step {after.number} {after.label}: changes {changes}, the bench changes one a step")
    printed = {}
    for step in steps:
        inputs = step.inputs
        expected = model.apply(int(inputs["RST"]), int(inputs["D0"], 2), int(inputs["D1"], 2), int(inputs["KI"]), int(inputs["KN"]))
        wanted = {
            "Q0": _printed(expected.q0),
            "Q1": _printed(expected.q1),
            "KO": _printed((expected.ko,)),
            "K1": _printed((expected.k1,)),
        }
        printed[step.number] = wanted
        for port, value in wanted.items():
            if step.outputs[port] != value:
                problems.append(f"step {step.number} {step.label}: {port} is {step.outputs[port]}, the model gives {value}")
    joins = {f"{instance.name}.Z" for instance in netlist.instances if instance.cell == JOIN_CELL}
    if set(unknown.get(0, [])) != joins:
        problems.append(
            f"step 0, reset with KN low: unknown outputs are {sorted(unknown.get(0, []))}, "
            f"but only the join's {sorted(joins)} should keep its start value x"
        )
    for number, outputs in sorted(unknown.items()):
        if number > 0:
            problems.append(f"step {number}: unknown after reset: {', '.join(outputs)}")
    for number, values in captures:
        if values != printed.get(number):
            problems.append(f"capture at step {number}: {values}, the model gives {printed.get(number)}")
    wanted_codes = [0, *sent_codes(codes)]
    got_codes = [code_of(_bits(values["Q0"]), _bits(values["Q1"])) for _, values in captures]
    if got_codes != wanted_codes:
        problems.append(f"captured codes {got_codes}, expected {wanted_codes}")
    if ended != "done":
        problems.append(f"the bench ended with {ended or 'no last line'} after {len(steps)} steps")
    return problems
