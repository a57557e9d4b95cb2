import math

from sarail.layout.cell import CellCanvas, Feature, PadPlan
from sarail.layout.layers import Layers
from sarail.layout.template import snap_up


def draw(topology):
    cell = CellCanvas(topology)
    rules = cell.rules
    t = cell.tracks
    licon = rules["licon.3"]
    pad_half = licon / 2 + rules["li.5"]
    poly_pad_half = licon / 2 + rules["licon.8"]
    li_half = rules["li.1"] / 2

    # The strips are shifted by two columns: the Z and B gates of the hold-0 network stand alone at the
    # left, those of the hold-1 network at the right. Either lone Z column goes with its device when a
    # fault removes it.
    hold0_z = lone(cell, "Z", "p")
    hold1_z = lone(cell, "Z", "n")
    release_b = lone(cell, "B", "p")
    hold1_b = lone(cell, "B", "n")
    middle_b = next(column for column in cell.columns if column.gate == "B" and column.n_device and column.p_device)
    a_left, a_right = cell.column("A", 0), cell.column("A", 1)
    reset = cell.column("RST")
    out_1, out_2 = cell.column("X_Z", 0), cell.column("X_Z", 1)
    index = {id(column): i for i, column in enumerate(cell.columns)}

    # The storage node drops from the p strip along the left edge.
    riser_left = rules["li.3"] / 2 + li_half

    # Track 1 carries the A bridge, RST and the storage node from the inverter to the right end,
    # track 2 the B line from the first B column to the last and the lone Z gate at the right.
    plan = PadPlan(bridges=[(index[id(a_left)], index[id(a_right)]), (index[id(out_1)], index[id(out_2)])])
    for column in (release_b, middle_b, hold1_b, hold1_z):
        if column is not None:
            plan.add(index[id(column)], cell.contact_feature("track2"))
    for column in (a_left, a_right, out_1, out_2):
        plan.add(index[id(column)], cell.bridge_feature("track1", column))
    plan.add(index[id(reset)], cell.contact_feature("track1"))
    plan.add(index[id(out_1)], cell.contact_feature("track1"))
    # The storage node climbs from the n jumper track to track 1 between the RST contact and the Z
    # strap, which stands midway between the inverter's fingers.
    riser_from_reset = pad_half + rules["li.3"] + li_half
    riser_to_strap = li_half + rules["li.3"] + li_half
    finger_pitch = (out_1.length + out_2.length) / 2 + licon + 2 * rules["licon.11"]
    plan.keep(index[id(out_1)], riser_from_reset + riser_to_strap - finger_pitch / 2)
    cell.place(plan)
    # Without the left Z gate the first B column is the first column, and its contact moves right
    # to keep clear of the riser. Place again to give the next column room for it.
    b_contact = release_b.x
    if release_b is cell.columns[0]:
        b_contact = snap_up(riser_left + li_half + rules["li.3"] + pad_half)
        shift = b_contact - release_b.x
        plan.add(0, Feature("track2", shift + poly_pad_half, shift + pad_half))
        cell.place(plan)
    # Put the well labels on the first rail contact over the n strip, which starts two or three
    # columns in.
    pitch = cell.row.rail_contact_pitch
    strip_start = cell.nodes["n"][0].x
    cell.draw_frame(well_label_x=pitch / 2 + math.ceil(round((strip_start - pitch / 2) / pitch, 6)) * pitch)
    cell.draw_strips()

    # SUPPLY CONTACTS
    cell.tie_rails()

    # HOLD AND TOP NODES
    cell.jumper("n", "n_hold", thin=True)
    cell.jumper("p", "p_hold")
    top_left, top_right = cell.nodes_of("p", "p_top")
    for node in (top_left, top_right):
        cell.li1_vertical(node.x, t.p_jumper[0], t.p_pad[1])
    cell.li1_track("p_jumper", top_left.x, top_right.x)

    # INPUT A
    cell.poly_bridge(a_left, a_right, "track1")
    a_x = (a_left.x + a_right.x) / 2
    cell.poly_contact(a_x, "track1")
    cell.pin("A", a_x, sum(t.track1) / 2)

    # INPUT B
    cell.poly_contact(b_contact, "track2")
    if b_contact != release_b.x:
        cell.box(Layers.poly, release_b.x, t.track2[0] - rules["licon.8a"], b_contact, t.track2[1] + rules["licon.8a"])
    for column in (middle_b, hold1_b):
        cell.poly_contact(column.x, "track2")
    cell.li1_track("track2", b_contact, hold1_b.x)
    cell.pin("B", middle_b.x, sum(t.track2) / 2)

    # INPUT RST
    # Run the RST line left along track 1 to the nearest met1 track, so the router can land on it.
    offset, track_pitch = cell.row.met1_track_offset, cell.row.met1_track_pitch
    reach = offset + math.floor(round((reset.x - offset) / track_pitch, 6)) * track_pitch
    cell.poly_contact(reset.x, "track1")
    cell.li1_track("track1", reach - rules["ct.1_a"] / 2, reset.x)
    cell.pin("RST", reach, sum(t.track1) / 2)

    # STORAGE NODE
    # The p contact joins the riser on the p jumper track, and the n jumper track takes the riser on
    # to the n contact left of RST and a second riser up to track 1. Track 1 runs over the inverter
    # to the contact at the n strip's right end.
    storage_p = cell.node("p", "X_Z")
    storage_n = cell.nodes_of("n", "X_Z")
    strap = cell.node("n", "Z")
    riser = strap.x - riser_to_strap
    cell.li1_vertical(storage_p.x, t.p_jumper[0], t.p_pad[1])
    cell.li1_track("p_jumper", riser_left, storage_p.x)
    cell.li1_vertical(riser_left, t.n_jumper[0], t.p_jumper[1])
    cell.li1_track("n_jumper", riser_left, riser)
    cell.li1_vertical(storage_n[0].x, t.n_pad[0], t.n_jumper[1])
    cell.li1_vertical(riser, t.n_jumper[0], t.track1[1])
    cell.poly_bridge(out_1, out_2, "track1")
    cell.poly_contact(out_1.x, "track1")
    if len(storage_n) > 1:
        cell.li1_track("track1", riser, storage_n[1].x)
        cell.li1_vertical(storage_n[1].x, t.n_pad[0], t.track1[1])
    else:
        cell.li1_track("track1", riser, out_1.x)
    cell.label("X_Z", Layers.li1_label, out_1.x, sum(t.track1) / 2)

    # OUTPUT Z
    # The strap leaves the n output contact above the thin n_hold jumper and lands on the p output
    # contact.
    m1_half = licon / 2 + rules["m1.5"]
    above_jumper = snap_up(t.n_mcon + rules["m1.1"] + rules["m1.2"])
    cell.li1_vertical(strap.x, t.n_pad[0], above_jumper + licon)
    cell.mcon(strap.x, above_jumper, wide="x")
    cell.mcon(strap.x, t.p_mcon, wide="x")
    cell.met1(strap.x - m1_half, above_jumper - rules["m1.4"], strap.x + m1_half, t.p_mcon + licon + rules["m1.4"])
    # The left Z gate takes its contact below its column and climbs in met1 to a band under the p
    # jumper.
    if hold0_z is not None:
        band_top = t.p_mcon - rules["m1.4"] - rules["m1.2"]
        band_bottom = band_top - rules["m1.1"]
        cell.gate_contact_outside(hold0_z, t.n_mcon)
        cell.mcon(hold0_z.x, t.n_mcon, wide="x")
        cell.met1(hold0_z.x - m1_half, t.n_mcon - rules["m1.4"], hold0_z.x + m1_half, band_top)
        cell.met1(hold0_z.x - m1_half, band_bottom, strap.x + m1_half, band_top)
    # The right Z gate reaches the p output contact in li1 over the end of the p strip.
    if hold1_z is not None:
        output_p = cell.node("p", "Z")
        cell.poly_contact(hold1_z.x, "track2")
        cell.li1_vertical(hold1_z.x, t.track2[0], t.p_jumper[1])
        cell.li1_track("p_jumper", output_p.x, hold1_z.x)
        cell.li1_vertical(output_p.x, t.p_jumper[0], t.p_pad[1])
        cell.pin("Z", hold1_z.x, sum(t.track2) / 2)
    else:
        cell.pin("Z", strap.x, sum(t.n_pad) / 2)

    return cell.finish()


def lone(cell, gate, side):
    """The column of a gate that has a device on one side only, or None."""
    key, other = ("n_device", "p_device") if side == "n" else ("p_device", "n_device")
    found = [column for column in cell.columns if column.gate == gate and getattr(column, key) and not getattr(column, other)]
    return found[0] if found else None
