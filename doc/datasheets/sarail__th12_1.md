<!-- written by python -m sarail.views.datasheet -->
# sarail__th12_1

A TH12, the OR of a dual-rail pair: a NOR of A and B into the output inverter, with no hold network. Z is high while either input is high. The cell has the area of the kit's or2_1 and uses met1 only for its rails. Its NOR is sized so that it rises, falls and spends energy a little below or2_1 in the bench below, and its inputs load their drivers a little more.

## Function

| A | B | Z |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | not legal, both rails of a group high |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 1.74 |
| B | input | 1.67 |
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
| sarail__th12_1 | 6 |
| sky130_fd_sc_hd__or2_1 | 6 |

The free tracks of sarail__th12_1 lie at y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 um.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when !B | 98.5 | 141.6 | 77.6 |
| A to Z fall, when !B | 242.2 | 391.8 | 165.8 |
| B to Z rise, when !A | 94.6 | 135.4 | 75.0 |
| B to Z fall, when !A | 223.3 | 361.2 | 153.5 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when !B | 7.4 | 6.2 | 8.0 |
| A to Z fall, when !B | 13.0 | 10.5 | 15.2 |
| B to Z rise, when !A | 6.8 | 5.7 | 7.4 |
| B to Z fall, when !A | 11.9 | 9.6 | 13.8 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 2.43, ss_125C_1v60 43.45, ff_n40C_1v95 6.20.

## Beside the kit

We put sarail__th12_1 beside the kit's sky130_fd_sc_hd__or2_1. A toggles while B stays low.

Each cell has its own supply, two kit inv_1 in series on each input and four inv_1 on its output. The figures are spec figures of the or_kit bench on extracted cells, from the same run as the invariants below. The bench does not run at ff. The ratio is our figure over the kit's.

| figure | th12_1 at tt_025C_1v80 | or2_1 at tt_025C_1v80 | ratio at tt_025C_1v80 | th12_1 at ss_125C_1v60 | or2_1 at ss_125C_1v60 | ratio at ss_125C_1v60 | from |
|---|---|---|---|---|---|---|---|
| rise delay from A (ps) | 140.7 | 142.7 | 0.986 | 201.7 | 208.3 | 0.968 | or_kit bench |
| fall delay from A (ps) | 260.7 | 268.8 | 0.970 | 431.1 | 453.8 | 0.950 | or_kit bench |
| energy per cycle (fJ) | 52.6 | 53.0 | 0.992 | 41.7 | 42.0 | 0.993 | or_kit bench |

## Invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| invariant errors | 0 | 0 | 0 |
