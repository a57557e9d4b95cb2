<!-- written by python -m sarail.views.datasheet -->
# sarail__th22_2

A two-input C-element (TH22) with the hold network of sarail__th22_1 and four fingers a side in the output inverter, for twice the drive. Z rises once A and B are both high and falls once both are low. X_Z, the storage node, is the input of the output inverter.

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
| A | input | 2.93 |
| B | input | 3.54 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

12.5120 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B | 166.3 | 341.5 | 106.5 |
| A to Z fall, when !B | 321.9 | 513.0 | 219.5 |
| B to Z rise, when A | 173.6 | 357.2 | 110.0 |
| B to Z fall, when !A | 327.5 | 522.8 | 222.1 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B | 18.8 | 15.3 | 22.1 |
| A to Z fall, when !B | 31.3 | 23.8 | 40.8 |
| B to Z rise, when A | 20.0 | 16.2 | 23.5 |
| B to Z fall, when !A | 31.7 | 24.2 | 41.0 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 7.54, ss_125C_1v60 44.44, ff_n40C_1v95 20.76.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 34.1 | 20.8 | 49.9 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
