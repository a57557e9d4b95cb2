import itertools
from collections import deque
from dataclasses import dataclass

from sarail.files import source_name
from sarail.topology.model import input_pins, is_legal, legal_inputs, next_state

GENERATOR = "python -m sarail.topology --vectors"
LETTERS = {(False, 0): "0", (False, 1): "1", (True, 0): "L", (True, 1): "H"}
RESET_SECTION = "# reset against every state"


class StimulusError(Exception):
    pass


@dataclass(frozen=True)
class Walk:
    """One cycle from NULL through one DATA code back to NULL, a group arriving or leaving at each step."""

    rails: tuple
    code: tuple
    rise: tuple
    fall: tuple
    states: list

    def describe(self):
        code = " ".join(f"{rail}={int(rail in self.code)}" for rail in self.rails)
        return f"code {code}, rise {' '.join(self.rise)}, fall {' '.join(self.fall)}"


@dataclass(frozen=True)
class Pulse:
    """A reset pin raised and lowered again from one reachable state with every reset pin low."""

    pin: str
    inputs: dict
    outputs: dict

    def describe(self):
        inputs = " ".join(f"{pin}={value}" for pin, value in self.inputs.items() if pin != self.pin)
        outputs = " ".join(f"{name}={value}" for name, value in self.outputs.items())
        return f"on {self.pin} from {inputs} with {outputs}"


# WALKS

def reset_pins(topology):
    return list(dict.fromkeys(output.reset.pin for output in topology.outputs.values() if output.reset is not None))


def _group_rails(topology):
    rails = [rail for group in topology.groups for rail in group]
    resets = set(reset_pins(topology))
    stray = [pin for pin in input_pins(topology) if pin not in rails and pin not in resets]
    if stray:
        raise StimulusError(f"{topology.path}: input {', '.join(stray)} is in no group and resets no output")
    return rails


def walks(topology):
    """For each DATA code, one cycle per arrival order, leaving in the same order.

    Every order appears once on the way up and once on the way down, so every partial wavefront is
    visited in both directions with n! cycles a code instead of (n!)^2 (Design review findings, L5).
    """
    grouped = set(_group_rails(topology))
    rails = tuple(pin for pin in input_pins(topology) if pin in grouped)
    null = {rail: 0 for rail in rails}
    for code in itertools.product(*topology.groups):
        for order in itertools.permutations(code):
            state = dict(null)
            states = [dict(state)]
            for rail in order:
                state[rail] = 1
                states.append(dict(state))
            for rail in order:
                state[rail] = 0
                states.append(dict(state))
            yield Walk(rails, code, order, order, states)


# RESET AGAINST EVERY STATE

def _key(inputs, outputs):
    return tuple(inputs.values()), tuple(outputs.values())


def _moves(topology, inputs, outputs):
    """Each legal one-rail step from a state with every reset pin low, keeping them low."""
    for rail in _group_rails(topology):
        following = dict(inputs, **{rail: 1 - inputs[rail]})
        if is_legal(topology, following):
            yield following, next_state(topology, following, outputs)


def _null(topology):
    null = {pin: 0 for pin in input_pins(topology)}
    return null, next_state(topology, null, {})


def reset_low_states(topology):
    """Every state reached from NULL by legal steps with the reset pins low, in input order then output values."""
    start = _null(topology)
    found = {_key(*start): start}
    waiting = deque([start])
    while waiting:
        for following in _moves(topology, *waiting.popleft()):
            key = _key(*following)
            if key not in found:
                found[key] = following
                waiting.append(following)
    order = [tuple(inputs.values()) for inputs in legal_inputs(topology)]
    return [found[key] for key in sorted(found, key=lambda key: (order.index(key[0]), key[1]))]


def pulses(topology):
    resets = reset_pins(topology)
    return [Pulse(pin, inputs, outputs) for pin in resets for inputs, outputs in reset_low_states(topology)]


def route(topology, start, target):
    """The shortest run of one-rail steps, reset pins low, from one state to another, without the start."""
    before = {_key(*start): None}
    waiting = deque([start])
    goal = _key(*target)
    while waiting:
        state = waiting.popleft()
        if _key(*state) == goal:
            steps = []
            while state is not None:
                steps.append(state)
                state = before[_key(*state)]
            return steps[::-1][1:]
        for following in _moves(topology, *state):
            if _key(*following) not in before:
                before[_key(*following)] = state
                waiting.append(following)
    raise StimulusError(f"{topology.path}: no legal steps lead from {_describe(start[0])} to {_describe(target[0])}")


# EXPECTED VALUES

def expected(topology, inputs, state):
    """The next state and the letter of each output: 0 or 1 when driven, L or H when held."""
    following = next_state(topology, inputs, state)
    letters = {}
    for name in topology.pins("output"):
        output = topology.outputs[name]
        reset = output.reset is not None and inputs[output.reset.pin]
        held = not (reset or output.set.evaluate(inputs) or output.release.evaluate(inputs))
        value = following[name]
        if value is None:
            raise StimulusError(f"{topology.path}: {name} has no defined value at {_describe(inputs)}, and nothing before it sets one")
        letters[name] = LETTERS[(held, value)]
    return following, letters


def _describe(inputs):
    return " ".join(f"{pin}={value}" for pin, value in inputs.items())


# STIMULUS TEXT

def vectors_lines(topology):
    pins = input_pins(topology)
    outputs = topology.pins("output")
    lines = [
        f"# written by {GENERATOR} from {source_name(topology.path)}",
        f"inputs {' '.join(pins)}",
        f"outputs {' '.join(outputs)}",
    ]
    state = {name: None for name in outputs}
    inputs = None

    def step(following):
        nonlocal state, inputs
        inputs = following
        state, letters = expected(topology, inputs, state)
        bits = "".join(str(inputs[pin]) for pin in pins)
        lines.append(f"{bits} {''.join(letters[name] for name in outputs)}")

    for walk in walks(topology):
        lines.append(f"# {walk.describe()}")
        for rails in walk.states:
            step({pin: rails.get(pin, 0) for pin in pins})
    found = pulses(topology)
    if found:
        lines.append(RESET_SECTION)
    for pulse in found:
        lines.append(f"# reset {pulse.describe()}")
        for following, _ in route(topology, (inputs, state), (pulse.inputs, pulse.outputs)):
            step(following)
        step(dict(pulse.inputs, **{pulse.pin: 1}))
        step(dict(pulse.inputs))
    return lines


def vectors_text(topology):
    return "\n".join(vectors_lines(topology)) + "\n"
