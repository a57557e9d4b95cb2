import itertools
from dataclasses import dataclass

BITS = 4
# Each pass updates every node once; a settled block needs far fewer passes than this.
PASS_LIMIT = 64


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Outputs:
    q0: tuple
    q1: tuple
    ko: int | None
    k1: int | None


def code_of(rail0, rail1):
    """The value of a complete DATA code, or None while any bit is NULL, illegal or unknown."""
    value = 0
    for bit, (zero, one) in enumerate(zip(rail0, rail1)):
        if (zero, one) not in ((1, 0), (0, 1)):
            return None
        value |= one << bit
    return value


def _resolved(inputs, rule):
    """Apply a rule to every value the unknown inputs could take. The result is known only where all agree."""
    unknown = [index for index, value in enumerate(inputs) if value is None]
    results = set()
    for choice in itertools.product((0, 1), repeat=len(unknown)):
        values = list(inputs)
        for index, value in zip(unknown, choice):
            values[index] = value
        results.add(rule(values))
    return results.pop() if len(results) == 1 else None


def threshold(inputs, needed, held, reset=None, reset_value=None):
    """A threshold gate, set by `needed` high inputs, released when all are low and held otherwise."""

    def rule(values):
        *data, held_value, reset_level = values
        if reset_level == 1:
            return reset_value
        if sum(data) >= needed:
            return 1
        if not any(data):
            return 0
        return held_value

    # An unknown held value is resolved like an input, so it stays x only where the gate holds.
    return _resolved([*inputs, held, 0 if reset is None else reset], rule)


def invert(value):
    return None if value is None else 1 - value


# BLOCK

class RegisterRank:
    """The first two ranks of the counter ring, opened, as the port table of the block describes them."""

    NODES = (
        *(f"rank{rank}_rail{rail}_bit{bit}" for rank in (1, 2) for rail in (0, 1) for bit in range(BITS)),
        *(f"rank{rank}_bit_complete_{bit}" for rank in (1, 2) for bit in range(BITS)),
        "rank1_complete",
        "rank2_complete",
        "rank2_request",
        "carry1_bit0",
    )

    def __init__(self):
        self.state = dict.fromkeys(self.NODES)
        self.inputs = None

    @staticmethod
    def _check(name, value, width=1):
        if value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < (1 << width):
            allowed = "0, 1 or None" if width == 1 else f"a whole number below {1 << width} or None"
            raise ModelError(f"{name} must be {allowed}, got {value!r}")
        return value

    def apply(self, rst, d0, d1, ki, kn):
        """Apply one set of inputs and let the block settle. D0 and D1 hold bit i at weight 2**i, and None is x."""
        rst = self._check("RST", rst)
        ki, kn = self._check("KI", ki), self._check("KN", kn)
        data = [self._check("D0", d0, BITS), self._check("D1", d1, BITS)]
        bits = [[None if word is None else (word >> bit) & 1 for bit in range(BITS)] for word in data]
        for _ in range(PASS_LIMIT):
            before = dict(self.state)
            self._update(rst, bits, ki, kn)
            if self.state == before:
                return self.outputs
        raise ModelError(f"the block did not settle in {PASS_LIMIT} passes")

    def _update(self, rst, data, ki, kn):
        state = self.state
        request1 = invert(state["rank2_complete"])
        for bit in range(BITS):
            for rail, reset_value in ((0, 1), (1, 0)):
                name = f"rank1_rail{rail}_bit{bit}"
                state[name] = threshold([data[rail][bit], request1], 2, state[name], rst, reset_value)
        for rank in (1, 2):
            for bit in range(BITS):
                rails = [state[f"rank{rank}_rail{rail}_bit{bit}"] for rail in (0, 1)]
                state[f"rank{rank}_bit_complete_{bit}"] = threshold(rails, 1, None)
            name = f"rank{rank}_complete"
            state[name] = threshold([state[f"rank{rank}_bit_complete_{bit}"] for bit in range(BITS)], BITS, state[name])
        state["rank2_request"] = threshold([ki, kn], 2, state["rank2_request"])
        for bit in range(BITS):
            for rail in (0, 1):
                name = f"rank2_rail{rail}_bit{bit}"
                state[name] = threshold([state[f"rank1_rail{rail}_bit{bit}"], state["rank2_request"]], 2, state[name], rst, 0)
        state["carry1_bit0"] = threshold([state["rank2_rail1_bit0"], state["rank2_bit_complete_0"]], 2, state["carry1_bit0"])

    @property
    def outputs(self):
        state = self.state
        return Outputs(
            q0=tuple(state[f"rank2_rail0_bit{bit}"] for bit in range(BITS)),
            q1=tuple(state[f"rank2_rail1_bit{bit}"] for bit in range(BITS)),
            ko=invert(state["rank1_complete"]),
            k1=state["carry1_bit0"],
        )
