<!-- written by python -m sarail.views.datasheet -->
# sarail__th22n_1

A two-input C-element (TH22) with an active-high reset to 0. The output stage is a NOR of X_Z and RST, so RST high forces Z low whatever A and B are. Once RST falls, Z rises at once if A and B are both high, and otherwise holds low until they are. Z rises through the reset pfet in series with the two output pfets, so its rise is slower than sarail__th22_1's in the tables below. The TH22 family is to be resized against the kit's C-element.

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
| A | input | 2.93 |
| B | input | 3.45 |
| RST | input | 1.69 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

11.2608 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B&!RST | 256.7 | 451.4 | 175.1 |
| A to Z fall, when !B&!RST | 277.6 | 446.0 | 189.7 |
| B to Z rise, when A&!RST | 262.5 | 463.3 | 177.8 |
| B to Z fall, when !A&!RST | 277.9 | 448.7 | 188.7 |
| RST to Z rise, when A&B | 182.7 | 256.1 | 137.2 |
| RST to Z fall, when A&B | 68.4 | 125.2 | 47.3 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B&!RST | 14.1 | 11.6 | 16.2 |
| A to Z fall, when !B&!RST | 25.8 | 20.0 | 31.4 |
| B to Z rise, when A&!RST | 15.3 | 12.5 | 17.6 |
| B to Z fall, when !A&!RST | 25.9 | 20.2 | 31.2 |
| RST to Z rise, when A&B | 12.9 | 10.2 | 15.2 |
| RST to Z fall, when A&B | 4.4 | 3.8 | 4.8 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 4.83, ss_125C_1v60 38.11, ff_n40C_1v95 13.26.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 34.3 | 20.9 | 50.5 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
