<!-- written by python -m sarail.views.datasheet -->
# sarail__th44_1

A four-input C-element (TH44) with a static hold network. Z rises once A, B, C and D are all high and falls once all four are low. X_Z, the storage node, is the input of the output inverter.

## Function

A held output keeps the value it had before the inputs moved.

| A | B | C | D | Z |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | holds |
| 0 | 0 | 1 | 0 | holds |
| 0 | 0 | 1 | 1 | holds |
| 0 | 1 | 0 | 0 | holds |
| 0 | 1 | 0 | 1 | holds |
| 0 | 1 | 1 | 0 | holds |
| 0 | 1 | 1 | 1 | holds |
| 1 | 0 | 0 | 0 | holds |
| 1 | 0 | 0 | 1 | holds |
| 1 | 0 | 1 | 0 | holds |
| 1 | 0 | 1 | 1 | holds |
| 1 | 1 | 0 | 0 | holds |
| 1 | 1 | 0 | 1 | holds |
| 1 | 1 | 1 | 0 | holds |
| 1 | 1 | 1 | 1 | 1 |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 2.84 |
| B | input | 3.21 |
| C | input | 3.38 |
| D | input | 3.25 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

15.0144 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th44_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th44_1 | 0 |
| sky130_fd_sc_hd__and4_1 | 6 |

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B&C&D | 233.9 | 534.0 | 136.7 |
| A to Z fall, when !B&!C&!D | 530.1 | 848.3 | 354.8 |
| B to Z rise, when A&C&D | 232.0 | 529.4 | 135.9 |
| B to Z fall, when !A&!C&!D | 528.1 | 837.3 | 354.5 |
| C to Z rise, when A&B&D | 232.2 | 525.1 | 137.3 |
| C to Z fall, when !A&!B&!D | 510.8 | 801.5 | 343.8 |
| D to Z rise, when A&B&C | 233.7 | 533.9 | 137.2 |
| D to Z fall, when !A&!B&!C | 476.4 | 776.3 | 311.3 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B&C&D | 12.6 | 10.4 | 14.6 |
| A to Z fall, when !B&!C&!D | 26.4 | 20.2 | 33.4 |
| B to Z rise, when A&C&D | 12.7 | 10.1 | 15.0 |
| B to Z fall, when !A&!C&!D | 25.7 | 19.4 | 32.6 |
| C to Z rise, when A&B&D | 12.6 | 9.8 | 15.0 |
| C to Z fall, when !A&!B&!D | 25.6 | 19.2 | 32.6 |
| D to Z rise, when A&B&C | 13.7 | 11.2 | 15.9 |
| D to Z fall, when !A&!B&!C | 24.7 | 19.1 | 31.0 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 4.72, ss_125C_1v60 34.60, ff_n40C_1v95 12.97.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 34.1 | 20.8 | 49.9 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
