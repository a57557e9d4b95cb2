<!-- written by python -m sarail.views.datasheet -->
# sarail__th22d_1

A two-input C-element (TH22) with an active-high reset to 1. RST high pulls the storage node X_Z low and cuts the whole pull-up network from it, so Z goes high whatever A and B are. Once RST falls, Z falls at once if A and B are both low, and otherwise holds high until they are. The reset pfet sits in series with the pull-up network, so its hold margin is the lowest of the TH22 cells.

## Function

A held output keeps the value it had before the inputs moved.

| A | B | RST | Z |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | holds |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | holds |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 2.94 |
| B | input | 3.71 |
| RST | input | 2.19 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

13.7632 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th22d_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th22d_1 | 6 |
| sky130_fd_sc_hd__maj3_1 | 6 |

The free tracks of sarail__th22d_1 lie at y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 um.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B&!RST | 190.5 | 302.3 | 141.8 |
| A to Z fall, when !B&!RST | 503.0 | 779.6 | 342.4 |
| B to Z rise, when A&!RST | 195.2 | 308.0 | 145.3 |
| B to Z fall, when !A&!RST | 533.7 | 829.6 | 361.7 |
| RST to Z rise, when !A&!B | 132.9 | 189.7 | 106.7 |
| RST to Z rise, when (!A&B) \| (A&!B) | 137.6 | 198.4 | 109.6 |
| RST to Z fall, when !A&!B | 416.2 | 646.7 | 281.6 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B&!RST | 17.5 | 14.3 | 20.2 |
| A to Z fall, when !B&!RST | 29.2 | 23.3 | 34.3 |
| B to Z rise, when A&!RST | 18.4 | 15.0 | 21.2 |
| B to Z fall, when !A&!RST | 30.3 | 24.4 | 35.4 |
| RST to Z rise, when !A&!B | 13.5 | 11.0 | 15.3 |
| RST to Z rise, when (!A&B) \| (A&!B) | 14.1 | 11.4 | 15.9 |
| RST to Z fall, when !A&!B | 25.2 | 20.3 | 29.3 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 2.23, ss_125C_1v60 63.59, ff_n40C_1v95 6.92.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 21.0 | 12.8 | 31.1 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
