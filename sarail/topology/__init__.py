from sarail.topology.cdl import cdl_text, write_cdl
from sarail.topology.loader import Device, Output, Reset, Strip, Topology, TopologyError, load
from sarail.topology.model import (
    Expression,
    ExpressionError,
    is_data,
    is_null,
    legal_inputs,
    next_state,
    prime_implicants,
)
from sarail.topology.network import check_network

__all__ = [
    "Device",
    "Expression",
    "ExpressionError",
    "Output",
    "Reset",
    "Strip",
    "Topology",
    "TopologyError",
    "cdl_text",
    "check_network",
    "is_data",
    "is_null",
    "legal_inputs",
    "load",
    "next_state",
    "prime_implicants",
    "write_cdl",
]
