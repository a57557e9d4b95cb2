# sarail

sarail is a SKY130 standard-cell library of null convention logic (NCL) threshold gates and the Python 3.11 package that draws, netlists and checks them. The cells serve the dual-rail round counter of a clock-free AES key expander, and the library is meant to settle which transistor-level incrementer bit that counter should use.

## Set-up

On a fresh machine two commands do everything, including the Python environment in `.venv`:

```
make          # all views of all drawn cells: tech tables, CDL, stimulus sets, GDS in build/gds, LEF, Liberty, Verilog
make check    # the test command: rebuilt views and models, the routed block, pytest, signoff run whole, then the implant check
```

Two more targets serve the documents. `make datasheets` writes `doc/datasheets/` from the Liberty and the spec figures of the last whole sign-off run, and refuses a run whose verdict is not SIGNOFF PASS or SIGNOFF OPEN or that left checks out. `make char-timing` times the characteriser against one ngspice process per grid point (doc/characterisation.rst).

Python 3.11 must be `python3` (gdsfactory is pinned at 9.45.0, the last release that runs on Python 3.11). The other Python packages are pinned in `constraints.txt`, which `make constraints` writes from the venv. The kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

The project also needs these tools on the path, as the machine provides them: `signoff`, `magic`, `netgen`, `ngspice`, `klayout`, `iverilog` with `vvp`, and OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) for `make block`. The sign-off benches run with `python3` from the path, which must be 3.11 or later and needs no package.

## Sign-off

`signoff` is the project's sign-off command, configured in `signoff/sarail.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every cell, bench, spec row and fault of the plan that is not built yet. `make check` runs `signoff run signoff/sarail.toml` itself, and the command's exit status decides, 0 for `SIGNOFF PASS` and `SIGNOFF OPEN` and non-zero for `SIGNOFF FAIL` and `SIGNOFF ERROR`.

The kit's KLayout deck has no rule for the enclosure of diffusion by the n and p implants (nsd.5a and psd.5a), so `signoff` does not judge it. `make implants`, the last stage of `make check`, checks it on every cell, on the array of the last whole sign-off run's abutment check and on the routed block. A miss it finds must be listed in `signoff/known_issues`, which CI prints after the pending list, and a row under which nothing fails is refused. The list is empty now.

## Cells

| cell | function | size (um) |
|---|---|---|
| sarail__th22_1 | TH22, a two-input C-element, static, 14 transistors | 4.14 x 2.72 |
| sarail__th22_2 | TH22 with twice the output drive, at a two-finger inverter | 4.60 x 2.72 |
| sarail__th22n_1 | TH22 whose RST high forces Z low, at a NOR output stage | 5.06 x 2.72 |
| sarail__th22d_1 | TH22 whose RST high forces Z high, at the storage node | 5.06 x 2.72 |
| sarail__th12_1 | Z = A + B, no state, for completion | 2.30 x 2.72 |
| sarail__th24comp_1 | TH24COMP, Z set by (A+B)(C+D), static, 18 transistors | 7.36 x 2.72 |
| sarail__thand0_1 | THAND0, Z set by AB + BC + AD, static, 18 transistors | 6.90 x 2.72 |
| sarail__th44_1 | TH44, a four-input C-element, static | 5.52 x 2.72 |

Each is drawn and characterised at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, with a datasheet in doc/datasheets. The TH22 cells and sarail__th12_1 use met1 only for their rails (doc/layout.rst). sarail__th24comp_1, sarail__thand0_1 and sarail__th44_1 still join some nets in met1, misses listed in `signoff/pending`. The bench `c_element_kit` compares sarail__th22_1 with the kit's sky130_fd_sc_hd__maj3_1 wired as a C-element, `or_kit` compares sarail__th12_1 with sky130_fd_sc_hd__or2_1, `th24comp_kit` compares sarail__th24comp_1 with sky130_fd_sc_hd__o22a_1, and `thand0_kit` compares sarail__thand0_1 with sky130_fd_sc_hd__a22o_1. The benches `observability_xor` and `observability_and` run two TH24COMP_1 as the XOR and THAND0_1 with TH22_1 as the AND of the incrementer bit. The block `register_rank` (doc/block.rst) places and routes the TH22 cells, sarail__th12_1 and sarail__th44_1 with the kit's tap and inverter cells. The incrementer's gates join a block with the double-height rows.

The rest of the library is planned in the architecture and listed in `signoff/pending`.

## Layout of the repository

| folder | holds |
|---|---|
| sarail/tech | generator and loader of tech/layers.toml and tech/rules.toml |
| sarail/topology | topology loader, function model, switch-level network check, CDL writer, stimulus sets and their invariant checks |
| sarail/layout | gdsfactory primitives, the grid and track templates, Magic LEF writer, pin-access and met1 track readers of the LEF |
| sarail/characterise | ngspice sessions on the extracted netlists, Liberty writer |
| sarail/views | Liberty reader, Verilog UDP writer, datasheets |
| sarail/counter | the block's description, netlist generator, Python model and Icarus bench |
| sarail/benches | the invariant and hold-margin benches that signoff runs as commands, and the generator of the paired observability decks |
| benches | ngspice decks that signoff runs, such as the comparison with the kit's C-element |
| cells/NAME | topology.toml, layout.py and the generated CDL |
| block | the generated netlist of the routed block, its ORFS configuration, constraints and make target |
| lef, lib, verilog, tech | committed views, equal to the rebuilt ones |
| signoff | sign-off configuration and the pending list |
| doc | design review table, design notes and datasheets |
| tests | pytest, cases written here, fixtures taken from elsewhere, fault patches |
