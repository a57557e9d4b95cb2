from sarail.layout.cell import CellCanvas, PadPlan


def draw(topology):
    cell = CellCanvas(topology)
    rules = cell.rules
    t = cell.tracks

    input_b, input_a = cell.column("B"), cell.column("A")
    out_1, out_2 = cell.column("X_Z", 0), cell.column("X_Z", 1)
    index = {id(column): i for i, column in enumerate(cell.columns)}

    # The inverter's poly contact and strap sit on its second finger, so that A's contact faces
    # only the bridge on the first finger and the cell keeps to five sites.
    plan = PadPlan(bridges=[(index[id(out_1)], index[id(out_2)])])
    plan.add(index[id(input_b)], cell.contact_feature("track1"))
    plan.add(index[id(input_a)], cell.contact_feature("track2"))
    plan.add(index[id(out_1)], cell.bridge_feature("track1", out_1))
    plan.add(index[id(out_2)], cell.bridge_feature("track1", out_2))
    plan.add(index[id(out_2)], cell.contact_feature("track2"))
    plan.add(index[id(out_2)], cell.strap_feature())
    cell.place(plan)
    cell.draw_frame()
    cell.draw_strips()

    # SUPPLY CONTACTS
    cell.tie_rails()

    # INPUT B
    cell.poly_contact(input_b.x, "track1")
    b_x = cell.reach_track("track1", input_b.x)
    cell.pin("B", b_x, sum(t.track1) / 2)

    # INPUT A
    cell.poly_contact(input_a.x, "track2")
    a_x = cell.reach_track("track2", input_a.x)
    cell.pin("A", a_x, sum(t.track2) / 2)

    # STORAGE NODE
    cell.storage_to_inverter(out_1, out_2, out_2)

    # OUTPUT Z
    m1_half = rules["ct.1_a"] / 2 + rules["m1.5"]
    output_n = cell.node("n", "Z")
    output_p = cell.node("p", "Z")
    cell.mcon(output_n.x, t.n_mcon, wide="x")
    cell.mcon(output_p.x, t.p_mcon, wide="x")
    cell.met1(output_n.x - m1_half, t.n_mcon - rules["m1.4"], output_n.x + m1_half, t.p_mcon + rules["ct.1_a"] + rules["m1.4"])
    cell.pin("Z", output_n.x, sum(t.n_pad) / 2)

    return cell.finish()
