from sarail.layout.cell import CellCanvas, PadPlan


def draw(topology):
    cell = CellCanvas(topology)
    rules = cell.rules
    t = cell.tracks

    hold = cell.column("Z")
    set_b, hold_b = cell.column("B", 0), cell.column("B", 1)
    set_a, hold_a = cell.column("A", 0), cell.column("A", 1)
    out_1, out_2 = cell.column("X_Z", 0), cell.column("X_Z", 1)
    index = {id(column): i for i, column in enumerate(cell.columns)}

    # Track 2 carries the Z gate, the A bridge and the inverter's poly contact, track 1 the B line
    # and the bridge between the inverter's fingers.
    plan = PadPlan(bridges=[(index[id(set_a)], index[id(hold_a)]), (index[id(out_1)], index[id(out_2)])])
    plan.add(index[id(hold)], cell.contact_feature("track2"))
    plan.add(index[id(set_b)], cell.contact_feature("track1"))
    plan.add(index[id(set_a)], cell.bridge_feature("track2", set_a))
    plan.add(index[id(hold_a)], cell.bridge_feature("track2", hold_a))
    plan.add(index[id(hold_b)], cell.contact_feature("track1"))
    plan.add(index[id(out_1)], cell.contact_feature("track2"))
    plan.add(index[id(out_1)], cell.bridge_feature("track1", out_1))
    plan.add(index[id(out_1)], cell.strap_feature())
    plan.add(index[id(out_2)], cell.bridge_feature("track1", out_2))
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

    # STORAGE NODE
    cell.storage_to_inverter(out_1, out_2, out_1)

    # OUTPUT Z
    cell.poly_contact(hold.x, "track2")
    cell.mcon(hold.x, t.track2[0], wide="x")
    band_top = t.p_mcon - rules["m1.4"] - rules["m1.2"]
    band_bottom = band_top - rules["m1.1"]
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
