from sarail.layout.grid import GridCanvas

POSITIONS = [2, 5, 8, 11, 16, 19, 22, 25, 29]
SITES = 15


def draw(topology):
    cell = GridCanvas(topology, SITES, POSITIONS)

    # DIFFUSION CONTACTS
    cell.diffusion_contact("n", 1)
    cell.diffusion_contact("n", 3)
    cell.diffusion_contact("n", 6)
    cell.diffusion_contact("n", 10)
    cell.diffusion_contact("n", 12)
    cell.diffusion_contact("n", 15)
    cell.diffusion_contact("n", 17)
    cell.diffusion_contact("n", 20)
    cell.diffusion_contact("n", 23)
    cell.diffusion_contact("n", 26)
    cell.diffusion_contact("n", 30)
    cell.diffusion_contact("p", 1)
    cell.diffusion_contact("p", 7)
    cell.diffusion_contact("p", 15)
    cell.diffusion_contact("p", 21)
    cell.diffusion_contact("p", 28)
    cell.diffusion_contact("p", 30)

    # INPUTS
    # Each pin takes the gate net of a column it reaches, so that a topology with two inputs swapped
    # moves their pins with their columns.
    cell.poly_contact(6, 23, 2)
    cell.bridge(5, 6, 2)
    cell.pin_on_track(cell.columns[5].gate, 23, 2)
    cell.poly_contact(1, 7, 3)
    cell.bridge(1, 2, 3)
    cell.pin_on_track(cell.columns[1].gate, 7, 3)
    cell.poly_contact(4, 15, 3)
    cell.pin_on_track(cell.columns[4].gate, 15, 3)
    cell.poly_contact(0, 2, 3)
    cell.pin_on_track(cell.columns[0].gate, 2, 3)

    # STORAGE NODE
    cell.poly_contact(8, 29, 2)
    cell.route((5, 0), (6, 0))
    cell.route((6, 1), (29, 1))
    cell.route((28, 3), (29, 3))
    cell.route((19, 4), (28, 4))
    cell.route((15, 5), (19, 5))
    cell.route((6, 0), (6, 1))
    cell.route((12, 0), (12, 1))
    cell.route((19, 4), (19, 5))
    cell.route((28, 3), (28, 4))
    cell.route((29, 1), (29, 3))
    cell.mcon(1, 0)
    cell.mcon(5, 0)
    cell.met1_route((1, 0), (5, 0))
    cell.storage_label("X_Z", 6, 1)

    # OUTPUT Z
    cell.poly_contact(3, 12, 3)
    cell.poly_contact(7, 26, 2)
    cell.route((28, 0), (31, 0))
    cell.route((25, 2), (27, 2))
    cell.route((17, 3), (25, 3))
    cell.route((12, 4), (17, 4))
    cell.route((30, 4), (31, 4))
    cell.route((12, 3), (12, 4))
    cell.route((17, 3), (17, 4))
    cell.route((25, 2), (25, 3))
    cell.route((30, 4), (30, 5))
    cell.route((31, 0), (31, 4))
    cell.mcon(27, 2)
    cell.mcon(28, 0)
    cell.met1_route((27, 2), (28, 2))
    cell.met1_route((28, 0), (28, 2))
    cell.pin_on_track("Z", 15, 4)

    # N BD
    cell.route((22, 0), (23, 0))
    cell.route((3, 1), (4, 1))
    cell.route((4, 2), (21, 2))
    cell.route((3, 0), (3, 1))
    cell.route((4, 1), (4, 2))
    cell.mcon(21, 2)
    cell.mcon(22, 0)
    cell.met1_route((21, 2), (22, 2))
    cell.met1_route((22, 0), (22, 2))

    # N AC
    cell.mcon(10, 0)
    cell.mcon(17, 0)
    cell.met1_route((10, 0), (17, 0))

    # P MIDDLE
    cell.route((7, 5), (13, 5))
    cell.mcon(13, 5)
    cell.mcon(21, 5)
    cell.met1_route((13, 5), (21, 5))

    return cell.finish()

