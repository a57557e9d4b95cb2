import gdsfactory as gf

from sarail.layout.layers import Layers, activate
from sarail.layout.template import ROW, snap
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
