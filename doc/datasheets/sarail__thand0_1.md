<!-- written by python -m sarail.views.datasheet -->
# sarail__thand0_1

A THAND0 with a static hold network, 18 transistors. Z rises once A·B + B·C + A·D holds and falls once all four inputs are low. A and C are the rails of one dual-rail pair and B and D of the other. One series-parallel network pulls X_Z down for the set and hold-1 terms together, and its dual pulls it up. X_Z, the storage node, is the input of the output inverter.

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
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | not legal, both rails of a group high |
| 1 | 1 | 1 | 0 | not legal, both rails of a group high |
| 1 | 1 | 1 | 1 | not legal, both rails of a group high |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 3.10 |
| B | input | 3.18 |
| C | input | 1.63 |
| D | input | 1.62 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

18.7680 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__thand0_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__thand0_1 | 2 |
| sky130_fd_sc_hd__a22o_1 | 6 |

The free tracks of sarail__thand0_1 lie at y = 1.53, 1.87 um.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when (!B&!C&D) \| (B&!C&!D) | 262.0 | 446.4 | 186.8 |
| A to Z fall, when !B&!C&!D | 609.1 | 941.3 | 407.5 |
| B to Z rise, when (!A&C&!D) \| (A&!C&!D) | 216.9 | 349.5 | 159.0 |
| B to Z fall, when !A&!C&!D | 760.0 | 1162.5 | 514.7 |
| C to Z rise, when !A&B&!D | 240.2 | 396.6 | 173.3 |
| C to Z fall, when !A&!B&!D | 526.0 | 816.4 | 348.4 |
| D to Z rise, when A&!B&!C | 241.2 | 406.8 | 174.0 |
| D to Z fall, when !A&!B&!C | 725.6 | 1106.2 | 493.6 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when (!B&!C&D) \| (B&!C&!D) | 22.5 | 18.6 | 25.7 |
| A to Z fall, when !B&!C&!D | 32.5 | 26.2 | 37.8 |
| B to Z rise, when (!A&C&!D) \| (A&!C&!D) | 18.2 | 14.7 | 20.8 |
| B to Z fall, when !A&!C&!D | 36.2 | 29.1 | 42.2 |
| C to Z rise, when !A&B&!D | 21.0 | 16.9 | 24.2 |
| C to Z fall, when !A&!B&!D | 28.7 | 23.2 | 33.3 |
| D to Z rise, when A&!B&!C | 22.8 | 18.7 | 26.0 |
| D to Z fall, when !A&!B&!C | 34.4 | 27.5 | 40.5 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 3.44, ss_125C_1v60 80.69, ff_n40C_1v95 10.00.

## Beside the kit

We put sarail__thand0_1 beside the kit's sky130_fd_sc_hd__a22o_1. The kit has no non-inverting cell of our set function A·B + B·C + A·D, so we take its nearest, the non-inverting AND-OR of four inputs with the same output stage. With A1 = A, A2 = B, B1 = C and B2 = D we compare the product A·B that both share. C and D stay low. B rises, then A rises last and sets both cells. A falls and releases the kit's X, then B falls and releases our Z, so each fall delay runs from the input that releases that cell. A is last to rise because it stands at the ground end of both of our A·B paths.

Each cell has its own supply, two kit inv_1 in series on each input and four inv_1 on its output. The figures are spec figures of the thand0_kit bench on extracted cells, from the same run as the invariants below. The bench does not run at ff. The input capacitance is the charge that the pin takes as it rises, over vdd. Our area is the bounding box of our GDS from the lvs check of that run, and the kit's is the bounding box of sky130_fd_sc_hd__a22o_1 in the kit's sky130_fd_sc_hd.gds. The ratio is our figure over the kit's.

| figure | thand0_1 at tt_025C_1v80 | a22o_1 at tt_025C_1v80 | ratio at tt_025C_1v80 | thand0_1 at ss_125C_1v60 | a22o_1 at ss_125C_1v60 | ratio at ss_125C_1v60 | from |
|---|---|---|---|---|---|---|---|
| area (um2) | 23.296 | 11.520 | 2.022 | 23.296 | 11.520 | 2.022 | lvs check, and the kit's GDS |
| rise delay from A (ps) | 230.9 | 183.1 | 1.261 | 356.1 | 281.8 | 1.264 | thand0_kit bench |
| fall delay from the releasing input (ps) | 794.8 | 180.0 | 4.417 | 1217.3 | 274.1 | 4.441 | thand0_kit bench |
| energy per cycle (fJ) | 95.1 | 65.1 | 1.461 | 76.3 | 52.3 | 1.459 | thand0_kit bench |
| input capacitance of A (fF) | 3.16 | 2.50 | 1.266 | 3.10 | 2.47 | 1.252 | thand0_kit bench |

A ratio above 1.0 means that our cell is larger, slower, costlier or a heavier load than the kit's.

- The ratio is above 1.0 in area (2.022). Its 18 transistors stand on the grid template with one break in the n strip and met1 joins, in 15 sites, where a22o_1 has 10 transistors in seven.
- The ratio is above 1.0 in rise delay from A at tt_025C_1v80 (1.261) and ss_125C_1v60 (1.264). A stands at the ground end of both A·B paths, so it discharges X_Z and the two nodes above it, and X_Z runs the length of a 15-site cell in li1 and met1.
- The ratio is above 1.0 in fall delay from the releasing input at tt_025C_1v80 (4.417) and ss_125C_1v60 (4.441). Our Z falls only after four series pfets of 0.63 um charge X_Z, where a22o_1 charges its inner node through the 1.0 um pfet of A1 in series with two parallel pfets of 1.0 um.
- The ratio is above 1.0 in energy per cycle at tt_025C_1v80 (1.461) and ss_125C_1v60 (1.459). The hold terms add eight transistors to the ten of a22o_1, and the wires of a 15-site cell switch with them.
- The ratio is above 1.0 in input capacitance of A at tt_025C_1v80 (1.266) and ss_125C_1v60 (1.252). A drives two nfets of 0.42 um and two pfets of 0.63 um, where the A1 of a22o_1 drives one nfet of 0.65 um and one pfet of 1.0 um.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 17.2 | 10.6 | 25.3 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
