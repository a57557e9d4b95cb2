import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from sarail.topology.loader import SourceLines
from sarail.topology.model import input_pins, is_data, is_legal, is_null, legal_inputs, next_state, prime_implicants
from sarail.topology.stimulus import StimulusError, expected, pulses, reset_pins, walks

VALUES = {"0": 0, "1": 1, "L": 0, "H": 1}
_STEP = re.compile(r"^([01]+) ([01LH]+)$")
_NAMES = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class VectorsError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    line: int
    inputs: dict
    outputs: dict


@dataclass(frozen=True)
class Vectors:
    path: Path
    inputs: list
    outputs: list
    steps: list


@dataclass(frozen=True)
class Checked:
    """The problems of a stimulus set, the invariants judged on it, and why each other one does not apply."""

    problems: list
    invariants: tuple
    not_applicable: dict


# READER

def read_vectors(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise VectorsError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise VectorsError(f"{path}: not UTF-8 text ({error.reason})") from None
    except OSError as error:
        raise VectorsError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    names = {}
    steps = []

    def fail(number, message):
        raise VectorsError(f"{path}:{number}: {message}")

    for number, line in enumerate(lines, start=1):
        if line.startswith("#") or not line.strip():
            continue
        keyword, _, rest = line.partition(" ")
        if keyword in ("inputs", "outputs"):
            if keyword in names:
                fail(number, f"a second {keyword} line")
            listed = rest.split()
            if not listed:
                fail(number, f"the {keyword} line names no pin")
            for name in listed:
                if not _NAMES.match(name):
                    fail(number, f"{name!r} is not a pin name")
            taken = [name for name in listed if listed.count(name) > 1 or name in names.get("inputs", [])]
            if taken:
                fail(number, f"pin {taken[0]} is listed twice")
            names[keyword] = listed
            continue
        missing = [keyword for keyword in ("inputs", "outputs") if keyword not in names]
        if missing:
            fail(number, f"a step before the {' and '.join(missing)} line")
        match = _STEP.match(line)
        if match is None:
            fail(number, f"not a step (input bits 0 or 1, one space, a letter 0, 1, L or H per output): {line!r}")
        bits, letters = match.groups()
        inputs, outputs = names["inputs"], names["outputs"]
        if len(bits) != len(inputs):
            fail(number, f"{len(bits)} input bits, expected {len(inputs)} ({' '.join(inputs)})")
        if len(letters) != len(outputs):
            fail(number, f"{len(letters)} output letters, expected {len(outputs)} ({' '.join(outputs)})")
        steps.append(Step(number, dict(zip(inputs, map(int, bits))), dict(zip(outputs, letters))))
    if not steps:
        fail(max(1, len(lines)), "no step")
    return Vectors(path, names["inputs"], names["outputs"], steps)


# CHECKS AGAINST THE FUNCTION MODEL

INVARIANTS = ("input completeness", "hysteresis", "reset against every state")


def applicable(topology):
    """The invariants that apply to the cell, and the reason for each that does not."""
    resets = set(reset_pins(topology))
    skipped = {}
    partly_null = any(_partly_null(topology, inputs) for inputs in legal_inputs(topology) if not any(inputs[pin] for pin in resets))
    if not partly_null:
        skipped["hysteresis"] = "a single group has no partly NULL input state"
    if not resets:
        skipped["reset against every state"] = "no output has a reset"
    return tuple(name for name in INVARIANTS if name not in skipped), skipped


def check(topology, vectors):
    """Every problem of a stimulus set against the cell's function model, each naming the file and line."""
    where = vectors.path
    pins = input_pins(topology)
    outputs = topology.pins("output")
    invariants, skipped = applicable(topology)
    problems = []
    if vectors.inputs != pins:
        problems.append(f"{where}: inputs {' '.join(vectors.inputs)}, the topology's are {' '.join(pins)}")
    if vectors.outputs != outputs:
        problems.append(f"{where}: outputs {' '.join(vectors.outputs)}, the topology's are {' '.join(outputs)}")
    if problems:
        return Checked(problems, invariants, skipped)
    problems += _check_steps(topology, vectors)
    problems += _check_walks(topology, vectors)
    problems += _check_resets(topology, vectors)
    return Checked(problems, invariants, skipped)


def _partly_null(topology, inputs):
    not_null = [group for group in topology.groups if not is_null(group, inputs)]
    return bool(not_null) and len(not_null) < len(topology.groups)


def _check_steps(topology, vectors):
    where = vectors.path
    resets = set(reset_pins(topology))
    problems = []
    model_state = {name: None for name in vectors.outputs}
    before = None
    for step in vectors.steps:
        at = f"{where}:{step.line}"
        state = _describe(step.inputs)
        if not is_legal(topology, step.inputs):
            problems.append(f"{at}: {state} has a group with both rails high")
            before = step
            continue
        if before is not None:
            moved = [pin for pin in vectors.inputs if step.inputs[pin] != before.inputs[pin]]
            if len(moved) > 1:
                problems.append(f"{at}: {' '.join(moved)} move together, a step moves one rail")
        try:
            model_state, letters = expected(topology, step.inputs, model_state)
        except StimulusError as error:
            problems.append(f"{at}: {error}")
            return problems
        for name in vectors.outputs:
            letter = step.outputs[name]
            if letter != letters[name]:
                problems.append(f"{at}: {name} is {letter} ({_meaning(letter)}), the model gives {letters[name]} ({_meaning(letters[name])}) at {state}")
        # Reset may move the output at any input state, so a step with a reset pin high is judged by the model alone.
        if any(step.inputs[pin] for pin in resets):
            before = step
            continue
        waiting_data = [" ".join(group) for group in topology.groups if not is_data(group, step.inputs)]
        not_null = [" ".join(group) for group in topology.groups if not is_null(group, step.inputs)]
        partly_null = _partly_null(topology, step.inputs)
        for name in vectors.outputs:
            previous = 0 if before is None else VALUES[before.outputs[name]]
            value = VALUES[step.outputs[name]]
            if previous == 0 and value == 1 and waiting_data:
                problems.append(f"{at}: {name} leaves NULL at {state} while group {', '.join(waiting_data)} is not DATA (input completeness)")
            if previous == 1 and value == 0 and not_null:
                problems.append(f"{at}: {name} returns to NULL at {state} while group {', '.join(not_null)} is not NULL (input completeness)")
            if previous == 1 and value == 0 and partly_null:
                problems.append(f"{at}: {name} is released by the partly NULL input {state} (hysteresis)")
        before = step
    return problems


def _check_walks(topology, vectors):
    """Every cycle that the generator walks must stand, step for step, somewhere in the set."""
    pins = vectors.inputs
    text = ",".join("".join(str(step.inputs[pin]) for pin in pins) for step in vectors.steps)
    problems = []
    for walk in walks(topology):
        wanted = ",".join("".join(str(state.get(pin, 0)) for pin in pins) for state in walk.states)
        if f",{wanted}," not in f",{text},":
            problems.append(f"{vectors.path}: no cycle walks {walk.describe()}")
    return problems


def _check_resets(topology, vectors):
    """Each reset pin must rise and fall again from every state the model reaches with the reset pins low."""
    resets = reset_pins(topology)
    if not resets:
        return []
    steps = vectors.steps
    after = []
    state = {name: None for name in vectors.outputs}
    for step in steps:
        if is_legal(topology, step.inputs):
            try:
                state, _ = expected(topology, step.inputs, state)
            except StimulusError:
                # _check_steps names the step, and every later state is unknown.
                break
        after.append(state)
    found = set()
    for index, step in enumerate(after):
        if index + 2 >= len(steps) or any(steps[index].inputs[pin] for pin in resets):
            continue
        before, rising, falling = (steps[index + offset].inputs for offset in range(3))
        moved = [pin for pin in vectors.inputs if rising[pin] != before[pin]]
        if len(moved) == 1 and moved[0] in resets and falling == before:
            found.add((moved[0], tuple(before.values()), tuple(step.values())))
    return [
        f"{vectors.path}: no reset pulse {pulse.describe()}"
        for pulse in pulses(topology)
        if (pulse.pin, tuple(pulse.inputs.values()), tuple(pulse.outputs.values())) not in found
    ]


def _meaning(letter):
    return f"{'held' if letter in 'LH' else 'driven'} at {VALUES[letter]}"


def _describe(inputs):
    return " ".join(f"{pin}={value}" for pin, value in inputs.items())


# OBSERVABILITY OF A LONE GATE

def observability(topology):
    """Every group rail must appear in some prime implicant of the set function (architecture 5, review R3)."""
    outputs = topology.pins("output")
    if len(outputs) != 1:
        return [
            f"{topology.path}: {topology.cell} has outputs {' '.join(outputs)}, and the dual-rail observability "
            "rule for cells with several outputs is not written yet"
        ]
    output = topology.outputs[outputs[0]]
    pins = input_pins(topology)
    rails = [rail for group in topology.groups for rail in group]
    used = {pin for implicant in prime_implicants(output.set, pins) for pin in implicant}
    unused = [rail for rail in rails if rail not in used]
    if not unused:
        return []
    line = SourceLines(topology.path.read_text(encoding="utf-8")).line(f"outputs.{output.name}", key="set")
    return [
        f"{topology.path}:{line}: input {rail} appears in no prime implicant of the set function of {output.name} "
        f"({output.set}), so no DATA code needs it"
        for rail in unused
    ]


# OBSERVABILITY OF A PAIR
# A pair is a list of (output name, topology, mapping), where the mapping takes each input pin of the
# gate to the rail of the pair that drives it, and each gate drives the output of that name.

def pair_wiring(pair):
    """The problems that leave the pair without a function model, such as an output named twice or a pin left open."""
    problems = []
    names = [name for name, _, _ in pair]
    for name in dict.fromkeys(name for name in names if names.count(name) > 1):
        problems.append(f"output {name} is named twice")
    for name, topology, mapping in pair:
        outputs = topology.pins("output")
        if len(outputs) != 1:
            problems.append(f"{topology.path}: {name} takes {topology.cell}, which has outputs {' '.join(outputs)}, and a pair takes gates of one output")
            continue
        if topology.outputs[outputs[0]].reset is not None:
            problems.append(f"{topology.path}: {name} takes {topology.cell}, whose output {outputs[0]} has a reset, which a pair does not drive")
        pins = input_pins(topology)
        unconnected = [pin for pin in pins if pin not in mapping]
        unknown = [pin for pin in mapping if pin not in pins]
        if unconnected:
            problems.append(f"{topology.path}: {name} leaves input {' '.join(unconnected)} of {topology.cell} unconnected")
        if unknown:
            problems.append(f"{topology.path}: {name} connects {' '.join(unknown)}, which {'is' if len(unknown) == 1 else 'are'} no input of {topology.cell}")
    return problems


def pair_groups(pair):
    """Each gate's groups through its mapping, joined where they share a rail."""
    joined = []
    for _, topology, mapping in pair:
        for group in topology.groups:
            rails = {mapping[pin] for pin in group}
            touching = [found for found in joined if found & rails]
            for found in touching:
                joined.remove(found)
                rails |= found
            joined.append(rails)
    return tuple(sorted(tuple(sorted(rails)) for rails in joined))


def pair_state(pair, rails, state):
    """The next value of each output of the pair from the rails, given the values before."""
    following = {}
    for name, topology, mapping in pair:
        output = topology.pins("output")[0]
        inputs = {pin: rails[rail] for pin, rail in mapping.items()}
        following[name] = next_state(topology, inputs, {output: state.get(name)})[output]
    return following


def _from_null(pair, high):
    """The outputs after raising the rails one at a time from NULL."""
    rails = {rail: 0 for group in pair_groups(pair) for rail in group}
    state = pair_state(pair, rails, {})
    for rail in high:
        rails[rail] = 1
        state = pair_state(pair, rails, state)
    return state


def _drives(pair, rail):
    places = []
    for name, topology, mapping in pair:
        output = topology.outputs[topology.pins("output")[0]]
        line = SourceLines(topology.path.read_text(encoding="utf-8")).line(f"outputs.{output.name}", key="set")
        places += [f"pin {pin} of {name} ({topology.path}:{line}, set {output.set})" for pin, driver in mapping.items() if driver == rail]
    return " and ".join(places)


def pair_observability(pair):
    """For every DATA code, each asserted rail must be needed by some asserted output (architecture 5, review R3).

    A rail is needed by an output when raising the code without that rail from NULL leaves the output unasserted.
    """
    problems = pair_wiring(pair)
    if problems:
        return problems
    for code in itertools.product(*pair_groups(pair)):
        asserted = [name for name, value in _from_null(pair, code).items() if value == 1]
        for rail in code:
            withheld = _from_null(pair, [other for other in code if other != rail])
            if any(withheld[name] != 1 for name in asserted):
                continue
            if asserted:
                reason = f"as {' and '.join(asserted)} {'stays' if len(asserted) == 1 else 'stay'} asserted without it"
            else:
                reason = "as none is asserted"
            problems.append(f"at DATA code {' '.join(code)}, rail {rail}, which drives {_drives(pair, rail)}, is needed by no asserted output, {reason}")
    return problems
