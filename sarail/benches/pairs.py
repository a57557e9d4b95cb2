import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from sarail.benches.invariants import BAND, LOAD_FARADS, MAX_STEP_PS, PRINT_STEP_PS, RAMP_PS, STEP_PS
from sarail.files import write_text
from sarail.topology.cdl import port_order
from sarail.topology.invariants import pair_groups, pair_observability, pair_state, pair_wiring
from sarail.topology.loader import CELL_PREFIX, SUPPLY_DIRECTIONS, TopologyError, load

GENERATOR = "python -m sarail.benches.pairs"
# The incrementer bit's groups, A and C, each with its rails in the order of the value they carry.
GROUPS = (("A0", "A1"), ("C0", "C1"))
POINTS_PER_STEP = STEP_PS // PRINT_STEP_PS
PWL_POINTS_PER_LINE = 6


class PairError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    output: str
    cell: str
    mapping: dict


@dataclass(frozen=True)
class Pair:
    title: str
    gates: tuple


# The gates and their inputs, in the order (A, B, C, D), as architecture section 4 maps S and K.
PAIRS = {
    "xor": Pair(
        "two sarail__th24comp_1 as XOR",
        (
            Gate("S1", "sarail__th24comp_1", {"A": "A1", "B": "C1", "C": "A0", "D": "C0"}),
            Gate("S0", "sarail__th24comp_1", {"A": "A0", "B": "C1", "C": "A1", "D": "C0"}),
        ),
    ),
    "and": Pair(
        "sarail__thand0_1 with sarail__th22_1 as AND",
        (
            Gate("K1", "sarail__th22_1", {"A": "A1", "B": "C1"}),
            Gate("K0", "sarail__thand0_1", {"A": "A0", "B": "C0", "C": "A1", "D": "C1"}),
        ),
    ),
}


@dataclass(frozen=True)
class Step:
    rails: dict
    outputs: dict
    moved: str | None


# PAIRS

def load_pair(root, name):
    """The pair as the model reads it, a list of (output name, topology, mapping)."""
    pair = []
    for gate in PAIRS[name].gates:
        path = Path(root) / "cells" / gate.cell.removeprefix(CELL_PREFIX) / "topology.toml"
        try:
            topology = load(path)
        except TopologyError as error:
            raise PairError(str(error)) from None
        if topology.cell != gate.cell:
            raise PairError(f"{path}: describes {topology.cell}, the {name} pair takes {gate.cell} there")
        pair.append((gate.output, topology, dict(gate.mapping)))
    return pair


def refusals(name, pair):
    problems = pair_wiring(pair)
    if problems:
        return problems
    groups = pair_groups(pair)
    if groups != GROUPS:
        shown = " and ".join(" ".join(group) for group in groups)
        return [f"the {name} pair has groups {shown}, the incrementer bit's are {' and '.join(' '.join(group) for group in GROUPS)}"]
    return pair_observability(pair)


# STIMULUS

def steps(pair):
    """NULL, then each DATA code of the bit raised in every order and lowered in every order, one rail a step."""
    rails = {rail: 0 for group in GROUPS for rail in group}
    state = pair_state(pair, rails, {})
    found = [Step(dict(rails), state, None)]
    for code in itertools.product(*GROUPS):
        for rise in itertools.permutations(code):
            for fall in itertools.permutations(code):
                for rail, value in [(rail, 1) for rail in rise] + [(rail, 0) for rail in fall]:
                    rails[rail] = value
                    state = pair_state(pair, rails, state)
                    found.append(Step(dict(rails), state, rail))
    return found


# DECK

def _pwl(walked, rail):
    points = [(0, "0")]
    for index in range(1, len(walked)):
        if walked[index].moved == rail:
            levels = ("0", "{vdd}") if walked[index].rails[rail] else ("{vdd}", "0")
            start = index * STEP_PS
            points += [(start, levels[0]), (start + RAMP_PS, levels[1])]
    words = [f"{time}p {level}" for time, level in points]
    lines = [" ".join(words[start:start + PWL_POINTS_PER_LINE]) for start in range(0, len(words), PWL_POINTS_PER_LINE)]
    return f"v{rail.lower()} {rail.lower()} 0 pwl({lines[0]}" + "".join(f"\n+ {line}" for line in lines[1:]) + ")"


def _instance(output, topology, mapping):
    nodes = []
    for port in port_order(topology):
        direction = topology.ports[port]
        if direction in SUPPLY_DIRECTIONS:
            nodes.append("vpwr" if direction in ("power", "nwell") else "0")
        elif direction == "output":
            nodes.append(output.lower())
        else:
            nodes.append(mapping[port].lower())
    return f"x{output.lower()} {' '.join(nodes)} {topology.cell}"


def _compose(name, values):
    return f"compose {name} values {' '.join(str(value) for value in values)}"


def _output_check(output):
    # The messages have no commas, since echo takes them for word breaks and drops them.
    probe = f"v({output.lower()})"
    model, keeps = f"model_{output.lower()}[step]", f"keeps_{output.lower()}[step]"
    return [
        f"let final = {probe}[last]",
        f"let rail = {model} * supply",
        "let ends = abs(final - rail) le band",
        "if ends eq 0",
        f"  echo step $&number {output} ends at $&final V where the model gives $&rail V",
        "  let fine = 0",
        "end",
        f"if {keeps} eq 1",
        f"  let low = vecmin({probe}[first,last])",
        f"  let high = vecmax({probe}[first,last])",
        f"  let kept = {model}",
        "  let worst = kept * low + (1 - kept) * high",
        "  let stays = kept * (low ge half) + (1 - kept) * (high le half)",
        "  if stays eq 0",
        f"    echo step $&number {output} crosses vdd/2 while it keeps $&kept and reaches $&worst V",
        "    let fine = 0",
        "  end",
        "end",
    ]


def _indented(lines, depth):
    return [f"{'  ' * depth}{line}" for line in lines]


def deck_text(name, pair):
    walked = steps(pair)
    outputs = [output for output, _, _ in pair]
    rails = [rail for group in GROUPS for rail in group]
    stop = len(walked) * STEP_PS
    lines = [
        f"* {PAIRS[name].title}, written by {GENERATOR}",
        "",
        "* SUPPLY",
        "vpwr vpwr 0 {vdd}",
        "",
        "* INPUTS",
        *(_pwl(walked, rail) for rail in rails),
        "",
        "* GATES AND LOADS",
        *(_instance(output, topology, mapping) for output, topology, mapping in pair),
        *(f"c{output.lower()} {output.lower()} 0 {LOAD_FARADS * 1e15:g}f" for output in outputs),
        "",
        "* STEPS",
        f"* Step n runs from {STEP_PS // 1000} (n - 1) to {STEP_PS // 1000} n ns, and its outputs end at the model's values.",
        f"* step  {'  '.join(rails)}  {'  '.join(outputs)}",
    ]
    for number, step in enumerate(walked, start=1):
        values = [step.rails[rail] for rail in rails] + [step.outputs[output] for output in outputs]
        lines.append(f"* {number:4d}  " + "  ".join(f"{value:>2}" for value in values))
    lines += [
        "",
        "* The transient is a command of the control section and no .tran, so that batch mode runs it once.",
        ".control",
        "set num_threads=1",
        f"tran {PRINT_STEP_PS}p {stop}p 0 {MAX_STEP_PS}p",
        f"linearize v(vpwr) {' '.join(f'v({output.lower()})' for output in outputs)}",
        "",
        "* MODEL VALUES",
        "* keeps is 1 where the output keeps the value of the step before.",
    ]
    for output in outputs:
        values = [step.outputs[output] for step in walked]
        keeps = [0] + [int(values[index] == values[index - 1]) for index in range(1, len(values))]
        lines += [_compose(f"model_{output.lower()}", values), _compose(f"keeps_{output.lower()}", keeps)]
    loop = ["let number = step + 1", "let first = step * points", "let last = first + points", "let fine = 1"]
    for output in outputs:
        loop += _output_check(output)
    loop += ["let errors = errors + 1 - fine", "let step = step + 1"]
    lines += [
        "",
        "* COUNT",
        "* Each test passes where it holds, so that a NaN counts as an error.",
        "let supply = v(vpwr)[0]",
        f"let band = {BAND:g} * supply",
        "let half = 0.5 * supply",
        f"let points = {POINTS_PER_STEP}",
        f"let steps = {len(walked)}",
        "let samples = length(time)",
        "let needed = steps * points + 1",
        "if samples ne needed",
        f"  echo error: the transient gave $&samples samples where the {len(walked)} steps need $&needed",
        "else",
        "  let errors = 0",
        "  let step = 0",
        "  while step lt steps",
        *_indented(loop, 2),
        "  end",
        "  echo errors = $&errors",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_path(root, name):
    return Path(root) / "benches" / f"observability_{name}.sp"


# COMMAND

def main(argv=None, root=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="Write the ngspice decks of the paired observability benches, after checking each pair on the function model.",
    )
    parser.parse_args(argv)
    root = Path.cwd() if root is None else Path(root)
    decks = {}
    try:
        for name in PAIRS:
            pair = load_pair(root, name)
            problems = refusals(name, pair)
            if problems:
                print(f"error: the {name} pair is refused, and no deck is written", file=sys.stderr)
                for problem in problems:
                    print(f"error: {problem}", file=sys.stderr)
                return 1
            decks[name] = deck_text(name, pair)
    except PairError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, text in decks.items():
        path = deck_path(root, name)
        try:
            write_text(path, text)
        except OSError as error:
            print(f"error: {path}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
