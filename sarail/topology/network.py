import itertools

from sarail.topology.model import legal_inputs, next_state


def _find(parent, net):
    while parent.setdefault(net, net) != net:
        parent[net] = parent[parent[net]]
        net = parent[net]
    return net


def _components(devices, values):
    parent = {}
    for device in devices:
        conducts = values[device.gate] == (1 if device.side == "n" else 0)
        if conducts:
            parent[_find(parent, device.drain)] = _find(parent, device.source)
    return lambda net: _find(parent, net)


def _pulls(devices, values, net, power, ground):
    component = _components(devices, values)
    return component(net) == component(ground), component(net) == component(power)


def _describe(low, high):
    if low and high:
        return "is pulled low and high"
    if low:
        return "is pulled low"
    if high:
        return "is pulled high"
    return "floats"


def _text(values):
    return " ".join(f"{name}={value}" for name, value in values.items())


# RESET AT THE OUTPUT STAGE

def _pin_escapes(topology, output, values):
    """The first storage value at which reset does not drive the pin to its value alone, with what the pin does."""
    power, ground = topology.port("power"), topology.port("ground")
    value = output.reset.value
    for storage in (0, 1):
        forced = {**values, output.name: value, output.storage: storage}
        low, high = _pulls(topology.devices, forced, output.name, power, ground)
        if (low, high) != (value == 0, value == 1):
            return storage, _describe(low, high)
    return None


def _storage_under_reset(topology, output, values):
    """How the storage node fails to be driven one way with the pin at its reset value, for either value of its own."""
    power, ground = topology.port("power"), topology.port("ground")
    found = []
    # Try the storage node's own value both ways, since a device it gates could feed back on it.
    for storage in (0, 1):
        forced = {**values, output.name: output.reset.value, output.storage: storage}
        low, high = _pulls(topology.devices, forced, output.storage, power, ground)
        if low == high:
            found.append(_describe(low, high))
    return list(dict.fromkeys(found))


# SWITCH-LEVEL CHECK

def check_network(topology):
    """Compare the transistors with the declared function at switch level and list each mismatch.

    A reset acts either at the output stage, driving the pin whatever the storage node holds, or on the
    storage node, which the pin then follows. The first kind is found by trying both storage values. The
    storage node must then be driven one way with the pin at its reset value, and the usual check covers
    the second kind.
    """
    power = topology.port("power")
    ground = topology.port("ground")
    outputs = list(topology.outputs.values())
    known = set(topology.pins("input")) | {power, ground}
    known |= {output.name for output in outputs} | {output.storage for output in outputs}
    unknown = [device for device in topology.devices if device.gate not in known]
    if unknown:
        return [
            f"{device.name}: gate net {device.gate} is not an input, output, storage node or supply, "
            "so the switch-level check cannot give it a value"
            for device in unknown
        ]
    problems = []
    for inputs in legal_inputs(topology):
        described = _text(inputs)
        escapes = {}
        for held in itertools.product((0, 1), repeat=len(outputs)):
            state = {output.name: value for output, value in zip(outputs, held)}
            values = {**inputs, **state, power: 1, ground: 0}
            # The output pin is taken as NOT(storage), so each storage node starts opposite its held output.
            values.update({output.storage: 1 - state[output.name] for output in outputs})
            component = _components(topology.devices, values)
            expected = next_state(topology, inputs, state)
            held_text = _text(state)
            at_output = set()
            for output in outputs:
                if output.reset is None or not inputs[output.reset.pin]:
                    continue
                escape = _pin_escapes(topology, output, values)
                if escape is not None:
                    escapes.setdefault(output.name, escape)
                    continue
                at_output.add(output.name)
                others = _text({name: value for name, value in state.items() if name != output.name})
                context = f" with {others} held" if others else ""
                problems += [
                    f"{output.name}: at {described}{context}, with {output.name} at its reset value "
                    f"{output.reset.value}, storage {output.storage} {text}, expected driven one way"
                    for text in _storage_under_reset(topology, output, values)
                ]
            for output in outputs:
                if output.name in at_output:
                    continue
                low = component(output.storage) == component(ground)
                high = component(output.storage) == component(power)
                want_low = expected[output.name] == 1
                if (low, high) != (want_low, not want_low):
                    problems.append(
                        f"{output.name}: at {described} with {held_text} held, storage {output.storage} "
                        f"{_describe(low, high)}, expected pulled {'low' if want_low else 'high'} only"
                    )
            # Check each output pin once its storage node has settled to the new value.
            settled = {**inputs, **expected, power: 1, ground: 0}
            settled.update({output.storage: 1 - expected[output.name] for output in outputs})
            component = _components(topology.devices, settled)
            for output in outputs:
                if output.name in at_output:
                    continue
                low = component(output.name) == component(ground)
                high = component(output.name) == component(power)
                want_high = expected[output.name] == 1
                if (low, high) != (not want_high, want_high):
                    problems.append(
                        f"{output.name}: at {described} with {held_text} held, output pin {output.name} "
                        f"{_describe(low, high)}, expected pulled {'high' if want_high else 'low'} only"
                    )
        # Where the storage check then fails too, say once why the output stage was not taken as the reset.
        for name, (storage, text) in escapes.items():
            if any(problem.startswith(f"{name}: at {described} ") for problem in problems):
                problems.append(
                    f"{name}: at {described}, output pin {name} {text} with {topology.outputs[name].storage}={storage}, "
                    "so the reset does not act at the output stage"
                )
    return list(dict.fromkeys(problems))
