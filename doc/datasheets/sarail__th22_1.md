<!-- written by python -m sarail.views.datasheet -->
# sarail__th22_1

A two-input C-element (TH22) with a static hold network, 14 transistors on 9 sites. Z rises once A and B are both high and falls once both are low. X_Z, the storage node, is the input of the output inverter. The hold networks are split into the branches Z·A and Z·B and their duals, so that li1 and poly carry every inner net and met1 carries only the rails.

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
| A | input | 2.95 |
| B | input | 3.77 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

11.2608 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Routing

A horizontal met1 routing track is free when a minimum-width met1 wire on it, across the whole cell, keeps the met1 spacing from every met1 shape of the cell, rails included. `python -m sarail.layout.tracks` counts them in lef/sarail__th22_1.lef, and in the kit's sky130_fd_sc_hd.lef for the nearest kit cell.

| cell | free met1 tracks |
|---|---|
| sarail__th22_1 | 6 |
| sky130_fd_sc_hd__maj3_1 | 6 |

The free tracks of sarail__th22_1 lie at y = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 um.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B | 178.8 | 280.8 | 134.1 |
| A to Z fall, when !B | 376.8 | 584.6 | 255.3 |
| B to Z rise, when A | 183.4 | 286.4 | 137.4 |
| B to Z fall, when !A | 390.1 | 607.6 | 263.4 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B | 15.7 | 12.8 | 18.1 |
| A to Z fall, when !B | 26.9 | 21.5 | 31.5 |
| B to Z rise, when A | 16.5 | 13.4 | 18.9 |
| B to Z fall, when !A | 27.9 | 22.5 | 32.5 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 5.73, ss_125C_1v60 60.30, ff_n40C_1v95 13.63.

## Beside the kit

We put sarail__th22_1 beside the kit's sky130_fd_sc_hd__maj3_1. Its X is fed back to C, which makes it a C-element. B switches last in both directions.

Each cell has its own supply, two kit inv_1 in series on each input and four inv_1 on its output. The figures are spec figures of the c_element_kit bench on extracted cells, from the same run as the invariants below. The bench does not run at ff. The input capacitance is the charge that the pin takes as it rises, over vdd. Our area is the bounding box of our GDS from the lvs check of that run, and the kit's is the bounding box of sky130_fd_sc_hd__maj3_1 in the kit's sky130_fd_sc_hd.gds. The ratio is our figure over the kit's.

| figure | th22_1 at tt_025C_1v80 | maj3_1 at tt_025C_1v80 | ratio at tt_025C_1v80 | th22_1 at ss_125C_1v60 | maj3_1 at ss_125C_1v60 | ratio at ss_125C_1v60 | from |
|---|---|---|---|---|---|---|---|
| area (um2) | 14.464 | 12.992 | 1.113 | 14.464 | 12.992 | 1.113 | lvs check, and the kit's GDS |
| rise delay from B (ps) | 240.7 | 236.4 | 1.018 | 367.7 | 370.9 | 0.991 | c_element_kit bench |
| fall delay from B (ps) | 416.4 | 394.0 | 1.057 | 654.7 | 663.8 | 0.986 | c_element_kit bench |
| energy per cycle (fJ) | 77.1 | 71.7 | 1.076 | 61.2 | 56.6 | 1.081 | c_element_kit bench |
| input capacitance of B (fF) | 3.77 | 2.86 | 1.319 | 3.70 | 2.78 | 1.330 | c_element_kit bench |

A ratio above 1.0 means that our cell is larger, slower, costlier or a heavier load than the kit's.

- The ratio is above 1.0 in area (1.113). Drawn with li1 and poly for every inner net, its 14 transistors need nine sites, where maj3_1 has 14 in eight.
- The ratio is above 1.0 in rise delay from B at tt_025C_1v80 (1.018), in fall delay from B at tt_025C_1v80 (1.057), and in energy per cycle at tt_025C_1v80 (1.076) and ss_125C_1v60 (1.081). The split hold network puts three drains on X_Z and four gates on Z, and the li1 wires of the nine-site cell are long.
- The ratio is above 1.0 in input capacitance of B at tt_025C_1v80 (1.319) and ss_125C_1v60 (1.330). B drives four gates of 0.5 um, where the B of maj3_1 drives four of 0.42 um.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 26.9 | 16.0 | 40.6 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
