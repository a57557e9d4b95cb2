from sarail.files import source_name, write_text
from sarail.topology.loader import SUPPLY_DIRECTIONS

KIT_PREFIX = "sky130_fd_pr__"


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def port_order(topology):
    supplies = sorted(name for name, direction in topology.ports.items() if direction in SUPPLY_DIRECTIONS)
    return topology.pins("input") + supplies + topology.pins("output")


def cdl_text(topology):
    ports = port_order(topology)
    kinds = {name: "O" if topology.ports[name] == "output" else "I" for name in ports}
    lines = [
        f"* {topology.cell} schematic, written by python -m sarail.topology from {source_name(topology.path)}",
        f".SUBCKT {topology.cell} {' '.join(ports)}",
        f"*.PININFO {' '.join(f'{name}:{kinds[name]}' for name in ports)}",
    ]
    # The kit's own CDL, and so the sign-off LVS, names models without the sky130_fd_pr__ prefix.
    for device in topology.devices:
        model = device.model.removeprefix(KIT_PREFIX)
        lines.append(
            f"M{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {model} "
            f"w={_number(device.w)} l={_number(device.l)} m={device.fingers}"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(topology, path):
    return write_text(path, cdl_text(topology))
