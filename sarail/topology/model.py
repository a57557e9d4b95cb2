import itertools
import re
from dataclasses import dataclass


class ExpressionError(ValueError):
    def __init__(self, message, column):
        super().__init__(f"column {column}: {message}")
        self.column = column


# EXPRESSIONS

_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[&|!()]")
# Refuse deeper nesting before Python's own recursion limit turns it into a traceback.
NESTING_LIMIT = 64


def _tokens(text):
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            break
        match = _TOKEN.match(text, position)
        if match is None:
            raise ExpressionError(f"unexpected character {text[position]!r}", position + 1)
        word = match.group(0)
        tokens.append(("pin" if word[0].isalpha() or word[0] == "_" else word, word, position + 1))
        position = match.end()
    tokens.append(("end", "", len(text) + 1))
    return tokens


class _Parser:
    def __init__(self, text):
        self.tokens = _tokens(text)
        self.index = 0
        self.depth = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, kind):
        token = self.tokens[self.index]
        if token[0] != kind:
            wanted = {"pin": "a pin name", "end": "the end"}.get(kind, repr(kind))
            found = "the end" if token[0] == "end" else repr(token[1])
            raise ExpressionError(f"expected {wanted}, found {found}", token[2])
        self.index += 1
        return token

    def parse(self):
        tree = self.disjunction()
        self.take("end")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek()[0] == "|":
            self.take("|")
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", tuple(terms))

    def conjunction(self):
        factors = [self.factor()]
        while self.peek()[0] == "&":
            self.take("&")
            factors.append(self.factor())
        return factors[0] if len(factors) == 1 else ("and", tuple(factors))

    def factor(self):
        kind = self.peek()[0]
        if kind in ("!", "("):
            self.depth += 1
            if self.depth > NESTING_LIMIT:
                raise ExpressionError(f"nested more than {NESTING_LIMIT} deep", self.peek()[2])
        if kind == "!":
            self.take("!")
            tree = ("not", self.factor())
            self.depth -= 1
            return tree
        if kind == "(":
            self.take("(")
            tree = self.disjunction()
            self.take(")")
            self.depth -= 1
            return tree
        return ("pin", self.take("pin")[1])


def _evaluate(tree, values):
    kind, argument = tree
    if kind == "pin":
        return bool(values[argument])
    if kind == "not":
        return not _evaluate(argument, values)
    if kind == "and":
        return all(_evaluate(item, values) for item in argument)
    return any(_evaluate(item, values) for item in argument)


def _pins(tree, found):
    kind, argument = tree
    if kind == "pin":
        if argument not in found:
            found.append(argument)
    elif kind == "not":
        _pins(argument, found)
    else:
        for item in argument:
            _pins(item, found)
    return found


@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple
    pins: tuple

    @classmethod
    def parse(cls, text):
        tree = _Parser(text).parse()
        return cls(text, tree, tuple(_pins(tree, [])))

    def evaluate(self, values):
        missing = [pin for pin in self.pins if pin not in values]
        if missing:
            raise KeyError(f"{self.text!r} needs a value for {', '.join(missing)}")
        return _evaluate(self.tree, values)

    def __str__(self):
        return self.text


# GROUPS AND INPUT STATES

def input_pins(topology):
    return [name for name, direction in topology.ports.items() if direction == "input"]


def is_data(group, inputs):
    high = sum(1 for rail in group if inputs[rail])
    return high == 1


def is_null(group, inputs):
    return not any(inputs[rail] for rail in group)


def is_legal(topology, inputs):
    return all(len(group) < 2 or not all(inputs[rail] for rail in group) for group in topology.groups)


def legal_inputs(topology):
    pins = input_pins(topology)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        if is_legal(topology, inputs):
            yield inputs


def next_state(topology, inputs, state):
    missing = [pin for pin in input_pins(topology) if pin not in inputs]
    if missing:
        raise ValueError(f"{topology.cell}: no value for input {', '.join(missing)}")
    following = {}
    for name, output in topology.outputs.items():
        if output.reset is not None and inputs[output.reset.pin]:
            following[name] = output.reset.value
        elif output.set.evaluate(inputs):
            following[name] = 1
        elif output.release.evaluate(inputs):
            following[name] = 0
        else:
            following[name] = state.get(name)
    return following


def reachable(topology):
    """Every pair of input state and output values reached from NULL by legal one-rail steps, in the order found."""
    pins = input_pins(topology)
    null = {pin: 0 for pin in pins}
    start = (null, next_state(topology, null, {}))
    found = [start]
    seen = {(tuple(null.values()), tuple(start[1].items()))}
    position = 0
    while position < len(found):
        inputs, outputs = found[position]
        position += 1
        for pin in pins:
            following = dict(inputs, **{pin: 1 - inputs[pin]})
            if not is_legal(topology, following):
                continue
            values = next_state(topology, following, outputs)
            key = (tuple(following.values()), tuple(values.items()))
            if key not in seen:
                seen.add(key)
                found.append((following, values))
    return found


# PRIME IMPLICANTS

_FREE = 2


def prime_implicants(expression, pins):
    """Return each prime implicant as a dict of pin to the value it requires."""
    pins = list(pins)
    unknown = [pin for pin in expression.pins if pin not in pins]
    if unknown:
        raise ValueError(f"{expression.text!r} names {', '.join(unknown)}, which is not among {' '.join(pins)}")
    current = {
        bits
        for bits in itertools.product((0, 1), repeat=len(pins))
        if expression.evaluate(dict(zip(pins, bits)))
    }
    primes = set()
    while current:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(current), 2):
            differences = [index for index in range(len(pins)) if first[index] != second[index]]
            if len(differences) == 1 and _FREE not in (first[differences[0]], second[differences[0]]):
                combined = list(first)
                combined[differences[0]] = _FREE
                merged.add(tuple(combined))
                used.update((first, second))
        primes |= current - used
        current = merged
    implicants = [
        {pin: value for pin, value in zip(pins, bits) if value != _FREE}
        for bits in primes
    ]
    return sorted(implicants, key=lambda implicant: (len(implicant), sorted(implicant.items())))
