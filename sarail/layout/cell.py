import math
from dataclasses import dataclass, field

from sarail.layout.canvas import Canvas, pair_gates
from sarail.layout.layers import Layers
from sarail.layout.template import ROW, Tracks, snap, snap_up


@dataclass
class Column:
    gate: str
    n_device: str | None
    p_device: str | None
    length: float
    x: float = 0.0


@dataclass
class Node:
    side: str
    net: str
    index: int
    x: float = 0.0
    contacted: bool = True


@dataclass
class Feature:
    """Something drawn on a poly column in the channel: a poly contact, a bridge end or an li1 strap."""

    track: str | None
    poly_half: float | None
    li1_half: float | None


@dataclass
class PadPlan:
    """Features per column index, used to space the columns."""

    features: dict = field(default_factory=dict)
    bridges: list = field(default_factory=list)
    least: dict = field(default_factory=dict)

    def add(self, index, feature):
        self.features.setdefault(index, []).append(feature)

    def keep(self, index, distance):
        """Hold a column at least this far from the column before it, for wiring that runs between them."""
        self.least[index] = max(self.least.get(index, 0.0), distance)


class CellCanvas(Canvas):
    def __init__(self, topology, row=ROW):
        super().__init__(topology, row)
        self.strips = {strip.side: strip for strip in topology.strips}
        self.n_width = self._strip_width("n")
        self.p_width = self._strip_width("p")
        self.tracks = Tracks(self.n_width, self.p_width, self.rules, row)
        self.columns = self._align_columns()
        self.nodes = {"n": [], "p": []}

    # GEOMETRY
    def pin(self, text, x, y, metal="li1"):
        half = self.rules["licon.3"] / 2
        if metal == "li1":
            self.box(Layers.li1_pin, x - half, y - half, x + half, y + half)
            self.label(text, Layers.li1_label, x, y)
        else:
            self.box(Layers.met1_pin, x - half, y - half, x + half, y + half)
            self.label(text, Layers.met1_label, x, y)

    # STRIPS AND COLUMNS
    def _strip_width(self, side):
        strip = self.strips.get(side)
        if strip is None:
            raise ValueError(f"{self.topology.cell}: no {side} strip")
        widths = {self.devices[name].w for name, _ in strip.gates}
        if len(widths) != 1:
            raise ValueError(f"{self.topology.cell}: the {side} strip mixes finger widths {sorted(widths)}")
        return widths.pop()

    def _align_columns(self):
        pairs = pair_gates(self.strips["n"].gates, self.strips["p"].gates)
        return [Column(net, n_device, p_device, self._length(n_device, p_device)) for net, n_device, p_device in pairs]

    def _length(self, n_device, p_device):
        lengths = {self.devices[name].l for name in (n_device, p_device) if name}
        if len(lengths) != 1:
            raise ValueError(f"{self.topology.cell}: shared poly column with lengths {sorted(lengths)}")
        return lengths.pop()

    def column(self, gate, occurrence=0):
        found = [column for column in self.columns if column.gate == gate]
        return found[occurrence]

    def node_nets(self, side):
        """The diffusion nets of one side, placed between and around that side's columns."""
        strip = self.strips[side]
        return list(strip.nodes)

    def contacted(self, side, index):
        nets = self.node_nets(side)
        net = nets[index]
        if index in (0, len(nets) - 1):
            return True
        ports = set(self.topology.ports)
        gates = {device.gate for device in self.topology.devices}
        other_side = "p" if side == "n" else "n"
        elsewhere = nets.count(net) > 1 or net in ports or net in gates or net in self.node_nets(other_side)
        return elsewhere

    def place(self, plan):
        """Set the x of every column and diffusion node from the rules and the pad plan."""
        rules = self.rules
        licon = rules["licon.3"]
        contact_gap = 2 * rules["licon.11"] + licon
        plain_gap = max(rules["poly.2"], rules["poly.7"])
        end = rules["licon.11"] + licon + rules["licon.5c"]

        left = rules["difftap.3"] / 2 + end
        x = left + self.columns[0].length / 2
        self.columns[0].x = snap(x)
        for index in range(1, len(self.columns)):
            before, after = self.columns[index - 1], self.columns[index]
            contacted = self._between_contacted(index)
            gap = contact_gap if contacted else plain_gap
            needed = before.length / 2 + gap + after.length / 2
            bridged = any(index - 1 in bridge and index in bridge for bridge in plan.bridges)
            if not bridged:
                needed = max(needed, self._feature_spacing(plan.features.get(index - 1, []), plan.features.get(index, []), before, after))
            needed = max(needed, plan.least.get(index, 0.0))
            x += needed
            after.x = snap(x)
        last = self.columns[-1]
        right = last.x + last.length / 2 + end + rules["difftap.3"] / 2
        sites = math.ceil(round(right / self.row.site, 6))
        self.width = snap(sites * self.row.site)
        self._place_nodes()

    def _feature_spacing(self, left, right, before, after):
        """Least centre distance of two neighbouring columns from what each carries in the channel.

        Poly pads on tracks 1 and 2 are closer in height than the poly spacing, so every pair of
        poly features is spaced as if it stood on one track.
        """
        rules = self.rules
        poly_space, li_space = rules["poly.2"], rules["li.3"]
        needed = 0.0
        for feature in left:
            if feature.poly_half is not None:
                needed = max(needed, feature.poly_half + poly_space + after.length / 2)
        for feature in right:
            if feature.poly_half is not None:
                needed = max(needed, before.length / 2 + poly_space + feature.poly_half)
        for a in left:
            for b in right:
                if a.poly_half is not None and b.poly_half is not None:
                    needed = max(needed, a.poly_half + poly_space + b.poly_half)
                if a.li1_half is not None and b.li1_half is not None:
                    if a.track is None or b.track is None or a.track == b.track:
                        needed = max(needed, a.li1_half + li_space + b.li1_half)
        return needed

    def contact_feature(self, track):
        rules = self.rules
        licon = rules["licon.3"]
        return Feature(track, licon / 2 + rules["licon.8"], licon / 2 + rules["li.5"])

    def bridge_feature(self, track, column):
        return Feature(track, column.length / 2, None)

    def strap_feature(self):
        return Feature(None, None, self.rules["li.1"] / 2)

    def _between_contacted(self, index):
        for side in ("n", "p"):
            for node in self._side_nodes(side):
                if node["left"] == index - 1 and node["right"] == index and node["contacted"]:
                    return True
        return False

    def _side_nodes(self, side):
        key = "n_device" if side == "n" else "p_device"
        present = [i for i, column in enumerate(self.columns) if getattr(column, key)]
        nets = self.node_nets(side)
        if len(nets) != len(present) + 1:
            raise ValueError(f"{self.topology.cell}: {side} strip nodes do not match its gates")
        result = []
        for k, net in enumerate(nets):
            left = present[k - 1] if k > 0 else None
            right = present[k] if k < len(present) else None
            result.append({"net": net, "left": left, "right": right, "contacted": self.contacted(side, k), "index": k})
        return result

    def _place_nodes(self):
        rules = self.rules
        licon = rules["licon.3"]
        for side in ("n", "p"):
            nodes = []
            for entry in self._side_nodes(side):
                left, right = entry["left"], entry["right"]
                if left is None:
                    column = self.columns[right]
                    x = column.x - column.length / 2 - rules["licon.11"] - licon / 2
                elif right is None:
                    column = self.columns[left]
                    x = column.x + column.length / 2 + rules["licon.11"] + licon / 2
                else:
                    x = (self.columns[left].x + self.columns[right].x) / 2
                nodes.append(Node(side, entry["net"], entry["index"], snap(x), entry["contacted"]))
            self.nodes[side] = nodes

    def node(self, side, net, occurrence=0):
        found = [node for node in self.nodes[side] if node.net == net]
        return found[occurrence] if occurrence < len(found) else None

    def nodes_of(self, side, net):
        return [node for node in self.nodes[side] if node.net == net]

    # DRAWING
    def draw_frame(self, well_label_x=None):
        self.draw_rails_and_wells(well_label_x)

        # NITRIDE POLY CUT OVER THE POLY CONTACTS
        grow = self.rules["npc.grow"]
        self.box(Layers.npc, 0, self.tracks.track1[0] - grow, self.width, self.tracks.track2[1] + grow)

    def draw_strips(self):
        rules = self.rules
        licon = rules["licon.3"]
        end = rules["licon.11"] + licon + rules["licon.5c"]
        t = self.tracks
        for side, (y0, y1), key in (("n", t.n_diff, "n_device"), ("p", t.p_diff, "p_device")):
            present = [column for column in self.columns if getattr(column, key)]
            runs, run = [], [present[0]]
            for column in present[1:]:
                if self.columns.index(column) == self.columns.index(run[-1]) + 1:
                    run.append(column)
                else:
                    runs.append(run)
                    run = [column]
            runs.append(run)
            if len(runs) > 1:
                raise ValueError(f"{self.topology.cell}: the {side} strip has a gap in its columns")
            first, last = present[0], present[-1]
            self.box(Layers.diff, first.x - first.length / 2 - end, y0, last.x + last.length / 2 + end, y1)
            for node in self.nodes[side]:
                if node.contacted:
                    licon_y = t.n_licon if side == "n" else t.p_licon
                    self.box(Layers.licon, node.x - licon / 2, licon_y, node.x + licon / 2, licon_y + licon)
                    pad = t.n_pad if side == "n" else t.p_pad
                    self.box(Layers.li1, node.x - licon / 2, pad[0], node.x + licon / 2, pad[1])
        extension = rules["poly.8"]
        for column in self.columns:
            bottom = t.n_diff[0] - extension if column.n_device else t.track1[0] - rules["licon.8a"]
            top = t.p_diff[1] + extension if column.p_device else t.track2[1] + rules["licon.8a"]
            self.box(Layers.poly, column.x - column.length / 2, bottom, column.x + column.length / 2, top)

    def tie_rails(self):
        """Tie every VGND contact of the n strip and every VPWR contact of the p strip to its rail."""
        for node in self.nodes_of("n", "VGND"):
            self.rail_tie("n", node)
        for node in self.nodes_of("p", "VPWR"):
            self.rail_tie("p", node)

    def joined_pin(self, name, first, second, track):
        """Two columns of one input, each with a poly contact on a track, joined by li1, the pin between them."""
        self.poly_contact(first.x, track)
        self.poly_contact(second.x, track)
        self.li1_track(track, first.x, second.x)
        self.pin(name, (first.x + second.x) / 2, sum(self.tracks.track(track)) / 2)

    def bridged_pin(self, name, first, second, track):
        """Two neighbouring columns of one input joined by a poly bridge, with the pin's contact between them."""
        self.poly_bridge(first, second, track)
        x = (first.x + second.x) / 2
        self.poly_contact(x, track)
        self.pin(name, x, sum(self.tracks.track(track)) / 2)

    def storage_to_inverter(self, first, last, strap):
        """X_Z into an output inverter whose fingers run from first to last.

        A poly bridge on track 1 joins the fingers, the strap column takes the poly contact on track 2, and
        li1 runs from each X_Z diffusion contact along its jumper track to a strap on that column.
        """
        t = self.tracks
        self.poly_bridge(first, last, "track1")
        self.poly_contact(strap.x, "track2")
        self.poly_fill(strap.x, "track1", "track2")
        self.li1_vertical(strap.x, t.n_jumper[0], t.p_jumper[1])
        storage_n = self.node("n", "X_Z")
        if storage_n:
            self.li1_vertical(storage_n.x, t.n_pad[0], t.n_jumper[1])
            self.li1_track("n_jumper", storage_n.x, strap.x)
        storage_p = self.node("p", "X_Z")
        if storage_p:
            self.li1_vertical(storage_p.x, t.p_jumper[0], t.p_pad[1])
            self.li1_track("p_jumper", storage_p.x, strap.x)
        self.label("X_Z", Layers.li1_label, strap.x, sum(t.track1) / 2)

    def rail_tie(self, side, node):
        """Connect a diffusion contact to its rail in li1."""
        t = self.tracks
        half = self.rules["licon.3"] / 2
        if side == "n":
            self.box(Layers.li1, node.x - half, 0, node.x + half, t.n_pad[1])
        else:
            self.box(Layers.li1, node.x - half, t.p_pad[0], node.x + half, self.row.height)

    def poly_contact(self, x, track, column_length=None):
        """A poly contact centred on x in one of the two poly tracks, with its poly and li1 pads."""
        rules = self.rules
        licon = rules["licon.3"]
        y0, y1 = self.tracks.track(track)
        self.box(Layers.licon, x - licon / 2, y0, x + licon / 2, y1)
        pad = licon / 2 + rules["licon.8"]
        self.box(Layers.poly, x - pad, y0 - rules["licon.8a"], x + pad, y1 + rules["licon.8a"])
        li_pad = licon / 2 + rules["li.5"]
        self.box(Layers.li1, x - li_pad, y0, x + li_pad, y1)

    def gate_contact_outside(self, column, y0):
        """A poly contact beyond the strip that a column lacks, its licon's bottom at y0.

        The column's poly is drawn on to the contact, which gets its own nitride poly cut because it
        lies outside the band over tracks 1 and 2.
        """
        rules = self.rules
        licon = rules["licon.3"]
        x = column.x
        if column.n_device and column.p_device:
            raise ValueError(f"{self.topology.cell}: column {column.gate} at {x} has both strips, no room outside them")
        self.box(Layers.licon, x - licon / 2, y0, x + licon / 2, y0 + licon)
        pad = licon / 2 + rules["licon.8"]
        self.box(Layers.poly, x - pad, y0 - rules["licon.8a"], x + pad, y0 + licon + rules["licon.8a"])
        bottom, top = sorted((y0, self.tracks.track1[0] if column.p_device else self.tracks.track2[1]))
        self.box(Layers.poly, x - column.length / 2, bottom, x + column.length / 2, top)
        li_pad = licon / 2 + rules["li.5"]
        self.box(Layers.li1, x - li_pad, y0, x + li_pad, y0 + licon)
        grow = rules["npc.grow"]
        self.box(Layers.npc, x - licon / 2 - grow, y0 - grow, x + licon / 2 + grow, y0 + licon + grow)

    def poly_bridge(self, first, last, track):
        """Join two neighbouring poly columns across the channel at a track height."""
        rules = self.rules
        y0, y1 = self.tracks.track(track)
        self.box(Layers.poly, first.x - first.length / 2, y0 - rules["licon.8a"], last.x + last.length / 2, y1 + rules["licon.8a"])

    def poly_fill(self, x, lower, upper):
        """Close the notch between poly pads of one column on two tracks, which poly.2 flags."""
        rules = self.rules
        pad = rules["licon.3"] / 2 + rules["licon.8"]
        bottom = self.tracks.track(lower)[1] + rules["licon.8a"]
        top = self.tracks.track(upper)[0] - rules["licon.8a"]
        if top > bottom:
            self.box(Layers.poly, x - pad, bottom, x + pad, top)

    def li1_track(self, track, x0, x1):
        y0, y1 = self.tracks.track(track)
        self.box(Layers.li1, x0, y0, x1, y1)

    def li1_vertical(self, x, y0, y1):
        half = self.rules["li.1"] / 2
        self.box(Layers.li1, x - half, y0, x + half, y1)

    def routing_track(self, value, below=False):
        """The met1 routing track nearest to value, or the nearest at or below it.

        The grid is square, so value may be an x or a y.
        """
        offset, pitch = self.row.met1_track_offset, self.row.met1_track_pitch
        steps = round((value - offset) / pitch, 6)
        step = math.floor(steps) if below else round(steps)
        return snap(offset + step * pitch)

    def reach_track(self, track, x):
        """Run li1 along a track from a poly contact at x until an mcon fits on a met1 routing track.

        Returns the x of that routing track, where the pin goes.
        """
        rules = self.rules
        target = self.routing_track(x)
        half_mcon = rules["ct.1_a"] / 2
        pad = rules["licon.3"] / 2 + rules["li.5"]
        if target - half_mcon < x - pad:
            self.li1_track(track, target - half_mcon, x)
        elif target + half_mcon > x + pad:
            self.li1_track(track, x, target + half_mcon)
        return target

    def mcon(self, x, y0, wide="x"):
        """An mcon at (x, y0 upwards) with its met1 pad: the long enclosure along `wide`."""
        rules = self.rules
        size = rules["ct.1_a"]
        self.box(Layers.mcon, x - size / 2, y0, x + size / 2, y0 + size)
        short, long = rules["m1.4"], rules["m1.5"]
        if wide == "x":
            self.box(Layers.met1, x - size / 2 - long, y0 - short, x + size / 2 + long, y0 + size + short)
        else:
            self.box(Layers.met1, x - size / 2 - short, y0 - long, x + size / 2 + short, y0 + size + long)

    def met1(self, x0, y0, x1, y1):
        self.box(Layers.met1, x0, y0, x1, y1)

    def jumper(self, side, net, thin=False):
        """Join the diffusion contacts of one net on one side with met1 at contact height.

        A thin jumper runs at minimum width along the rail side of its contacts, which leaves room
        for another net's mcon above an n jumper or below a p jumper.
        """
        nodes = self.nodes_of(side, net)
        if len(nodes) < 2:
            return
        rules = self.rules
        size = rules["ct.1_a"]
        y0 = self.tracks.n_mcon if side == "n" else self.tracks.p_mcon
        for node in nodes:
            self.mcon(node.x, y0, wide="x")
        bottom, top = y0 - rules["m1.4"], y0 + size + rules["m1.4"]
        if thin and side == "n":
            top = bottom + rules["m1.1"]
        elif thin:
            bottom = top - rules["m1.1"]
        self.met1(nodes[0].x, bottom, nodes[-1].x, top)

    def finish(self):
        self.draw_implant_steps()
        self.component.flatten()
        return self.component
