<!-- written by python -m sarail.views.datasheet -->
# sarail__th22n_1

A two-input C-element (TH22) with an active-high reset to 0. The output stage is a NOR of X_Z and RST, so RST high forces Z low whatever A and B are. Once RST falls, Z rises at once if A and B are both high, and otherwise holds low until they are. Z rises through the reset pfet in series with the output pfet, so its rise is slower than sarail__th22_1's in the tables below. The cell is 11 sites wide, two more than its first landing, and that area spec row stays pending.

## Function

A held output keeps the value it had before the inputs moved.

| A | B | RST | Z |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | holds |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | holds |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 2.96 |
| B | input | 3.70 |
| RST | input | 2.17 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

13.7632 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th22n_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th22n_1 | 6 |
| sky130_fd_sc_hd__maj3_1 | 6 |

The free tracks of sarail__th22n_1 lie at y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 um.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B&!RST | 253.8 | 387.4 | 190.1 |
| A to Z fall, when !B&!RST | 386.2 | 599.9 | 261.4 |
| B to Z rise, when A&!RST | 257.7 | 391.9 | 192.9 |
| B to Z fall, when !A&!RST | 396.8 | 618.7 | 267.8 |
| RST to Z rise, when A&B | 170.7 | 233.8 | 139.2 |
| RST to Z fall, when A&B | 65.3 | 97.1 | 48.2 |
| RST to Z fall, when (!A&B) \| (A&!B) | 64.7 | 96.3 | 47.8 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B&!RST | 17.7 | 14.5 | 20.3 |
| A to Z fall, when !B&!RST | 27.3 | 21.7 | 32.1 |
| B to Z rise, when A&!RST | 18.4 | 15.0 | 21.1 |
| B to Z fall, when !A&!RST | 28.3 | 22.7 | 33.0 |
| RST to Z rise, when A&B | 16.5 | 13.3 | 19.1 |
| RST to Z fall, when A&B | 3.3 | 3.1 | 3.4 |
| RST to Z fall, when (!A&B) \| (A&!B) | 21.4 | 17.6 | 24.4 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 4.69, ss_125C_1v60 63.17, ff_n40C_1v95 11.81.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 27.0 | 16.1 | 40.9 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
