<!-- written by python -m sarail.views.datasheet -->
# sarail__th24comp_1

A TH24COMP with a static hold network, 18 transistors. Z rises once (A+B)(C+D) holds, that is once A or B and C or D are high, and falls once all four are low. A and C are the rails of one dual-rail pair and B and D of the other. The hold networks share the set and release networks' C and D through a Z-gated device beside A and B. X_Z, the storage node, is the input of the output inverter.

## Function

A held output keeps the value it had before the inputs moved.

| A | B | C | D | Z |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | holds |
| 0 | 0 | 1 | 0 | holds |
| 0 | 0 | 1 | 1 | holds |
| 0 | 1 | 0 | 0 | holds |
| 0 | 1 | 0 | 1 | not legal, both rails of a group high |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | not legal, both rails of a group high |
| 1 | 0 | 0 | 0 | holds |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | not legal, both rails of a group high |
| 1 | 0 | 1 | 1 | not legal, both rails of a group high |
| 1 | 1 | 0 | 0 | holds |
| 1 | 1 | 0 | 1 | not legal, both rails of a group high |
| 1 | 1 | 1 | 0 | not legal, both rails of a group high |
| 1 | 1 | 1 | 1 | not legal, both rails of a group high |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 3.27 |
| B | input | 3.66 |
| C | input | 1.60 |
| D | input | 1.61 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

20.0192 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th24comp_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th24comp_1 | 0 |
| sky130_fd_sc_hd__o22a_1 | 6 |

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when !B&!C&D | 222.9 | 363.8 | 162.5 |
| A to Z fall, when !B&!C&!D | 737.5 | 1128.0 | 497.8 |
| B to Z rise, when !A&C&!D | 227.9 | 373.6 | 165.8 |
| B to Z fall, when !A&!C&!D | 737.2 | 1130.5 | 496.7 |
| C to Z rise, when !A&B&!D | 244.5 | 407.8 | 175.7 |
| C to Z fall, when !A&!B&!D | 621.1 | 958.4 | 415.6 |
| D to Z rise, when A&!B&!C | 243.2 | 404.5 | 174.9 |
| D to Z fall, when !A&!B&!C | 564.3 | 873.0 | 375.2 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when !B&!C&D | 16.9 | 13.7 | 19.3 |
| A to Z fall, when !B&!C&!D | 38.8 | 31.2 | 45.2 |
| B to Z rise, when !A&C&!D | 16.7 | 13.6 | 19.0 |
| B to Z fall, when !A&!C&!D | 38.4 | 31.0 | 44.5 |
| C to Z rise, when !A&B&!D | 19.6 | 15.9 | 22.6 |
| C to Z fall, when !A&!B&!D | 31.3 | 25.3 | 36.3 |
| D to Z rise, when A&!B&!C | 19.7 | 15.9 | 22.8 |
| D to Z fall, when !A&!B&!C | 30.2 | 24.5 | 34.9 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 3.39, ss_125C_1v60 81.08, ff_n40C_1v95 9.97.

## Beside the kit

We put sarail__th24comp_1 beside the kit's sky130_fd_sc_hd__o22a_1. With A1 = A, A2 = B, B1 = C and B2 = D, o22a_1 gives X = (A+B)(C+D). B and C stay low. A rises, then D rises last and sets both cells. D falls and releases the kit's X, then A falls and releases our Z, so each fall delay runs from the input that releases that cell. D sits at the ground end of our set stack and A at the VPWR end of our release stack.

Each cell has its own supply, two kit inv_1 in series on each input and four inv_1 on its output. The figures are spec figures of the th24comp_kit bench on extracted cells, from the same run as the invariants below. The bench does not run at ff. The input capacitance is the charge that the pin takes as it rises, over vdd. Our area is the bounding box of our GDS from the lvs check of that run, and the kit's is the bounding box of sky130_fd_sc_hd__o22a_1 in the kit's sky130_fd_sc_hd.gds. The ratio is our figure over the kit's.

| figure | th24comp_1 at tt_025C_1v80 | o22a_1 at tt_025C_1v80 | ratio at tt_025C_1v80 | th24comp_1 at ss_125C_1v60 | o22a_1 at ss_125C_1v60 | ratio at ss_125C_1v60 | from |
|---|---|---|---|---|---|---|---|
| area (um2) | 24.768 | 11.520 | 2.150 | 24.768 | 11.520 | 2.150 | lvs check, and the kit's GDS |
| rise delay from D (ps) | 293.1 | 166.5 | 1.760 | 478.0 | 250.6 | 1.907 | th24comp_kit bench |
| fall delay from the releasing input (ps) | 772.4 | 176.2 | 4.383 | 1183.1 | 272.3 | 4.345 | th24comp_kit bench |
| energy per cycle (fJ) | 97.2 | 59.2 | 1.643 | 78.0 | 47.2 | 1.652 | th24comp_kit bench |
| input capacitance of D (fF) | 1.63 | 2.49 | 0.653 | 1.60 | 2.47 | 0.647 | th24comp_kit bench |

A ratio above 1.0 means that our cell is larger, slower, costlier or a heavier load than the kit's.

- The ratio is above 1.0 in area (2.150). Its 18 transistors stand on the grid template with one break in the n strip and met1 joins, in 16 sites, where o22a_1 has 10 transistors in seven.
- The ratio is above 1.0 in rise delay from D at tt_025C_1v80 (1.760) and ss_125C_1v60 (1.907). D discharges X_Z through the set stack, whose inner node also carries A, B and the Z-gated nfet beside them, and X_Z runs the length of a 16-site cell in li1 and met1.
- The ratio is above 1.0 in fall delay from the releasing input at tt_025C_1v80 (4.383) and ss_125C_1v60 (4.345). Our Z falls only after four series pfets of 0.63 um charge X_Z, where o22a_1 charges its inner node through two series pfets of 1.0 um.
- The ratio is above 1.0 in energy per cycle at tt_025C_1v80 (1.643) and ss_125C_1v60 (1.652). The hold networks add eight transistors to the ten of o22a_1, and the wires of a 16-site cell switch with them.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 22.8 | 14.1 | 33.5 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
