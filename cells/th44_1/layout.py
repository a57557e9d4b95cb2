from sarail.layout.cell import CellCanvas, PadPlan


def draw(topology):
    cell = CellCanvas(topology)
    rules = cell.rules
    t = cell.tracks

    hold_c, hold_b = cell.column("C", 0), cell.column("B", 0)
    hold_a, set_a = cell.column("A", 0), cell.column("A", 1)
    set_b, set_c = cell.column("B", 1), cell.column("C", 1)
    set_d, hold, hold_d = cell.column("D", 0), cell.column("Z"), cell.column("D", 1)
    out_1, out_2 = cell.column("X_Z", 0), cell.column("X_Z", 1)
    index = {id(column): i for i, column in enumerate(cell.columns)}

    # Track 1 carries the B and D lines and the inverter's bridge, track 2 the A bridge, the Z gate
    # and the C contacts, which climb to the p jumper track to pass over A and B.
    plan = PadPlan(bridges=[(index[id(hold_a)], index[id(set_a)]), (index[id(out_1)], index[id(out_2)])])
    plan.add(index[id(hold_c)], cell.contact_feature("track2"))
    plan.add(index[id(hold_c)], cell.strap_feature())
    plan.add(index[id(hold_b)], cell.contact_feature("track1"))
    plan.add(index[id(hold_a)], cell.bridge_feature("track2", hold_a))
    plan.add(index[id(set_a)], cell.bridge_feature("track2", set_a))
    plan.add(index[id(set_b)], cell.contact_feature("track1"))
    plan.add(index[id(set_c)], cell.contact_feature("track2"))
    plan.add(index[id(set_c)], cell.strap_feature())
    plan.add(index[id(set_d)], cell.contact_feature("track1"))
    plan.add(index[id(hold)], cell.contact_feature("track2"))
    plan.add(index[id(hold_d)], cell.contact_feature("track1"))
    plan.add(index[id(out_1)], cell.bridge_feature("track1", out_1))
    plan.add(index[id(out_2)], cell.bridge_feature("track1", out_2))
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

    # INPUT A
    cell.poly_bridge(hold_a, set_a, "track2")
    a_x = (hold_a.x + set_a.x) / 2
    cell.poly_contact(a_x, "track2")
    cell.pin("A", cell.reach_track("track2", a_x), sum(t.track2) / 2)

    # INPUT B
    cell.poly_contact(hold_b.x, "track1")
    cell.poly_contact(set_b.x, "track1")
    cell.li1_track("track1", hold_b.x, set_b.x)
    cell.pin("B", cell.routing_track((hold_b.x + set_b.x) / 2), sum(t.track1) / 2)

    # INPUT C
    cell.poly_contact(hold_c.x, "track2")
    cell.poly_contact(set_c.x, "track2")
    cell.li1_vertical(hold_c.x, t.track2[0], t.p_jumper[1])
    cell.li1_vertical(set_c.x, t.track2[0], t.p_jumper[1])
    cell.li1_track("p_jumper", hold_c.x, set_c.x)
    cell.pin("C", cell.reach_track("track2", hold_c.x), sum(t.track2) / 2)

    # INPUT D
    cell.poly_contact(set_d.x, "track1")
    cell.poly_contact(hold_d.x, "track1")
    cell.li1_track("track1", set_d.x, hold_d.x)
    cell.pin("D", cell.routing_track((set_d.x + hold_d.x) / 2), sum(t.track1) / 2)

    # STORAGE NODE
    cell.storage_to_inverter(out_1, out_2, out_2)

    # OUTPUT Z
    cell.poly_contact(hold.x, "track2")
    cell.mcon(hold.x, t.track2[0], wide="x")
    # Centre the band on a met1 routing track below the p_hold jumper, since the output strap
    # between the inverter's fingers lies off the vertical tracks and the band is then Z's access.
    half_wire = rules["m1.1"] / 2
    band_centre = cell.routing_track(t.p_mcon - rules["m1.4"] - rules["m1.2"] - half_wire, below=True)
    band_top, band_bottom = band_centre + half_wire, band_centre - half_wire
    m1_half = rules["ct.1_a"] / 2 + rules["m1.5"]
    output_n = cell.node("n", "Z")
    output_p = cell.node("p", "Z")
    cell.met1(hold.x - m1_half, t.track2[0] - rules["m1.4"], hold.x + m1_half, band_top)
    cell.met1(hold.x - m1_half, band_bottom, output_n.x + m1_half, band_top)
    cell.mcon(output_n.x, t.n_mcon, wide="x")
    cell.mcon(output_p.x, t.p_mcon, wide="x")
    cell.met1(output_n.x - m1_half, t.n_mcon - rules["m1.4"], output_n.x + m1_half, t.p_mcon + rules["ct.1_a"] + rules["m1.4"])
    cell.pin("Z", output_n.x, sum(t.n_pad) / 2)

    return cell.finish()
