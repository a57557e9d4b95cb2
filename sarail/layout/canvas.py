import math

import gdsfactory as gf
import klayout.db as db

from sarail.layout.layers import Layers, activate
from sarail.layout.template import ROW, snap, snap_down, snap_up
from sarail.tech import load_rules


def pair_gates(n_gates, p_gates):
    """Pairs (net, n device, p device) of the two strips, aligned on their gate nets.

    A strip with a device missing keeps its other devices under the matching poly columns, and the
    pair of the missing device has None on that side.
    """
    rows, cols = len(n_gates), len(p_gates)
    table = [[0] * (cols + 1) for _ in range(rows + 1)]
    for i in range(rows - 1, -1, -1):
        for j in range(cols - 1, -1, -1):
            if n_gates[i][1] == p_gates[j][1]:
                table[i][j] = table[i + 1][j + 1] + 1
            else:
                table[i][j] = max(table[i + 1][j], table[i][j + 1])
    pairs, i, j = [], 0, 0
    while i < rows or j < cols:
        if i < rows and j < cols and n_gates[i][1] == p_gates[j][1]:
            pairs.append((n_gates[i][1], n_gates[i][0], p_gates[j][0]))
            i, j = i + 1, j + 1
        elif j < cols and (i >= rows or table[i][j + 1] >= table[i + 1][j]):
            pairs.append((p_gates[j][1], None, p_gates[j][0]))
            j += 1
        else:
            pairs.append((n_gates[i][1], n_gates[i][0], None))
            i += 1
    return pairs


class Canvas:
    """A row cell's component with the frame that every template shares."""

    def __init__(self, topology, row=ROW):
        activate()
        self.topology = topology
        self.row = row
        self.rules = load_rules()
        # Drop an earlier drawing of the same cell, since gdsfactory keeps one cell per name a process.
        if gf.kcl.has_cell(topology.cell):
            gf.kcl.delete_cell(gf.kcl[topology.cell].cell_index())
        self.component = gf.Component(topology.cell)
        self.devices = {device.name: device for device in topology.devices}
        self.width = None

    # GEOMETRY
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def label(self, text, layer, x, y):
        self.component.add_label(text, position=(snap(x), snap(y)), layer=layer)

    # FRAME
    def draw_rails_and_wells(self, well_label_x=None):
        """The boundary, wells, implants and rails, with the supply and well labels.

        A cell whose n strip starts well inside it puts the well labels over that strip with
        well_label_x, so that Magic joins the p-well around the strip to the VNB label.
        """
        rules, row, width = self.rules, self.row, self.width
        h = row.height
        half_rail = row.rail_width / 2
        li_half = rules["li.1"] / 2
        mcon = rules["ct.1_a"]
        self.box(Layers.boundary, 0, 0, width, h)
        self.box(Layers.areaid_sc, 0, 0, width, h)
        self.box(Layers.nwell, -row.well_overhang, row.nwell_bottom, width + row.well_overhang, h + row.well_overhang)
        self.box(Layers.nsdm, 0, -row.well_overhang, width, row.nsdm_top)
        self.box(Layers.psdm, 0, row.psdm_bottom, width, h + row.well_overhang)
        self.box(Layers.hvtp, 0, row.hvtp_bottom, width, h)
        for y, name in ((0.0, "VGND"), (h, "VPWR")):
            self.box(Layers.met1, 0, y - half_rail, width, y + half_rail)
            self.box(Layers.li1, 0, y - li_half, width, y + li_half)
            x = row.rail_contact_pitch / 2
            while x + mcon / 2 <= width:
                self.box(Layers.mcon, x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2)
                x += row.rail_contact_pitch
            pin_x = row.rail_contact_pitch / 2
            self.box(Layers.met1_pin, pin_x - mcon / 2, y - mcon / 2, pin_x + mcon / 2, y + mcon / 2)
            self.label(name, Layers.met1_label, pin_x, y)

        # WELL AND SUBSTRATE LABELS
        label_x = row.rail_contact_pitch / 2 if well_label_x is None else well_label_x
        self.box(Layers.nwell_pin, label_x - mcon / 2, h - mcon / 2, label_x + mcon / 2, h + mcon / 2)
        self.label("VPB", Layers.nwell_label, label_x, h)
        self.box(Layers.pwell_pin, label_x - mcon / 2, -mcon / 2, label_x + mcon / 2, mcon / 2)
        self.label("VNB", Layers.pwell_label, label_x, 0)

    # IMPLANT STEPS
    def draw_implant_steps(self):
        """Steps in the implant bands wherever a diffusion comes closer to a band's inner edge than nsd.5a or psd.5a.

        The kit's cells step their nsdm up in the same way over a wide nfet (mux4_1, sdfrbp_1). Steps closer together
        than the implant spacing are joined. A step must keep half that spacing from each side of the cell, so that
        it clears a neighbour's step, and the whole spacing from the implant of a neighbouring tap cell.
        """
        rules, row, width = self.rules, self.row, self.width
        unit = round(1 / self.component.kcl.dbu)
        diffusion = db.Region(self.component.begin_shapes_rec(self.component.kcl.layer(*Layers.diff))).merged()
        tall = round((row.height + 10) * unit)
        sides = (
            ("n", Layers.nsdm, row.nsdm_top, row.psdm_bottom, row.tap_nsdm_bottom, 1, "nsd.5a", "nsdm"),
            ("p", Layers.psdm, row.psdm_bottom, row.nsdm_top, row.tap_psdm_top, -1, "psd.5a", "psdm"),
        )
        for side, layer, edge, other_edge, tap_edge, sense, rule, implant in sides:
            enclosure, space = rules[rule], rules[f"{implant}.1"]
            if sense > 0:
                band = db.Region(db.Box(0, -tall, round(width * unit), round(edge * unit)))
            else:
                band = db.Region(db.Box(0, round(edge * unit), round(width * unit), tall))
            short = diffusion.overlapping(band).sized(round(enclosure * unit)) - band
            spans = []
            for piece in short.each():
                box = piece.bbox()
                near, far = (box.bottom, box.top) if sense > 0 else (box.top, box.bottom)
                if abs(near / unit - edge) > 1e-9:
                    raise ValueError(f"{self.topology.cell}: {side} diffusion within {rule} of a side of its implant band")
                spans.append((box.left / unit, box.right / unit, (far / unit - edge) * sense))
            for left, right, depth in joined_spans(spans, width, space, rules[f"{implant}.2"]):
                reach = snap_up(edge + depth) if sense > 0 else snap_down(edge - depth)
                where = f"{self.topology.cell}: the {side} implant step from x = {left:g} to {right:g} um"
                if (reach - other_edge) * sense > -1e-9:
                    raise ValueError(f"{where} reaches the other implant")
                margin = min(left, width - right)
                if margin < space / 2 - 1e-9 or math.hypot(margin, (tap_edge - reach) * sense) < space - 1e-9:
                    raise ValueError(f"{where} comes within {margin:g} um of a side of the cell")
                self.box(layer, left, edge, right, reach)


def joined_spans(spans, width, space, least):
    """Spans (left, right, depth) widened to the least width and joined across gaps under the spacing."""
    widened = []
    for left, right, depth in sorted(spans):
        missing = least - (right - left)
        if missing > 1e-9:
            left, right = left - missing / 2, right + missing / 2
            if left < 0:
                left, right = 0.0, right - left
            if right > width:
                left, right = left - (right - width), width
        widened.append([snap_down(left), snap_up(right), depth])
    joined = []
    for span in widened:
        if joined and span[0] - joined[-1][1] < space - 1e-9:
            joined[-1][1] = max(joined[-1][1], span[1])
            joined[-1][2] = max(joined[-1][2], span[2])
        else:
            joined.append(span)
    return [tuple(span) for span in joined]

