import itertools
from dataclasses import dataclass
from sarail.files import source_name
from sarail.topology.model import input_pins, next_state

GENERATOR = "python -m sarail.topology --vectors"
LETTERS = {(False, 0): "0", (False, 1): "1", (True, 0): "L", (True, 1): "H"}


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


# WALKS

def reset_pins(topology):
    return [output.reset.pin for output in topology.outputs.values() if output.reset is not None]


def _group_rails(topology):
    rails = [rail for group in topology.groups for rail in group]
    resets = set(reset_pins(topology))
    stray = [pin for pin in input_pins(topology) if pin not in rails and pin not in resets]
    if stray:
        raise StimulusError(f"{topology.path}: input {', '.join(stray)} is in no group and resets no output")
    return rails


def walks(topology):
    grouped = set(_group_rails(topology))
    rails = tuple(pin for pin in input_pins(topology) if pin in grouped)
    null = {rail: 0 for rail in rails}
    for code in itertools.product(*topology.groups):
        for rise in itertools.permutations(code):
            for fall in itertools.permutations(code):
                state = dict(null)
                states = [dict(state)]
                for rail in rise:
                    state[rail] = 1
                    states.append(dict(state))
                for rail in fall:
                    state[rail] = 0
                    states.append(dict(state))
                yield Walk(rails, code, rise, fall, states)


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
    resets = reset_pins(topology)
    lines = [
        f"# written by {GENERATOR} from {source_name(topology.path)}",
        f"inputs {' '.join(pins)}",
        f"outputs {' '.join(outputs)}",
    ]
    state = {name: None for name in outputs}

    def step(inputs):
        nonlocal state
        state, letters = expected(topology, inputs, state)
        bits = "".join(str(inputs[pin]) for pin in pins)
        lines.append(f"{bits} {''.join(letters[name] for name in outputs)}")

    if resets:
        lines.append(f"# reset pulse on {' '.join(dict.fromkeys(resets))}")
        step({pin: int(pin in resets) for pin in pins})
    for walk in walks(topology):
        lines.append(f"# {walk.describe()}")
        for rails in walk.states:
            step({pin: rails.get(pin, 0) for pin in pins})
    return lines


def vectors_text(topology):
    return "\n".join(vectors_lines(topology)) + "\n"
