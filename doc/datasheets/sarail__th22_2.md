<!-- written by python -m sarail.views.datasheet -->
# sarail__th22_2

A two-input C-element (TH22) with the hold network of sarail__th22_1 and an output inverter of two fingers a side, for twice the drive. Z rises once A and B are both high and falls once both are low. X_Z, the storage node, is the input of the output inverter.

## Function

A held output keeps the value it had before the inputs moved.

| A | B | Z |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | holds |
| 1 | 0 | holds |
| 1 | 1 | 1 |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 3.60 |
| B | input | 3.60 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

12.5120 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th22_2.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th22_2 | 6 |
| sky130_fd_sc_hd__maj3_2 | 6 |

The free tracks of sarail__th22_2 lie at y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 um.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B | 173.0 | 280.6 | 123.5 |
| A to Z fall, when !B | 439.4 | 682.5 | 296.4 |
| B to Z rise, when A | 173.1 | 278.3 | 123.9 |
| B to Z fall, when !A | 439.1 | 681.8 | 296.4 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B | 20.3 | 16.5 | 23.5 |
| A to Z fall, when !B | 32.5 | 25.9 | 38.6 |
| B to Z rise, when A | 21.3 | 17.3 | 24.7 |
| B to Z fall, when !A | 31.9 | 25.5 | 37.7 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 7.18, ss_125C_1v60 60.69, ff_n40C_1v95 18.47.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 26.9 | 16.0 | 40.6 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
