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


def _describe(low, high):
    if low and high:
        return "is pulled low and high"
    if low:
        return "is pulled low"
    if high:
        return "is pulled high"
    return "floats"


def check_network(topology):
    """Compare the transistors with the declared function at switch level and list each mismatch."""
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
        for held in itertools.product((0, 1), repeat=len(outputs)):
            state = {output.name: value for output, value in zip(outputs, held)}
            values = {**inputs, **state, power: 1, ground: 0}
            # The output pin is taken as NOT(storage), so each storage node starts opposite its held output.
            values.update({output.storage: 1 - state[output.name] for output in outputs})
            component = _components(topology.devices, values)
            expected = next_state(topology, inputs, state)
            described = " ".join(f"{pin}={value}" for pin, value in inputs.items())
            held_text = " ".join(f"{name}={value}" for name, value in state.items())
            for output in outputs:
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
                low = component(output.name) == component(ground)
                high = component(output.name) == component(power)
                want_high = expected[output.name] == 1
                if (low, high) != (not want_high, want_high):
                    problems.append(
                        f"{output.name}: at {described} with {held_text} held, output pin {output.name} "
                        f"{_describe(low, high)}, expected pulled {'high' if want_high else 'low'} only"
                    )
    return problems
