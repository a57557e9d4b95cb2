Cell layout
===========

We draw every row cell so that it abuts the kit's ``sky130_fd_sc_hd`` cells in their rows. The TH22 family and ``sarail__th12_1`` are drawn on the grid template, where li1 and poly carry every inner net and met1 carries only the rails, as in the kit's small cells. ``sarail__th24comp_1`` and ``sarail__thand0_1`` are drawn on the same grid but join some nets in met1. ``sarail__th44_1`` still stands on the first landing's track template, which joins some nets in met1 too. This note gives the frame both templates share, then each template and the cells drawn on it.

Frame
-----

- Height 2.72 um on the kit site ``unithd``, width a whole number of 0.46 um sites.
- VGND and VPWR are met1 rails 0.48 um wide on the bottom and top edges, with an li1 rail and an mcon every site under each.
- The n-well, the n and p implants and the hvt implant are bands across the whole cell at the heights the kit's cells use, so they merge with any neighbour. The n-well runs 0.19 um past both sides.
- Where an n diffusion comes closer to the top of the nsdm band than nsd.5a, the band steps up over it, as it does in the kit's ``sky130_fd_sc_hd__mux4_1`` and ``sky130_fd_sc_hd__sdfrbp_1``. A p diffusion steps the psdm band down in the same way. A step keeps half the implant spacing from each side of the cell, so that it clears a neighbour's step and the nsdm that the kit's tap cell draws at 1.395 um.
- The kit's KLayout deck has no nsd.5a or psd.5a, so ``signoff run`` does not judge them. ``make implants`` checks both on each cell, on the array that signoff's abutment check lays, and on the routed block. A miss it finds is listed in ``signoff/known_issues``, not in ``signoff/pending``.
- ``areaid.sc`` and the placement boundary cover the cell. There are no taps in the cell.
- One n diffusion strip runs along the bottom and one p diffusion strip along the top. A strip may break into pieces, and every gate is a poly column shared by the two strips or standing on one of them.

Grid template
-------------

``sarail.layout.grid.GridCanvas`` places the columns of a cell at positions on a grid and draws contacts, poly stubs, poly bridges and li1 routes named by position and level. Every dimension follows from ``tech/rules.toml``.

- Positions are 0.21 um apart, half the pitch of two gates with a diffusion contact between them. Position 1 is the contact of a strip's left end, 0.28 um in from the cell edge. A column may stand at a fractional position where the rules need a little more room.
- Levels 0 and 5 hold the n and p diffusion contacts, at y = 0.42 and 2.30 um. Levels 1 to 4 lie on the met1 routing tracks at y = 0.85, 1.19, 1.53 and 1.87 um, so that an mcon reaches a pin on any of them.
- A diffusion band reaches as far towards its rail as the gate end caps allow, from y = 0.235 um for n and up to 2.485 um for p.
- Each device keeps its own width. Where a wider device follows a narrower one, the diffusion steps up so that it overhangs the wider gate by poly.7 and keeps poly.4 from the narrower gate. The canvas refuses columns too close for that.
- A poly contact stands on its column or on a stub out to a neighbouring position, at whichever level clears the diffusion by licon.14 and licon.9. A bridge joins two neighbouring columns of one net.
- li1 runs between grid points along a level or up a position. On the contact levels it takes the height of a contact pad, so that no notch opens beside one.
- An input or output pin is a square on the met1 track crossing nearest a grid point, with li1 under all of it.

The routes of each cell were found with a scratch router that placed li1 on this grid under the rule table's spacings, and then transcribed into the cell's ``layout.py``. That router is not committed. ``signoff run`` judges each drawing.

The canvas also draws mcons and met1 routes by position and level. On levels 1 to 4 met1 runs on the routing tracks. On the contact levels it stands one met1 space clear of the rail, at y = 0.495 and 2.225 um, still over the contact's li1 pad, as the track template's jumpers do. A strip may break into pieces, and a diffusion net that stands on two pieces takes a contact on each.

The TH22 family on the grid
---------------------------

For a static TH22 whose hold network shares one Z-gated device a side, the scratch router found no li1 routing within ten sites. Its hold nodes must be joined across the storage node, and the storage node X_Z and the output Z must each cross the channel in a way that blocks the other. The family therefore holds Z high through two branches, Z·A and Z·B, each with its own Z-gated nfet, and low through their duals. No hold node then needs a jumper, and each of X_Z and Z crosses the channel once. This costs two transistors against the first landing's cells.

The logic of every TH22 cell reads B, A, A, Z, Z, B along both strips. The two A columns are bridged in poly, the two Z columns are bridged in poly with Z's contact on the bridge, and B runs in li1 between its two contacts.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - cell
     - sites
     - what differs
   * - sarail__th22_1
     - 9
     - the output inverter stands at the right end. X_Z runs along level 1 from the n side and level 4 from the p side, joined at the left end, and reaches the inverter on a stub over its drain. Z runs along level 3 and rounds the right end from the n drain.
   * - sarail__th22_2
     - 10
     - the inverter has two fingers at the left end, bridged in poly, with Z between them. Z's n and p drains meet round the left finger, and X_Z's two levels meet at the right edge.
   * - sarail__th22n_1
     - 11
     - a NOR of X_Z and RST drives Z. MN_RESET and MP_RESET stand between the logic and the inverter, and the reset pfet is as wide as the output pfet that it feeds.
   * - sarail__th22d_1
     - 11
     - MN_RESET pulls X_Z low, and MP_RESET joins the whole pull-up network (its output p_pull) to X_Z, so nothing fights the reset. The reset column stands at the left end, and p_pull dips to level 4 to pass the VPWR contact between its two contacts.

The 0.68 um output nfet of th22_1, th22n_1 and th22d_1 reaches 0.915 um, so the nsdm band steps up over it. In th22_2 the inverter stands at the left end of the strip, too near the side for a step, so its two nfet fingers are 0.65 um wide and need none.

Each cell of the family leaves all six inner horizontal met1 tracks free, which ``python -m sarail.layout.tracks`` reads from its LEF.

sarail__th12_1 on the grid
~~~~~~~~~~~~~~~~~~~~~~~~~~

A NOR of A and B drives X_Z, and an inverter of one finger drives Z. X_Z holds no state here, but it keeps its label so that the benches reach the inverter input by the same name as in the other cells. Both strips read B, A and the inverter, with the columns at positions 2, 4 and 7, so the inverter's wider diffusion steps up a poly.7 overhang from its gate. All three poly contacts stand on level 2, the only level that keeps licon.9 from the 0.97 um output pfet, and B's stands on a stub at position 1 so that it keeps the poly spacing from A's. X_Z comes down from the p drain to level 3 and up from the n drain to level 1, and both meet the inverter's contact from the left. Z's drains meet round the right of that contact. The cell is 5 sites wide (2.30 um by 2.72 um), the width of the kit's ``sky130_fd_sc_hd__or2_1``, and leaves all six inner horizontal met1 tracks free.

The NOR's widths (n 0.47 um, p 0.44 um) and the output nfet's 0.65 um were chosen with ``signoff sim`` of the bench ``or_kit`` at tt and ss, so that rise, fall and energy per cycle all come out below those of or2_1. Wider NOR nfets speed the rise and slow the fall, and a small step in the NOR pfets moves the fall by a few percent. The figures of the whole run are in the datasheet.

The incrementer gates on the grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sarail__th24comp_1`` and ``sarail__thand0_1`` are the gates of the incrementer bit (the architecture, section 4). Each is static, with 18 transistors, and A with C and B with D are the rails of its two dual-rail groups.

In each cell one series-parallel network pulls X_Z down for the set and the hold-1 terms together, and one pulls it up for the release and the hold-0 terms, so the four networks share devices. Every input state still drives X_Z through one of them, which the switch-level check of ``python -m sarail.topology --check-network`` confirms for every state.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - cell
     - pull-down of X_Z
     - pull-up of X_Z
   * - th24comp_1
     - (A + B + Z)·(C + D) + Z·(A + B)
     - !A·!B·!C·!D + !Z·!C·!D, shared through a Z-gated pfet beside A and B, and !Z·!A·!B
   * - thand0_1
     - (B + Z)·(A + C) + (B + D)·(A + Z)
     - its dual, (!B·!Z + !A·!C)·(!A·!Z + !B·!D)

We took these forms because the separate networks of 20 and 22 transistors found no drawing in the time we gave them. With them, every column order of th24comp_1 on one strip a side has six nets to carry across some gap between two columns, and a scratch router (the one of the TH22 family, not committed, now with met1 on every level) found no routing for the best-ranked order within ten minutes at 16 sites. The n networks of thand0_1 have four nodes of odd degree, so they need two strips, and we did not route that form to the end. With the shared forms, th24comp_1 needs li1 joins for B and Z only, and thand0_1 for Z only, since every other input stands on one column or on two neighbouring columns bridged in poly. The n side of each cell still breaks once.

- th24comp_1 reads C, D, Z, B, A, A, B, Z and the inverter, at positions 2, 5, 8, 11, 14, 17, 22, 25 and 29. It is 16 sites wide (7.36 um by 2.72 um).
- thand0_1 reads D, B, B, Z, C, A, A, Z and the inverter, at positions 2, 5, 8, 11, 16, 19, 22, 25 and 29. It is 15 sites wide (6.90 um by 2.72 um).

The routes of both cells came from the scratch router with met1 allowed, and were transcribed into ``layout.py``. Both join some nets in met1: X_Z and Z in th24comp_1, where a met1 bar carries X_Z up the whole cell, and X_Z, Z, n_ac, n_bd and p_middle in thand0_1. Each is a miss against the template and has its row in ``signoff/pending``. The input pins take the gate net of the column they reach, so that the planted fault, which swaps A and C in the transistor list of thand0_1, moves their pins with their columns and LVS still passes.

Track template
--------------

``sarail.layout.template.Tracks`` derives the heights of six li1 bands from ``tech/rules.toml`` and the two finger widths of a cell, one width a strip. For the widths of the first landing's TH22 (0.36 um n, 0.63 um p) the heights are these.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - band
     - y (um)
     - carries
   * - n contacts
     - 0.255 to 0.585
     - li1 pads of the n diffusion contacts
   * - n jumper track
     - 0.755 to 0.925
     - li1 across the n strip, no poly contacts
   * - track 1
     - 1.105 to 1.275
     - poly contacts and li1, centred on a met1 routing track
   * - track 2
     - 1.445 to 1.615
     - poly contacts and li1, centred on a met1 routing track
   * - p jumper track
     - 1.795 to 1.965
     - li1 across the p strip, no poly contacts
   * - p contacts
     - 2.135 to 2.465
     - li1 pads of the p diffusion contacts

Two contacts of one net on the same side that are not neighbours are joined by met1 at contact height, just inside the rails. The columns are placed left to right from the rules, and the gap between two gates is widened where the poly contacts, bridges and li1 straps on them would come too close.

sarail__th44_1
~~~~~~~~~~~~~~

The cell is the static TH44: a four-high set stack, a hold-1 network of Z in series with A to D in parallel, their duals, and an inverter of two fingers. Both strips read C, B, A, A, B, C, D, Z, D and the two inverter fingers, so the inputs sit in two groups apart from X_Z and every input is on li1. Z runs in met1 from its gate contact to a band on the met1 routing track at y = 1.87 um and on to the output strap, and met1 joins the hold nodes at contact height. The cell is 12 sites wide (5.52 um by 2.72 um).

We did not find a drawing of th44_1 on the grid template. A scratch router (the one of the TH22 family, not committed) placed li1 and poly on the grid for the cell as it stands and for two split forms, and found none of them routable under its rules, which keep a device's whole diffusion node at the wider width where the grid steps it. It tried 238 column orders of the 20-transistor cell at 12 sites, the 120 best-ranked orders of a form whose hold networks split into Z·(A+B) and Z·(C+D) at 14 sites, and all 120 orders of a form split into four branches like the TH22 family's at 14 sites. With a two-finger inverter, the four-branch form has 5760 column orders, and it found no routing at 15 sites for the 8 of them whose input and output joins need at most two li1 levels at any point. In each, every input drives a set column and a hold column that must be joined, and the four li1 levels between the strips cannot carry those joins beside X_Z and Z. The cell keeps its met1 joins, listed in ``signoff/pending``.
