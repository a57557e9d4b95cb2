<!-- written by python -m sarail.views.datasheet -->
# sarail__th22_1

A two-input C-element (TH22) with a static hold network, twelve transistors on 8 sites. Z rises once A and B are both high and falls once both are low. X_Z, the storage node, is the input of the output inverter.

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

10.0096 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B | 153.4 | 303.4 | 100.4 |
| A to Z fall, when !B | 263.8 | 420.7 | 181.0 |
| B to Z rise, when A | 160.3 | 318.1 | 103.9 |
| B to Z fall, when !A | 267.2 | 428.5 | 181.9 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B | 11.9 | 9.7 | 13.7 |
| A to Z fall, when !B | 23.9 | 18.6 | 29.1 |
| B to Z rise, when A | 13.0 | 10.6 | 15.1 |
| B to Z fall, when !A | 24.2 | 19.0 | 29.1 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 4.88, ss_125C_1v60 30.74, ff_n40C_1v95 13.45.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 34.1 | 20.8 | 49.9 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
