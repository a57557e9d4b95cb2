<!-- written by python -m sarail.views.datasheet -->
# sarail__th22d_1

A two-input C-element (TH22) with an active-high reset to 1. RST high pulls the storage node X_Z low and cuts its pull-up, so Z goes high whatever A and B are. Once RST falls, Z falls at once if A and B are both low, and otherwise holds high until they are. The reset pfet sits in series with the pull-up network, so its hold margin is the lowest of the library.

## Function

A held output keeps the value it had before the inputs moved.

| A | B | RST | Z |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | holds |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | holds |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

Capacitance is read from lib/sarail__tt_025C_1v80.lib.

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 2.89 |
| B | input | 3.85 |
| RST | input | 1.75 |
| Z | output |  |
| VGND | ground |  |
| VNB | pwell |  |
| VPB | nwell |  |
| VPWR | power |  |

## Area

13.7632 um2, the LEF size, as lib/sarail__tt_025C_1v80.lib states it.

## Delay and energy

Each figure is read from lib/sarail__CORNER.lib, written by `make models` from the extracted netlist, at an input slew of 53.1 ps and a load of 3.4 fF. The delay is the slowest side state's, and the energy is internal, less leakage and the load's C VDD^2.

| arc | tt_025C_1v80 (ps) | ss_125C_1v60 (ps) | ff_n40C_1v95 (ps) |
|---|---|---|---|
| A to Z rise, when B&!RST | 170.0 | 337.1 | 111.0 |
| A to Z fall, when !B&!RST | 414.1 | 672.9 | 276.8 |
| B to Z rise, when A&!RST | 176.5 | 351.1 | 114.0 |
| B to Z fall, when !A&!RST | 412.4 | 675.6 | 272.0 |
| RST to Z rise, when !A&!B | 147.5 | 261.4 | 102.8 |
| RST to Z fall, when !A&!B | 464.1 | 744.7 | 314.4 |

| arc | tt_025C_1v80 (fJ) | ss_125C_1v60 (fJ) | ff_n40C_1v95 (fJ) |
|---|---|---|---|
| A to Z rise, when B&!RST | 14.3 | 11.7 | 16.7 |
| A to Z fall, when !B&!RST | 27.6 | 21.4 | 34.3 |
| B to Z rise, when A&!RST | 14.7 | 11.9 | 17.1 |
| B to Z fall, when !A&!RST | 29.2 | 22.8 | 35.8 |
| RST to Z rise, when !A&!B | 21.1 | 17.1 | 24.5 |
| RST to Z fall, when !A&!B | 29.1 | 22.6 | 36.2 |

Mean leakage over the static states, from the same files, in pW: tt_025C_1v80 4.59, ss_125C_1v60 36.64, ff_n40C_1v95 12.53.

## Hold margin and invariants

These are spec figures of the last whole `signoff run signoff/sarail.toml`, kept in doc/datasheets/spec_values.csv.

| figure | tt_025C_1v80 | ss_125C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| hold margin (uA) | 22.8 | 13.9 | 33.8 |
| invariant errors | 0 | 0 | 0 |
| partial-NULL errors | 0 | 0 | 0 |
