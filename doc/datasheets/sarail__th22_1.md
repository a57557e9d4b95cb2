<!-- written by python -m sarail.views.datasheet -->
# sarail__th22_1

A two-input C-element (TH22) with a static hold network, 14 transistors on 9 sites. Z rises once A and B are both high and falls once both are low. X_Z, the storage node, is the input of the output inverter. The hold networks are split into the branches Z·A and Z·B and their duals, so that li1 and poly carry every inner net and met1 carries only the rails. Against the kit's C-element below, this costs energy at both corners and rise and fall at tt: the split network puts three drains on X_Z and four gates on Z, and the li1 wires of the nine-site cell are long. The cell also misses the area of the kit's maj3_1 (11.261 against 10.010 um2). Those spec rows stay pending.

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
| A to Z rise, when B | 178.8 | 280.6 | 134.1 |
| A to Z fall, when !B | 376.5 | 584.0 | 255.1 |
| B to Z rise, when A | 183.4 | 286.4 | 137.4 |
| B to Z fall, when !A | 390.1 | 607.6 | 263.4 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B | 15.8 | 12.8 | 18.1 |
| A to Z fall, when !B | 26.9 | 21.5 | 31.6 |
| B to Z rise, when A | 16.5 | 13.4 | 19.0 |
| B to Z fall, when !A | 28.0 | 22.5 | 32.5 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 5.73, ss_125C_1v60 60.30, ff_n40C_1v95 13.63.

## Against the kit

These are spec figures of the c_element_kit bench in the same run. The bench puts the extracted cell beside the kit's C-element, an extracted sky130_fd_sc_hd__maj3_1 with X fed back to C. Each input of both is driven by two kit inv_1 in series and each output drives four inv_1. B switches last, and each cell has its own supply. The ratio is our figure over the kit's, and the spec allows at most 1.0. The bench does not run at ff.

| figure | th22_1 at tt_025C_1v80 | kit at tt_025C_1v80 | ratio at tt_025C_1v80 | th22_1 at ss_125C_1v60 | kit at ss_125C_1v60 | ratio at ss_125C_1v60 |
|---|---|---|---|---|---|---|
| rise delay from B (ps) | 240.7 | 236.4 | 1.018 | 367.7 | 370.9 | 0.991 |
| fall delay from B (ps) | 416.4 | 394.0 | 1.057 | 654.7 | 663.8 | 0.986 |
| energy per cycle (fJ) | 77.1 | 71.7 | 1.076 | 61.2 | 56.6 | 1.081 |

The ratio is above 1.0 in rise delay from B at tt_025C_1v80 (1.018), in fall delay from B at tt_025C_1v80 (1.057), and in energy per cycle at tt_025C_1v80 (1.076) and ss_125C_1v60 (1.081). There sarail__th22_1 misses the spec.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 26.9 | 16.0 | 40.6 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
