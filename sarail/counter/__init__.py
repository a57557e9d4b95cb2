from sarail.counter.description import Description, DescriptionError, Instance, Port, load_description
from sarail.counter.netlist import Netlist, NetlistError, NetlistInstance, netlist_text, read_netlist

__all__ = [
    "Description",
    "DescriptionError",
    "Instance",
    "Netlist",
    "NetlistError",
    "NetlistInstance",
    "Port",
    "load_description",
    "netlist_text",
    "read_netlist",
]
