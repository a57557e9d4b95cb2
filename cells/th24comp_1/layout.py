from sarail.layout.grid import GridCanvas

POSITIONS = [2, 5, 8, 11, 14, 17, 22, 25, 29]
SITES = 16


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)

    # DIFFUSION CONTACTS
    cell.diffusion_contact("n", 1)
    cell.diffusion_contact("n", 4)
    cell.diffusion_contact("n", 6)
    cell.diffusion_contact("n", 9)
    cell.diffusion_contact("n", 12)
    cell.diffusion_contact("n", 16)
    cell.diffusion_contact("n", 18)
    cell.diffusion_contact("n", 21)
    cell.diffusion_contact("n", 23)
    cell.diffusion_contact("n", 27)
    cell.diffusion_contact("n", 30)
    cell.diffusion_contact("p", 1)
    cell.diffusion_contact("p", 7)
    cell.diffusion_contact("p", 15)
    cell.diffusion_contact("p", 23)
    cell.diffusion_contact("p", 28)
    cell.diffusion_contact("p", 30)

    # INPUTS
    # Each pin takes the gate net of a column it reaches, so that a topology with two inputs swapped
    # moves their pins with their columns.
    cell.poly_contact(5, 15, 2)
    cell.bridge(4, 5, 2)
    cell.pin_on_track(cell.columns[4].gate, 15, 2)
    cell.poly_contact(3, 12, 3)
    cell.poly_contact(6, 20, 3)
    cell.route((12, 3), (20, 3))
    cell.pin_on_track(cell.columns[3].gate, 15, 3)
    cell.poly_contact(0, 2, 3)
    cell.pin_on_track(cell.columns[0].gate, 2, 3)
    cell.poly_contact(1, 5, 2)
    cell.pin_on_track(cell.columns[1].gate, 5, 2)

    # STORAGE NODE
    cell.poly_contact(8, 28, 2)
    cell.route((16, 1), (17, 1))
    cell.route((17, 2), (22, 2))
    cell.route((22, 3), (28, 3))
    cell.route((7, 5), (8, 5))
    cell.route((16, 0), (16, 1))
    cell.route((17, 1), (17, 2))
    cell.route((22, 2), (22, 3))
    cell.route((28, 2), (28, 3))
    cell.mcon(8, 5)
    cell.mcon(9, 0)
    cell.mcon(21, 0)
    cell.mcon(21, 2)
    cell.met1_route((8, 0), (21, 0))
    cell.met1_route((8, 0), (8, 5))
    cell.met1_route((21, 0), (21, 2))
    cell.storage_label("X_Z", 16, 1)

    # OUTPUT Z
    cell.poly_contact(2, 9, 2)
    cell.poly_contact(7, 25, 2)
    cell.route((26, 1), (30, 1))
    cell.route((9, 2), (13, 2))
    cell.route((25, 2), (26, 2))
    cell.route((19, 4), (30, 4))
    cell.route((26, 1), (26, 2))
    cell.route((30, 0), (30, 5))
    cell.mcon(13, 2)
    cell.mcon(19, 4)
    cell.met1_route((13, 2), (16, 2))
    cell.met1_route((16, 3), (17, 3))
    cell.met1_route((17, 4), (19, 4))
    cell.met1_route((16, 2), (16, 3))
    cell.met1_route((17, 3), (17, 4))
    cell.pin_on_track("Z", 28, 1)

    # N HOLD
    cell.route((18, 0), (19, 0))
    cell.route((19, 1), (23, 1))
    cell.route((19, 0), (19, 1))
    cell.route((23, 0), (23, 1))

    # N SET
    cell.route((1, 1), (12, 1))
    cell.route((1, 0), (1, 1))
    cell.route((6, 0), (6, 1))
    cell.route((12, 0), (12, 1))

    # P RELEASE2
    cell.route((2, 4), (17, 4))
    cell.route((1, 5), (2, 5))
    cell.route((17, 5), (23, 5))
    cell.route((2, 4), (2, 5))
    cell.route((17, 4), (17, 5))

    return cell.finish()

