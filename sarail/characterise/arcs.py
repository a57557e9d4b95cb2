import itertools
from dataclasses import dataclass

from sarail.characterise.config import CharacteriseError
from sarail.topology.model import input_pins, is_legal, next_state, reachable

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Arc:
    """One pin to one output. The side states are named by the pin's edge: rise_side holds while the pin rises.

    A held arc is a reset out of a state that holds the output. It starts from its fall side, which drives the
    output to the value that the rise side then holds, and it describes only the output edge of its pin's rise.
    """
    output: str
    pin: str
    rise_side: tuple
    fall_side: tuple
    sense: str = POSITIVE
    held: bool = False

    @property
    def name(self):
        return f"{self.pin}_{self.output}_{side_name(self.rise_side)}_{side_name(self.fall_side)}"

    @property
    def edges(self):
        """The output edges that this arc describes."""
        if not self.held:
            return ("rise", "fall")
        return tuple(edge for edge in ("rise", "fall") if self.pin_edge(edge) == "rise")

    def pin_edge(self, edge):
        """The pin's edge that gives this edge of the output."""
        return edge if self.sense == POSITIVE else OTHER_EDGE[edge]

    def side(self, edge):
        """The side state under which the output makes this edge."""
        return self.rise_side if self.pin_edge(edge) == "rise" else self.fall_side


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


def holds(topology, output):
    """Whether some legal input state, with any reset released, leaves the output holding its value."""
    expression = topology.outputs[output]
    pins = input_pins(topology)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        if expression.reset is not None and inputs[expression.reset.pin]:
            continue
        if is_legal(topology, inputs) and not expression.set.evaluate(inputs) and not expression.release.evaluate(inputs):
            return True
    return False


# RESET SIDE STATES

def _released_sides(topology, pin):
    """Each legal state of the other pins with the reset low, the other resets low too, as a dict."""
    others = [name for name in input_pins(topology) if name != pin]
    resets = _reset_pins(topology) - {pin}
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if any(side[name] for name in resets if name in side):
            continue
        if is_legal(topology, _with(side, pin, 0)):
            yield side


def reset_sides(topology, output, pin):
    """Legal states of the other pins in which raising the reset moves the output and lowering it moves it back."""
    value = topology.outputs[output].reset.value
    found = []
    for side in _released_sides(topology, pin):
        if next_state(topology, _with(side, pin, 0), {output: value})[output] == 1 - value:
            found.append(tuple(side.items()))
    return found


def held_reset_sides(topology, output, pin):
    """Legal states of the other pins in which the output holds either value with the reset low, so that raising
    the reset moves it only when it holds the other value."""
    found = []
    for side in _released_sides(topology, pin):
        if all(next_state(topology, _with(side, pin, 0), {output: value})[output] == value for value in (0, 1)):
            found.append(tuple(side.items()))
    return found


def _states_between(start, end, pin, level):
    """Each state that the other pins can pass through while they move together from start to end, the pin at this level."""
    moving = [name for name, value in start if dict(end)[name] != value]
    for bits in itertools.product((0, 1), repeat=len(moving)):
        values = _with(start, pin, level)
        values.update(zip(moving, bits))
        yield values


def _keeps_through(topology, output, pin, start, end, value):
    """Whether the output keeps this value while the other pins move together from start to end, the reset low."""
    return all(
        next_state(topology, values, {output: value})[output] == value for values in _states_between(start, end, pin, 0)
    )


def _reset_arcs(topology, output):
    reset = topology.outputs[output].reset
    if reset is None:
        return []
    sides = reset_sides(topology, output, reset.pin)
    if not sides:
        raise CharacteriseError(f"{topology.cell}: reset {reset.pin} can move {output} one way only")
    # Reset to 0 makes the pin's rise the output's fall.
    sense = NEGATIVE if reset.value == 0 else POSITIVE
    found = [Arc(output, reset.pin, side, side, sense) for side in sides]
    held_value = 1 - reset.value
    for side in held_reset_sides(topology, output, reset.pin):
        start = next((start for start in sides if _keeps_through(topology, output, reset.pin, start, side, held_value)), None)
        if start is None:
            raise CharacteriseError(
                f"{topology.cell}: no state that {reset.pin} releases leaves {output} at {held_value} on the way to {condition(side)}"
            )
        found.append(Arc(output, reset.pin, side, start, sense, held=True))
    return found


def _holds_through(topology, output, pin, start, end):
    release = topology.outputs[output].release
    return not any(release.evaluate(values) for values in _states_between(start, end, pin, 1))


def arcs(topology):
    found = []
    for output in topology.outputs:
        reset_arcs = _reset_arcs(topology, output)
        for pin in input_pins(topology):
            if reset_arcs and pin == reset_arcs[0].pin:
                found += reset_arcs
                continue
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
