from sarail.layout.grid import GridCanvas

# The two inverter fingers, then columns A, Z, Z, B, A, B, at grid positions. The logic stands a
# little further out, so that the wider inverter diffusion overhangs its gate by poly.7.
POSITIONS = [2, 4, 6.3, 8.3, 10.3, 12.3, 14.3, 17.3]
SITES = 10


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)
    finger_1, finger_2, hold_a, hold_za, hold_zb, hold_b, set_a, set_b = range(8)

    # DIFFUSION CONTACTS
    for side in ("n", "p"):
        for position in (1, 3, 5, 9.3, 13.3, 18.3):
            cell.diffusion_contact(side, position)

    # STORAGE NODE
    # The lines on levels 1 and 4 meet at the right edge. The inverter takes X_Z on a stub over its
    # output, and a bridge joins the two fingers.
    cell.bridge(finger_1, finger_2, 2)
    cell.poly_contact(finger_1, 3, 2)
    cell.route((3, 2), (3, 3), (5, 3), (5, 4), (20.3, 4), (20.3, 1), (11.3, 1), (11.3, 0), (9.3, 0))
    cell.route((9.3, 5), (9.3, 4))
    cell.route((18.3, 0), (18.3, 1))
    cell.route((18.3, 5), (18.3, 4))
    cell.storage_label("X_Z", 20.3, 2)

    # OUTPUT Z
    # The n and p drains between the fingers meet round the left finger.
    cell.route((3, 0), (3, 1), (1, 1), (1, 4), (3, 4), (3, 5))
    cell.route((3, 1), (9.3, 1), (9.3, 2))
    cell.bridge(hold_za, hold_zb, 2)
    cell.poly_contact(hold_zb, 9.3, 2)
    cell.pin_on_track("Z", 6.3, 1)

    # INPUT A
    cell.poly_contact(hold_a, 6.3, 2)
    cell.poly_contact(set_a, 15.3, 3)
    cell.route((6.3, 2), (7.3, 2), (7.3, 3), (15.3, 3))
    cell.pin_on_track("A", 11.3, 3)

    # INPUT B
    cell.poly_contact(hold_b, 12.3, 2)
    cell.poly_contact(set_b, 18.3, 2)
    cell.route((12.3, 2), (18.3, 2))
    cell.pin_on_track("B", 15.3, 2)

    return cell.finish()
