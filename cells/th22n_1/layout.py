import math

from sarail.layout.cell import CellCanvas, PadPlan
from sarail.layout.layers import Layers


def draw(topology):
    cell = CellCanvas(topology)
    rules = cell.rules
    t = cell.tracks

    hold = cell.column("Z")
    set_b, hold_b = cell.column("B", 0), cell.column("B", 1)
    set_a, hold_a = cell.column("A", 0), cell.column("A", 1)
    reset = cell.column("RST")
    out_1, out_2 = cell.column("X_Z", 0), cell.column("X_Z", 1)
    index = {id(column): i for i, column in enumerate(cell.columns)}

    # Track 2 carries the Z gate, the A bridge and the X_Z bridge with its contact, track 1 the B line
    # and the RST contact.
    plan = PadPlan(bridges=[(index[id(set_a)], index[id(hold_a)]), (index[id(out_1)], index[id(out_2)])])
    plan.add(index[id(hold)], cell.contact_feature("track2"))
    plan.add(index[id(set_b)], cell.contact_feature("track1"))
    plan.add(index[id(set_a)], cell.bridge_feature("track2", set_a))
    plan.add(index[id(hold_a)], cell.bridge_feature("track2", hold_a))
    plan.add(index[id(hold_b)], cell.contact_feature("track1"))
    plan.add(index[id(reset)], cell.contact_feature("track1"))
    plan.add(index[id(out_1)], cell.bridge_feature("track2", out_1))
    plan.add(index[id(out_2)], cell.bridge_feature("track2", out_2))
    plan.add(index[id(out_2)], cell.contact_feature("track2"))
    plan.add(index[id(out_2)], cell.strap_feature())
    cell.place(plan)
    cell.draw_frame()
    cell.draw_strips()

    # SUPPLY CONTACTS
    cell.tie_rails()

    # HOLD NODES
    cell.jumper("n", "n_hold")
    cell.jumper("p", "p_hold")

    # INPUTS
    cell.joined_pin("B", set_b, hold_b, "track1")
    cell.bridged_pin("A", set_a, hold_a, "track2")

    # INPUT RST
    # Run RST along track 1 to the next met1 grid line where its contact's pad misses the grid.
    cell.poly_contact(reset.x, "track1")
    pad_half = rules["licon.3"] / 2 + rules["li.5"]
    reset_x = grid_at_or_after(reset.x - pad_half + rules["ct.1_a"] / 2, cell.row)
    reset_end = reset_x + rules["ct.1_a"] / 2
    if reset_end > reset.x + pad_half:
        if reset_end + rules["li.3"] > out_2.x - rules["li.1"] / 2:
            raise ValueError(f"{topology.cell}: the RST line on track 1 reaches the X_Z strap")
        cell.li1_track("track1", reset.x, reset_end)
    cell.pin("RST", reset_x, sum(t.track1) / 2)

    # STORAGE NODE
    # Bring X_Z from its p contact along the p jumper track and then track 2, because p_out takes
    # the p jumper track over the inverter.
    cell.poly_bridge(out_1, out_2, "track2")
    cell.poly_contact(out_2.x, "track2")
    cell.li1_vertical(out_2.x, t.n_jumper[0], t.track2[1])
    storage = cell.node("n", "X_Z")
    cell.li1_vertical(storage.x, t.n_pad[0], t.n_jumper[1])
    cell.li1_track("n_jumper", storage.x, out_2.x)
    storage_p = cell.node("p", "X_Z")
    cell.li1_vertical(storage_p.x, t.p_jumper[0], t.p_pad[1])
    turn = (hold_b.x + reset.x) / 2
    cell.li1_track("p_jumper", storage_p.x, turn)
    cell.li1_vertical(turn, t.track2[0], t.p_jumper[1])
    cell.li1_track("track2", turn, out_2.x)
    cell.label("X_Z", Layers.li1_label, out_2.x, sum(t.track1) / 2)

    # SERIES NODE P_OUT
    p_out = cell.nodes_of("p", "p_out")
    for node in p_out:
        cell.li1_vertical(node.x, t.p_jumper[0], t.p_pad[1])
    cell.li1_track("p_jumper", p_out[0].x, p_out[-1].x)

    # OUTPUT Z
    cell.poly_contact(hold.x, "track2")
    cell.mcon(hold.x, t.track2[0], wide="x")
    band_top = t.p_mcon - rules["m1.4"] - rules["m1.2"]
    band_bottom = band_top - rules["m1.1"]
    m1_half = rules["ct.1_a"] / 2 + rules["m1.5"]
    output_p = cell.node("p", "Z")
    cell.met1(hold.x - m1_half, t.track2[0] - rules["m1.4"], hold.x + m1_half, band_top)
    cell.met1(hold.x - m1_half, band_bottom, output_p.x + m1_half, band_top)
    cell.jumper("n", "Z")
    # Leave the p output contact upwards through an mcon, since p_out passes under it on li1.
    cell.mcon(output_p.x, t.p_mcon, wide="x")
    cell.met1(output_p.x - m1_half, t.n_mcon - rules["m1.4"], output_p.x + m1_half, t.p_mcon + rules["ct.1_a"] + rules["m1.4"])
    output_n = cell.node("n", "Z")
    cell.pin("Z", output_n.x, sum(t.n_pad) / 2)

    return cell.finish()


def grid_at_or_after(x, row):
    steps = math.ceil(round((x - row.met1_track_offset) / row.met1_track_pitch, 6))
    return row.met1_track_offset + steps * row.met1_track_pitch
