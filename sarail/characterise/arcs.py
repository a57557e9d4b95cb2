import itertools
from dataclasses import dataclass

from sarail.characterise.config import CharacteriseError
from sarail.topology.model import input_pins, is_legal, reachable


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    rise_side: tuple
    fall_side: tuple

    @property
    def name(self):
        return f"{self.pin}_{self.output}_{side_name(self.rise_side)}_{side_name(self.fall_side)}"


@dataclass(frozen=True)
class State:
    inputs: tuple
    outputs: tuple
    held: tuple

    @property
    def name(self):
        pins = "".join(str(value) for _, value in self.inputs)
        levels = "".join(str(value) for _, value in self.outputs)
        return f"in{pins}_out{levels}"


def side_name(side):
    return "".join(f"{pin.lower()}{value}" for pin, value in side) or "none"


def condition(values):
    return "&".join(pin if value else f"!{pin}" for pin, value in values)


def _reset_pins(topology):
    return {output.reset.pin for output in topology.outputs.values() if output.reset is not None}


def _with(side, pin, value):
    values = dict(side)
    values[pin] = value
    return values


def _sides(topology, pin):
    others = [name for name in input_pins(topology) if name != pin]
    resets = _reset_pins(topology)
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if any(side[name] for name in resets if name in side):
            continue
        if is_legal(topology, _with(side, pin, 0)) and is_legal(topology, _with(side, pin, 1)):
            yield side


# PIN-LAST SIDE STATES

def rise_sides(topology, output, pin):
    expression = topology.outputs[output]
    found = []
    for side in _sides(topology, pin):
        if not expression.set.evaluate(_with(side, pin, 0)) and expression.set.evaluate(_with(side, pin, 1)):
            found.append(tuple(side.items()))
    return found


def fall_sides(topology, output, pin):
    expression = topology.outputs[output]
    found = []
    for side in _sides(topology, pin):
        if expression.release.evaluate(_with(side, pin, 0)) and not expression.release.evaluate(_with(side, pin, 1)):
            found.append(tuple(side.items()))
    return found


def _holds_through(topology, output, pin, start, end):
    release = topology.outputs[output].release
    moving = [name for name, value in start if dict(end)[name] != value]
    for bits in itertools.product((0, 1), repeat=len(moving)):
        values = _with(start, pin, 1)
        values.update(zip(moving, bits))
        if release.evaluate(values):
            return False
    return True


def arcs(topology):
    found = []
    for output in topology.outputs:
        for pin in input_pins(topology):
            if pin in _reset_pins(topology):
                continue
            rises = rise_sides(topology, output, pin)
            falls = fall_sides(topology, output, pin)
            if not rises and not falls:
                continue
            if not rises or not falls:
                raise CharacteriseError(f"{topology.cell}: pin {pin} can move {output} one way only")
            for index in range(max(len(rises), len(falls))):
                rise = rises[index % len(rises)]
                fall = next(
                    (candidate for candidate in falls[index % len(falls):] + falls[:index % len(falls)]
                     if _holds_through(topology, output, pin, rise, candidate)),
                    None,
                )
                if fall is None:
                    raise CharacteriseError(
                        f"{topology.cell}: after {pin} sets {output} with {condition(rise)}, "
                        "no side state releases it with the pin last"
                    )
                found.append(Arc(output, pin, rise, fall))
    return found


# STATIC STATES FOR LEAKAGE

def states(topology):
    found = []
    for inputs, outputs in sorted(reachable(topology), key=lambda pair: (tuple(pair[0].values()), tuple(pair[1].values()))):
        held = tuple(
            name for name, output in topology.outputs.items()
            if not (output.reset is not None and inputs[output.reset.pin])
            and not output.set.evaluate(inputs) and not output.release.evaluate(inputs)
        )
        found.append(State(tuple(inputs.items()), tuple((name, outputs[name]) for name in topology.outputs), held))
    return found


def state_condition(state):
    terms = list(state.inputs)
    terms += [(name, value) for name, value in state.outputs if name in state.held]
    return condition(terms)
