from functools import partial

import gdsfactory as gf
from gdsfactory.technology import LayerMap

from sarail.tech import load_layers, load_rules

_KIT = load_layers()


def _kit(name):
    return tuple(_KIT[name])


class Layers(LayerMap):
    diff: tuple = _kit("diff.drawing")
    poly: tuple = _kit("poly.drawing")
    licon: tuple = _kit("licon1.drawing")
    npc: tuple = _kit("npc.drawing")
    nsdm: tuple = _kit("nsdm.drawing")
    psdm: tuple = _kit("psdm.drawing")
    hvtp: tuple = _kit("hvtp.drawing")
    nwell: tuple = _kit("nwell.drawing")
    nwell_pin: tuple = _kit("nwell.pin")
    nwell_label: tuple = _kit("nwell.label")
    pwell_pin: tuple = _kit("pwell.pin")
    pwell_label: tuple = _kit("pwell.label")
    li1: tuple = _kit("li1.drawing")
    li1_pin: tuple = _kit("li1.pin")
    li1_label: tuple = _kit("li1.label")
    mcon: tuple = _kit("mcon.drawing")
    met1: tuple = _kit("met1.drawing")
    met1_pin: tuple = _kit("met1.pin")
    met1_label: tuple = _kit("met1.label")
    areaid_sc: tuple = _kit("areaid.sc")
    boundary: tuple = _kit("prBoundary.boundary")


def cross_sections():
    rules = load_rules()
    return {
        "li1": partial(gf.cross_section.cross_section, width=rules["li.1"], layer=Layers.li1),
        "met1": partial(gf.cross_section.cross_section, width=rules["m1.1"], layer=Layers.met1),
    }


_PDK = None


def activate():
    global _PDK
    if _PDK is None:
        _PDK = gf.Pdk(name="sarail", layers=Layers, cross_sections=cross_sections())
    _PDK.activate()
    return _PDK
