# sarail

sarail is a SKY130 standard-cell library of null convention logic (NCL) threshold gates and the Python 3.11 package that draws, netlists and checks them. The cells serve the dual-rail round counter of a clock-free AES key expander, and the library is meant to settle which transistor-level incrementer bit that counter should use.

## Set-up

On a fresh machine two commands do everything, including the Python environment in `.venv`:

```
make          # all views of all drawn cells: tech tables, CDL, GDS in build/gds, LEF
make check    # the test command: rebuilt views, pytest, then signoff run whole
```

Python 3.11 must be `python3` (gdsfactory is pinned at 9.45.0, the last release that runs on Python 3.11). The other Python packages are pinned in `constraints.txt`. The kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

The project also needs these tools on the path, as the machine provides them: `signoff`, `magic`, `netgen`, `ngspice` and `klayout`.

## Sign-off

`signoff` is the project's sign-off command, configured in `signoff/sarail.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every cell, bench, spec row and fault of the plan that is not built yet. `make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| sarail__th22_1 | TH22, a two-input C-element, static 12 transistors | 3.68 x 2.72 | drawn, passes drc, abutment, lvs, pex, lef and original |

The rest of the library is planned in the architecture and listed in `signoff/pending`.

## Layout of the repository

| folder | holds |
|---|---|
| sarail/tech | generator and loader of tech/layers.toml and tech/rules.toml |
| sarail/topology | topology loader, function model, switch-level network check, CDL writer |
| sarail/layout | gdsfactory primitives, the row template, Magic LEF writer |
| cells/NAME | topology.toml, layout.py and the generated CDL |
| lef, tech | committed views, equal to the rebuilt ones |
| signoff | sign-off configuration and the pending list |
| doc | design review table and design notes |
| tests | pytest, cases written here, fixtures taken from elsewhere, fault patches |
