Cell layout
===========

We draw every row cell on one template so that it abuts the kit's ``sky130_fd_sc_hd`` cells in their rows. This note gives the template, the tracks between the two diffusion strips, and how ``sarail__th22_1`` uses them.

Template
--------

- Height 2.72 um on the kit site ``unithd``, width a whole number of 0.46 um sites.
- VGND and VPWR are met1 rails 0.48 um wide on the bottom and top edges, with an li1 rail and an mcon every site under each.
- The n-well, the n and p implants and the hvt implant are bands across the whole cell at the heights the kit's cells use, so they merge with any neighbour. The n-well runs 0.19 um past both sides.
- ``areaid.sc`` and the placement boundary cover the cell. There are no taps in the cell.
- One n diffusion strip runs along the bottom and one p diffusion strip along the top. Every gate is a poly column shared by the two strips.

``sarail.layout.template.Tracks`` derives every height from ``tech/rules.toml`` and the two finger widths. For the widths of ``sarail__th22_1`` (0.36 um n, 0.63 um p) the heights are these.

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

Tracks 1 and 2 sit on met1 tracks of the block's routing grid (0.17 um plus a multiple of 0.34 um), so the router can drop an mcon on a pin there. The p strip starts 0.235 um above track 2, since a poly contact must keep that far from p diffusion, and its gate end caps must keep half the poly spacing from the row above. ``Tracks`` refuses widths that break either.

Two contacts of one net on the same side that are not neighbours are joined by met1 at contact height, just inside the rails.

Columns
-------

The columns are placed left to right from the rules. The gap between two gates is the contacted or the plain one, widened where the poly contacts, bridges and li1 straps on the two columns would come too close. Poly features on tracks 1 and 2 are spaced as if they stood on one track, because their pads are closer in height than the poly spacing.

When one strip lacks a device (a planted fault), the strips are aligned by their gate nets and the column of the missing device carries poly only on the other side, so the cell still builds and still matches its CDL.

sarail__th22_1
--------------

The cell is the static TH22 of the architecture, section 1: a set stack A·B and a hold-1 network Z·(A+B) pull the storage node X_Z low, their duals pull it high, and an inverter of two fingers drives Z. Both strips read, left to right, Z, B, A, A, B and the two inverter fingers, which is one Euler path through each network.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - A
     - the two A columns are joined by a poly bridge on track 2, with the pin's contact between them
   * - B
     - li1 on track 1 from the first B column to the second
   * - X_Z
     - li1 from both X_Z contacts along the jumper tracks to a strap on the first inverter column, whose poly contact is on track 2. A poly bridge on track 1 joins the two inverter columns.
   * - Z
     - met1 from the Z gate's contact on track 2 over the top of the channel to a met1 strap joining the n and p output contacts
   * - n_hold, p_hold
     - met1 at contact height between their two contacts

The cell is 8 sites wide (3.68 um by 2.72 um), the size of the kit's ``sky130_fd_sc_hd__maj3_1``. ``signoff run`` passes its drc, abutment, lvs, pex, lef and original checks.
