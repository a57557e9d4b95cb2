from sarail.layout.grid import GridCanvas

# Columns B and A of the NOR, then the inverter, which stands three positions from A so that its
# wider diffusion overhangs its gate by poly.7.
POSITIONS = [2, 4, 7]
SITES = 5


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)
    input_b, input_a, inverter = range(3)

    # DIFFUSION CONTACTS
    cell.diffusion_contact("n", 1)
    cell.diffusion_contact("n", 3)
    cell.diffusion_contact("p", 1)
    for side in ("n", "p"):
        cell.diffusion_contact(side, 6)
        cell.diffusion_contact(side, 8)

    # INPUTS A AND B
    # All three poly contacts stand on level 2, which clears the wide output diffusion. B's stands
    # on a stub to the left, so that its pad keeps the poly spacing from A's.
    cell.poly_contact(input_b, 1, 2)
    cell.pin_on_track("B", 1, 2, toward=-1)
    cell.poly_contact(input_a, 4, 2)
    cell.pin_on_track("A", 4, 2)

    # STORAGE NODE
    # The p drain comes down to level 3 and the n drain up to level 1, and both meet the inverter's
    # contact from the left, so that A's contact sits between them.
    cell.poly_contact(inverter, 7, 2)
    cell.route((1, 5), (1, 3), (6, 3), (6, 2), (7, 2))
    cell.route((3, 0), (3, 1), (6, 1), (6, 2))
    cell.storage_label("X_Z", 3, 1)

    # OUTPUT Z
    cell.route((8, 0), (9, 0), (9, 5), (8, 5))
    cell.pin_on_track("Z", 9, 4, toward=-1)

    return cell.finish()
