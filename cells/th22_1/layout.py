from sarail.layout.grid import GridCanvas

# Columns B, A, A, Z, Z, B and the output inverter, at grid positions. The inverter stands a little
# further out, so that its wider diffusion overhangs its gate by poly.7 on the VGND side.
POSITIONS = [2, 5, 7, 9, 11, 13, 15.3]
SITES = 9


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)
    set_b, set_a, hold_a, hold_za, hold_zb, hold_b, inverter = range(7)

    # DIFFUSION CONTACTS
    for side in ("n", "p"):
        for position in (1, 6, 10, 14.3, 16.3):
            cell.diffusion_contact(side, position)

    # STORAGE NODE
    # The n side runs along level 1 and the p side along level 4, joined at the left end, so that
    # B and Z pass between them. The inverter takes X_Z on a stub over its own drain.
    cell.route((1, 0), (1, 5))
    cell.route((1, 1), (15.3, 1), (15.3, 2), (16.3, 2))
    cell.route((1, 4), (10, 4))
    cell.route((10, 0), (10, 1))
    cell.route((10, 5), (10, 4))
    cell.poly_contact(inverter, 16.3, 2)
    cell.storage_label("X_Z", 10, 1)

    # INPUTS A AND B
    cell.th22_inputs(set_b, 3, 2, 3)

    # OUTPUT Z
    # The n drain reaches the line on level 3 round the right of the X_Z contact.
    cell.bridge(hold_za, hold_zb, 3)
    cell.poly_contact(hold_za, 10, 3)
    cell.route((10, 3), (16.3, 3), (16.3, 5))
    cell.route((16.3, 0), (17.3, 0), (17.3, 1), (18.3, 1), (18.3, 3), (16.3, 3))
    cell.pin_on_track("Z", 14, 3)

    return cell.finish()
