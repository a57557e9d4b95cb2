<!-- written by python -m sarail.views.datasheet -->
# sarail__th12_1

A TH12, the OR of a dual-rail pair: a NOR of A and B into the output inverter, with no hold network. Z is high while either input is high.

## Function

| A | B | Z |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 1.80 |
| B | input | 1.61 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

6.2560 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th12_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th12_1 | 0 |
| sky130_fd_sc_hd__or2_1 | 6 |

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when !B | 100.7 | 170.5 | 70.5 |
| A to Z fall, when !B | 205.4 | 333.3 | 140.6 |
| B to Z rise, when !A | 94.4 | 156.7 | 65.9 |
| B to Z fall, when !A | 186.0 | 303.7 | 127.6 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when !B | 9.2 | 7.6 | 10.4 |
| A to Z fall, when !B | 15.1 | 11.9 | 18.5 |
| B to Z rise, when !A | 8.4 | 6.9 | 9.4 |
| B to Z fall, when !A | 13.5 | 10.6 | 16.5 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 2.78, ss_125C_1v60 32.96, ff_n40C_1v95 7.43.

## Invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| invariant errors | 0 | 0 | 0 |
