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

sarail__th22_2
--------------

The cell is ``sarail__th22_1`` with an output inverter of four fingers, for twice the drive. Both strips read Z, B, A, A, B and the four inverter fingers, th22_1's Euler path with two more fingers.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - A, B
     - as in ``sarail__th22_1``
   * - X_Z
     - li1 from both X_Z contacts along the jumper tracks to a strap on the first inverter column, whose poly contact is on track 2. A poly bridge on track 1 joins the four fingers.
   * - Z
     - met1 from the Z gate's contact on track 2 over the channel to a strap on the first n and p output contacts, and a met1 jumper on each side to the second output contact
   * - n_hold, p_hold
     - met1 at contact height between their two contacts

The cell is 10 sites wide (4.60 um by 2.72 um).

sarail__th22d_1
---------------

The cell is th22_1's network with a reset to 1. MN_RESET pulls X_Z low, and MP_RESET feeds the whole pull-up network through p_top, so nothing fights the reset. The n strip reads A, A, B, RST, X_Z, X_Z, B, Z and the p strip Z, B, A, A, B, RST, X_Z, X_Z. The strips are shifted by two columns, so the Z and B gates of the hold-0 network stand alone at the left and those of the hold-1 network at the right. No order of these devices fits in fewer than ten columns.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - A
     - a poly bridge on track 1 between the two A columns, with the pin's contact between them
   * - B
     - li1 on track 2 from the lone B column at the left over the middle B column to the lone B column at the right
   * - RST
     - a poly contact on track 1, with li1 run left along track 1 to the met1 track at x = 2.55 um
   * - X_Z
     - the p contact drops along the left edge to the n jumper track, which passes the n contact left of RST. A riser between the RST contact and the Z strap climbs to track 1, which carries the inverter's contact and runs to the n contact at the strip's right end. A poly bridge on track 1 joins the fingers.
   * - Z
     - the left Z gate takes its contact below its column and climbs in met1 to a band under the p jumper that runs to the strap. The strap leaves the n output contact in li1, takes an mcon above the n_hold jumper and lands in met1 on the p output contact. The right Z gate's contact on track 2 reaches the p output contact in li1 along the p jumper track, and carries the pin.
   * - n_hold
     - a thin met1 jumper at contact height, so that the strap's mcon fits above it
   * - p_hold, p_top
     - met1 at contact height for p_hold, li1 on the p jumper track for p_top

The cell is 11 sites wide (5.06 um by 2.72 um). The well labels sit over the n strip, so that VNB carries the p-well rather than only its label square.

sarail__th22n_1
---------------

The cell is ``sarail__th22_1`` with an output stage that resets. A NOR of X_Z and RST drives Z. MN_RESET pulls Z low beside the two MN_OUT fingers, and MP_RESET feeds the two MP_OUT fingers from VPWR through p_out, so nothing fights the reset. Both strips keep th22_1's order for the set and hold networks and add the stage at the right. They read Z, B, A, A, B, RST and the two inverter fingers. On the p strip, p_out lies on both sides of the fingers with Z between them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - A, B
     - as in ``sarail__th22_1``
   * - RST
     - poly contact on track 1, with li1 along track 1 to the met1 grid line at x = 2.89 um
   * - X_Z
     - li1 from the n contact along the n jumper track to a strap on the second inverter column, whose poly contact is on track 2. From the p contact it runs along the p jumper track to the gap between B and RST, then down to track 2 and along it to the same contact. A poly bridge on track 2 joins the two inverter columns.
   * - p_out
     - li1 along the p jumper track between its two contacts, under the Z contact
   * - Z
     - met1 from the Z gate's contact on track 2 over the channel to an mcon on the p output contact, and from there a met1 strap down to a met1 jumper that joins the two n output contacts
   * - n_hold, p_hold
     - met1 at contact height between their two contacts

The cell is 9 sites wide (4.14 um by 2.72 um). Its eight columns need at least 3.78 um, so 8 sites cannot hold them.

sarail__th12_1
--------------

A NOR of A and B drives X_Z, and an inverter of two fingers drives Z. X_Z holds no state here, but it keeps its label so that the benches reach the inverter input by the same name as in the other cells. Both strips read B, A and the two inverter fingers.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - B
     - a poly contact on track 1 of its column
   * - A
     - a poly contact on track 2, whose li1 runs left until an mcon fits on a routing track
   * - X_Z
     - the n contact between B and A and the p contact at the left end climb to the jumper tracks, which run right to an li1 strap on the second inverter finger. That finger carries the poly contact on track 2, and a bridge on track 1 joins the first finger. The contact sits on the second finger so that A's contact faces only a bridge.
   * - Z
     - a met1 strap joins the n and p output contacts

The cell is 5 sites wide (2.30 um by 2.72 um).

sarail__th44_1
--------------

The cell is the static TH44: a four-high set stack, a hold-1 network of Z in series with A to D in parallel, their duals, and an inverter of two fingers. Both strips read C, B, A, A, B, C, D, Z, D and the two inverter fingers.

We chose this order over Z, D, C, B, A, A, B, C, D. In that order X_Z and the four inputs all cross the middle of the cell, and two inputs would need met1 lines over other inputs' pins. Here the inputs sit in two groups apart from X_Z, and every input is on li1.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - A
     - a poly bridge on track 2 with the pin's contact between the two columns
   * - B
     - li1 on track 1 between its contacts
   * - C
     - contacts on track 2 that climb by li1 straps to the p jumper track, which passes over A and B
   * - D
     - li1 on track 1 under the Z gate's contact
   * - X_Z
     - the n and p contacts between D and Z reach the jumper tracks, which run to a strap on the second inverter finger (contact on track 2, bridge on track 1), as in ``sarail__th12_1``
   * - Z
     - met1 from the Z gate's contact on track 2 to a band on the met1 routing track at y = 1.87 um, then to the output strap. The band is Z's access, since the strap lies between two vertical tracks.
   * - n_hold, p_hold
     - met1 at contact height joining three contacts each

The cell is 12 sites wide (5.52 um by 2.72 um). Its eleven columns need 5.12 um at the plain spacings, so 11 sites cannot hold them.

The register cells added a few canvas methods and options. ``PadPlan.keep`` holds a column a given distance from the one before it, ``draw_frame(well_label_x=...)`` moves the well labels, ``gate_contact_outside`` contacts a one-sided column beyond the strip it lacks, and a thin ``jumper`` leaves room for another net's mcon. ``tie_rails``, ``joined_pin``, ``bridged_pin`` and ``storage_to_inverter`` draw the rail ties, the two input pins and the X_Z route that several cells share. ``routing_track`` gives the met1 routing track nearest a coordinate, or the nearest at or below it, and ``reach_track`` runs li1 along a poly-contact track until an mcon fits on a routing track.
