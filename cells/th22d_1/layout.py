from sarail.layout.grid import GridCanvas

# Columns RST, B, A, A, Z, Z, B and the output inverter, at grid positions. B stands a little further
# from RST, and the inverter from its neighbour, so that the wider reset pfet and inverter overhang
# their gates by poly.7.
POSITIONS = [2, 4.3, 7.3, 9.3, 11.3, 13.3, 15.3, 17.6]
SITES = 11


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)
    reset, set_b, set_a, hold_a, hold_za, hold_zb, hold_b, inverter = range(8)

    # DIFFUSION CONTACTS
    for side in ("n", "p"):
        for position in (1, 3, 8.3, 12.3, 16.3, 18.6):
            cell.diffusion_contact(side, position)

    # STORAGE NODE
    # The n side runs along level 1 to the inverter's contact on a stub over its output, and climbs
    # over the RST column to the p contact at the left end.
    cell.route((3, 0), (3, 3), (2, 3), (2, 4), (1, 4), (1, 5))
    cell.route((3, 1), (18.6, 1), (18.6, 2))
    cell.route((12.3, 0), (12.3, 1))
    cell.poly_contact(inverter, 18.6, 2)
    cell.storage_label("X_Z", 10.3, 1)

    # PULL-UP NODE
    # The two p_pull contacts meet on level 4 under the VPWR contact between them.
    cell.route((3, 5), (6.3, 5), (6.3, 4), (10.3, 4), (10.3, 5), (12.3, 5))

    # OUTPUT Z
    cell.bridge(hold_za, hold_zb, 3)
    cell.poly_contact(hold_zb, 12.3, 3)
    cell.route((12.3, 3), (18.6, 3), (18.6, 5))
    cell.route((18.6, 0), (20.6, 0), (20.6, 3), (18.6, 3))
    cell.pin_on_track("Z", 15.3, 3)

    # INPUT RST
    cell.poly_contact(reset, 1, 2)
    cell.pin_on_track("RST", 1, 2, toward=-1)

    # INPUTS A AND B
    cell.th22_inputs(set_b, 5.3, 2, 3)

    return cell.finish()
