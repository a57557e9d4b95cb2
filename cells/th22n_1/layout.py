from sarail.layout.grid import GridCanvas

# Columns B, A, A, Z, Z, B, RST and the output inverter, at grid positions. RST and the inverter stand
# further out, so that the wider reset pfet overhangs its gate by poly.7 on the VPWR side and its
# diffusion keeps licon.9 from B's contact.
POSITIONS = [2, 5, 7, 9, 11, 13, 16.1, 19.1]
SITES = 11


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)
    set_b, set_a, hold_a, hold_za, hold_zb, hold_b, reset, inverter = range(8)

    # DIFFUSION CONTACTS
    for position in (1, 6, 10, 14, 18.1, 20.1):
        cell.diffusion_contact("n", position)
    for position in (1, 6, 10, 14, 20.1):
        cell.diffusion_contact("p", position)

    # STORAGE NODE
    # The p side runs along level 4 over the whole logic to the inverter's contact on a stub over its
    # right end, and the n side joins it at the left end.
    cell.route((1, 0), (1, 5))
    cell.route((1, 4), (18.1, 4), (18.1, 3), (19.1, 3), (19.1, 2), (20.1, 2))
    cell.route((1, 1), (8, 1), (8, 0), (10, 0))
    cell.route((10, 5), (10, 4))
    cell.poly_contact(inverter, 20.1, 2)
    cell.storage_label("X_Z", 8, 1)

    # OUTPUT Z
    # The n drain between RST and the inverter joins the line on level 1, which rounds the right end
    # to the p drain there.
    cell.bridge(hold_za, hold_zb, 2)
    cell.poly_contact(hold_za, 10, 2)
    cell.route((10, 2), (12, 2), (12, 1), (22.1, 1), (22.1, 3), (21.1, 3), (21.1, 5), (20.1, 5))
    cell.route((18.1, 0), (18.1, 1))
    cell.pin_on_track("Z", 14, 1)

    # INPUT RST
    cell.poly_contact(reset, 17.1, 2)
    cell.pin_on_track("RST", 17.1, 2)

    # INPUTS A AND B
    cell.th22_inputs(set_b, 3, 3, 2)

    return cell.finish()
