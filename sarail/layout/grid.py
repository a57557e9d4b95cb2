import math
from dataclasses import dataclass

from sarail.layout.canvas import Canvas, pair_gates
from sarail.layout.layers import Layers
from sarail.layout.template import ROW, snap


@dataclass
class GridColumn:
    gate: str
    n_device: str | None
    p_device: str | None
    length: float
    position: int
    x: float = 0.0


@dataclass
class GridNode:
    side: str
    net: str
    left: int | None
    right: int | None
    contacted: bool


class Grid:
    """Positions across the cell and levels up it, every one derived from the rule table.

    Positions are half a contacted gate pitch apart, so a diffusion contact fits between two gates
    two positions apart. Position 1 is the contact of a strip's left end. Levels 0 and 5 hold the n
    and p diffusion contacts next to the rails, and the four levels between them lie on the met1
    routing tracks, so that a pin on one of them is reached by an mcon.
    """

    def __init__(self, length, rules, row=ROW):
        licon = rules["licon.3"]
        self.pitch = snap((length + 2 * rules["licon.11"] + licon) / 2)
        self.first = snap(rules["difftap.3"] / 2 + rules["licon.5c"] + licon / 2)
        rail_li = rules["li.1"] / 2
        self.n_contact = snap(rail_li + rules["li.3"] + rules["li.5"] + licon / 2)
        self.p_contact = snap(row.height - self.n_contact)
        pad_top = self.n_contact + licon / 2 + rules["li.5"]
        pad_bottom = self.p_contact - licon / 2 - rules["li.5"]
        half = rules["li.1"] / 2
        tracks = []
        track = row.met1_track_offset
        while track < row.height:
            if track - half >= pad_top + rules["li.3"] - 1e-9 and track + half <= pad_bottom - rules["li.3"] + 1e-9:
                tracks.append(snap(track))
            track += row.met1_track_pitch
        self.levels = [self.n_contact, *tracks, self.p_contact]
        # Diffusion bands reach as far towards the rails as the gate end caps allow.
        self.n_bottom = snap(rules["poly.2"] / 2 + rules["poly.8"])
        self.p_top = snap(row.height - self.n_bottom)
        if self.n_bottom > self.n_contact - licon / 2 - rules["licon.5a"] + 1e-9:
            raise ValueError("the n diffusion cannot reach below its contacts")

    def x(self, position):
        return snap(self.first + (position - 1) * self.pitch)

    def y(self, level):
        return self.levels[level]


class GridCanvas(Canvas):
    """A row cell drawn on the grid: the strips of its topology under columns placed at given positions,
    contacts, stubs, bridges and li1 routes named by position and level.

    Devices keep their own widths, so a wide output device can stand in a strip of narrow ones. The
    diffusion steps up to the wider device a poly spacing away from the narrower gate.
    """

    def __init__(self, topology, sites, positions, row=ROW):
        super().__init__(topology, row)
        lengths = {device.l for device in topology.devices}
        if len(lengths) != 1:
            raise ValueError(f"{topology.cell}: the grid needs one gate length, found {sorted(lengths)}")
        self.length = lengths.pop()
        self.grid = Grid(self.length, self.rules, row)
        self.width = snap(sites * row.site)
        self.columns = align_columns(topology, self.length)
        if len(positions) != len(self.columns):
            raise ValueError(f"{topology.cell}: {len(positions)} positions for {len(self.columns)} columns")
        for column, position in zip(self.columns, positions):
            column.position = position
            column.x = self.grid.x(position)
        for before, after in zip(self.columns, self.columns[1:]):
            if after.position - before.position < 2:
                raise ValueError(f"{topology.cell}: columns at positions {before.position} and {after.position} overlap")
        last = self.grid.x(self.columns[-1].position + 1) + self.rules["licon.3"] / 2 + self.rules["licon.5c"]
        if last + self.rules["difftap.3"] / 2 > self.width + 1e-9:
            raise ValueError(f"{topology.cell}: the strips need more than {sites} sites")
        self.poly_contacts = []
        self.nodes = {side: self._nodes(side) for side in ("n", "p")}

    # GEOMETRY
    def device_width(self, name):
        device = self.devices[name]
        return device.w

    def band(self, side, width):
        if side == "n":
            return self.grid.n_bottom, snap(self.grid.n_bottom + width)
        return snap(self.grid.p_top - width), self.grid.p_top

    # STRIPS
    def _nodes(self, side):
        key = "n_device" if side == "n" else "p_device"
        present = [index for index, column in enumerate(self.columns) if getattr(column, key)]
        strips = [strip for strip in self.topology.strips if strip.side == side]
        if not strips:
            raise ValueError(f"{self.topology.cell}: no {side} strip")
        if sum(len(strip.gates) for strip in strips) != len(present):
            raise ValueError(f"{self.topology.cell}: {side} strip gates do not match the columns")
        ports = set(self.topology.ports)
        gates = {device.gate for device in self.topology.devices}
        nodes = []
        taken = 0
        # A net is shared when it stands twice anywhere on this side, in one strip or across two.
        side_nets = [net for strip in strips for net in strip.nodes]
        for strip in strips:
            columns = present[taken:taken + len(strip.gates)]
            taken += len(strip.gates)
            nets = list(strip.nodes)
            for k, net in enumerate(nets):
                left = columns[k - 1] if k > 0 else None
                right = columns[k] if k < len(columns) else None
                end = left is None or right is None
                shared = side_nets.count(net) > 1 or net in ports or net in gates
                nodes.append(GridNode(side, net, left, right, end or shared))
        return nodes

    def node(self, side, position):
        """The diffusion node of one side that reaches a position."""
        for node in self.nodes[side]:
            low, high = self.node_span(node)
            if low <= position <= high:
                return node
        raise ValueError(f"{self.topology.cell}: no {side} diffusion node at position {position}")

    def node_span(self, node):
        if node.left is None:
            position = self.columns[node.right].position
            return position - 1, position - 1
        if node.right is None:
            position = self.columns[node.left].position
            return position + 1, position + 1
        return self.columns[node.left].position + 1, self.columns[node.right].position - 1

    def _device(self, column, side):
        return column.n_device if side == "n" else column.p_device

    def draw_strips(self):
        rules = self.rules
        half = self.length / 2
        end = rules["licon.11"] + rules["licon.3"] + rules["licon.5c"]
        overhang = rules["poly.7"]
        for side in ("n", "p"):
            for node in self.nodes[side]:
                left = self.columns[node.left] if node.left is not None else None
                right = self.columns[node.right] if node.right is not None else None
                if left is None:
                    self.diffusion(side, right.x - half - end, right.x - half, self._device(right, side))
                elif right is None:
                    self.diffusion(side, left.x + half, left.x + half + end, self._device(left, side))
                else:
                    left_width = self.device_width(self._device(left, side))
                    right_width = self.device_width(self._device(right, side))
                    narrow = self._device(left, side) if left_width <= right_width else self._device(right, side)
                    self.diffusion(side, left.x + half, right.x - half, narrow)
                    if right_width > left_width:
                        self._check_step(left, right)
                        self.diffusion(side, right.x - half - overhang, right.x - half, self._device(right, side))
                    elif left_width > right_width:
                        self._check_step(right, left)
                        self.diffusion(side, left.x + half, left.x + half + overhang, self._device(left, side))
            for column in self.columns:
                name = self._device(column, side)
                if name:
                    self.diffusion(side, column.x - half, column.x + half, name)
        for column in self.columns:
            low, high = self.column_extent(column)
            self.box(Layers.poly, column.x - half, low, column.x + half, high)

    def _check_step(self, narrow, wide):
        """The wider diffusion must overhang its gate by poly.7 and keep poly.4 from the narrower gate."""
        rules = self.rules
        room = abs(wide.x - narrow.x) - self.length - rules["poly.7"]
        if room < rules["poly.4"] - 1e-9:
            raise ValueError(
                f"{self.topology.cell}: the diffusion steps up between columns at x = {narrow.x} and {wide.x}, "
                f"which need {self.length + rules['poly.7'] + rules['poly.4']:.3f} um between them"
            )

    def diffusion(self, side, x0, x1, device):
        y0, y1 = self.band(side, self.device_width(device))
        self.box(Layers.diff, x0, y0, x1, y1)

    def column_extent(self, column):
        rules = self.rules
        overhang = rules["poly.8"]
        levels = [y for index, _, y in self.poly_contacts if self.columns[index] is column]
        pad = rules["licon.3"] / 2 + rules["licon.8a"]
        if column.n_device:
            low = self.band("n", self.device_width(column.n_device))[0] - overhang
        else:
            low = min(levels) - pad if levels else self.grid.y(1)
        if column.p_device:
            high = self.band("p", self.device_width(column.p_device))[1] + overhang
        else:
            high = max(levels) + pad if levels else self.grid.y(len(self.grid.levels) - 2)
        return low, high

    # CONTACTS
    def diffusion_contact(self, side, position):
        """A diffusion contact at its side's contact level, with its li1 pad; a supply contact is tied to its rail."""
        rules = self.rules
        node = self.node(side, position)
        if not node.contacted:
            raise ValueError(f"{self.topology.cell}: the {side} node {node.net} at position {position} needs no contact")
        licon = rules["licon.3"]
        x = self.grid.x(position)
        y = self.grid.n_contact if side == "n" else self.grid.p_contact
        self.box(Layers.licon, x - licon / 2, y - licon / 2, x + licon / 2, y + licon / 2)
        reach = licon / 2 + rules["li.5"]
        self.box(Layers.li1, x - licon / 2, y - reach, x + licon / 2, y + reach)
        if node.net in self.topology.pins("ground") and side == "n":
            self.box(Layers.li1, x - licon / 2, 0, x + licon / 2, y)
        if node.net in self.topology.pins("power") and side == "p":
            self.box(Layers.li1, x - licon / 2, y, x + licon / 2, self.row.height)
        return node.net

    def poly_contact(self, column_index, position, level):
        """A poly contact on a column, or on a stub of the column's poly out to another position."""
        rules = self.rules
        column = self.columns[column_index]
        licon = rules["licon.3"]
        x, y = self.grid.x(position), self.grid.y(level)
        self.box(Layers.licon, x - licon / 2, y - licon / 2, x + licon / 2, y + licon / 2)
        pad_x, pad_y = licon / 2 + rules["licon.8"], licon / 2 + rules["licon.8a"]
        self.box(Layers.poly, x - pad_x, y - pad_y, x + pad_x, y + pad_y)
        if position != column.position:
            half = self.length / 2
            self.box(Layers.poly, min(x, column.x) - half, y - half, max(x, column.x) + half, y + half)
        reach = licon / 2 + rules["li.5"]
        self.box(Layers.li1, x - reach, y - licon / 2, x + reach, y + licon / 2)
        self.poly_contacts.append((column_index, x, y))

    def bridge(self, first, last, level):
        """Join two columns of one gate net with poly at a level."""
        a, b = self.columns[first], self.columns[last]
        if a.gate != b.gate:
            raise ValueError(f"{self.topology.cell}: a bridge would join {a.gate} and {b.gate}")
        y = self.grid.y(level)
        half = self.length / 2
        self.box(Layers.poly, a.x - half, y - half, b.x + half, y + half)
        self.poly_contacts.append((first, None, y))
        self.poly_contacts.append((last, None, y))

    # LI1
    def route(self, *points):
        """li1 through grid points (position, level), each step along a level or up a position."""
        half = self.rules["li.1"] / 2
        for (p0, l0), (p1, l1) in zip(points, points[1:]):
            if p0 != p1 and l0 != l1:
                raise ValueError(f"{self.topology.cell}: route step {p0, l0} to {p1, l1} is not straight")
            x0, x1 = sorted((self.grid.x(p0), self.grid.x(p1)))
            y0, y1 = sorted((self.grid.y(l0), self.grid.y(l1)))
            self.box(Layers.li1, x0 - half, y0 - self._reach(min(l0, l1)), x1 + half, y1 + self._reach(max(l0, l1)))
        if len(points) == 1:
            (p, l), = points
            x, y = self.grid.x(p), self.grid.y(l)
            self.box(Layers.li1, x - half, y - half, x + half, y + half)

    def _reach(self, level):
        """Half the li1 height at a level: a contact pad's on the diffusion contact levels, so that no notch opens."""
        if level in (0, len(self.grid.levels) - 1):
            return self.rules["licon.3"] / 2 + self.rules["li.5"]
        return self.rules["li.1"] / 2

    # MET1
    def met1_y(self, level):
        """The height of met1 at a level. On the diffusion contact levels it stands one met1 space clear
        of the rail, still over the contact's li1 pad."""
        rules = self.rules
        if level == 0:
            return snap(self.row.rail_width / 2 + rules["m1.2"] + rules["m1.4"] + rules["ct.1_a"] / 2)
        if level == len(self.grid.levels) - 1:
            return snap(self.row.height - self.met1_y(0))
        return self.grid.y(level)

    def mcon(self, position, level):
        """An mcon on an li1 route or contact pad, with a met1 pad long along x."""
        rules = self.rules
        x, y = self.grid.x(position), self.met1_y(level)
        size = rules["ct.1_a"]
        self.box(Layers.mcon, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.box(Layers.met1, x - size / 2 - rules["m1.5"], y - size / 2 - rules["m1.4"], x + size / 2 + rules["m1.5"], y + size / 2 + rules["m1.4"])

    def met1_route(self, *points):
        """met1 through grid points (position, level), each step straight."""
        half = self.rules["m1.1"] / 2
        for (p0, l0), (p1, l1) in zip(points, points[1:]):
            if p0 != p1 and l0 != l1:
                raise ValueError(f"{self.topology.cell}: met1 step {p0, l0} to {p1, l1} is not straight")
            x0, x1 = sorted((self.grid.x(p0), self.grid.x(p1)))
            y0, y1 = sorted((self.met1_y(l0), self.met1_y(l1)))
            self.box(Layers.met1, x0 - half, y0 - half, x1 + half, y1 + half)

    def pin(self, name, x, y):
        half = self.rules["licon.3"] / 2
        self.box(Layers.li1_pin, x - half, y - half, x + half, y + half)
        self.label(name, Layers.li1_label, x, y)

    def pin_on_track(self, name, position, level, toward=0):
        """A pin on the met1 routing track crossing nearest a grid point, with li1 under the whole of it,
        so that an mcon there lands on the net."""
        row = self.row
        x = self.grid.x(position)
        steps = (x - row.met1_track_offset) / row.met1_track_pitch
        step = math.floor(steps + 1e-6) if toward < 0 else math.ceil(steps - 1e-6) if toward > 0 else round(steps)
        track_x = snap(row.met1_track_offset + step * row.met1_track_pitch)
        y = self.grid.y(level)
        half = self.rules["ct.1_a"] / 2
        self.box(Layers.li1, min(x, track_x - half), y - half, max(x, track_x + half), y + half)
        self.pin(name, track_x, y)

    def th22_inputs(self, set_b, contact, b_level, a_level):
        """A and B of TH22 logic whose columns read B, A, A, Z, Z, B from column set_b on.

        B's poly contacts stand at position contact and ten positions on, joined in li1 on b_level.
        A's two columns are bridged in poly on a_level, with the contact four positions on.
        """
        set_a, hold_a, hold_b = set_b + 1, set_b + 2, set_b + 5
        self.poly_contact(set_b, contact, b_level)
        self.poly_contact(hold_b, contact + 10, b_level)
        self.route((contact, b_level), (contact + 10, b_level))
        self.pin_on_track("B", contact + 5, b_level)
        self.bridge(set_a, hold_a, a_level)
        self.poly_contact(hold_a, contact + 4, a_level)
        self.pin_on_track("A", contact + 4, a_level)

    def storage_label(self, name, position, level):
        self.label(name, Layers.li1_label, self.grid.x(position), self.grid.y(level))

    # FRAME
    def draw_frame(self):
        self.draw_rails_and_wells(self._well_label_x())

    def _well_label_x(self):
        """The first rail contact over the n strip, so that Magic joins the p-well around the strip to VNB."""
        pitch = self.row.rail_contact_pitch
        first = min(self.columns[node.right].x for node in self.nodes["n"] if node.left is None)
        start = first - self.length / 2 - self.rules["licon.11"] - self.rules["licon.3"] - self.rules["licon.5c"]
        return snap(pitch / 2 + math.ceil(round((start - pitch / 2) / pitch, 6)) * pitch)

    def draw_npc(self):
        """One nitride poly cut band over every poly contact, since cuts closer than their spacing must merge."""
        ys = [y for _, x, y in self.poly_contacts if x is not None]
        if not ys:
            return
        grow = self.rules["npc.grow"]
        licon = self.rules["licon.3"]
        self.box(Layers.npc, 0, min(ys) - licon / 2 - grow, self.width, max(ys) + licon / 2 + grow)

    def finish(self):
        self.draw_frame()
        self.draw_strips()
        self.draw_npc()
        self.draw_implant_steps()
        self.component.flatten()
        return self.component


def align_columns(topology, length):
    """Columns of the n and p strips, aligned by their gate nets."""
    n_gates = [gate for strip in topology.strips if strip.side == "n" for gate in strip.gates]
    p_gates = [gate for strip in topology.strips if strip.side == "p" for gate in strip.gates]
    return [GridColumn(net, n_device, p_device, length, 0) for net, n_device, p_device in pair_gates(n_gates, p_gates)]
