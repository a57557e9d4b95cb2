Characterisation and models
===========================

We characterise each cell on the netlist that ``signoff extract`` writes, with the kit's combined models, and write one Liberty file per corner from it. The Verilog model and the datasheet are written from the function model and that Liberty. ``make models`` writes ``lib/`` and ``verilog/``, and ``make check`` writes the same views under ``build/`` for signoff's ``[[rebuilt]]`` comparison.

Sessions
--------

``python -m sarail.characterise CELL...`` runs one ngspice process per cell and corner, in ``build/char/CELL/CORNER``. Each process loads the models once, runs with ``set num_threads=1``, and walks the whole grid in a ``.control`` loop. It writes one line per arc and grid point, and one per static state, to ``results.txt``. Processes run in parallel up to the number of cores the process may use, so ``taskset`` limits them too.

- The grid is five input slews by five loads, points 1, 3, 5, 6 and 7 of the kit's seven for its X1 cells.

  .. list-table::
     :header-rows: 1
     :widths: 30 70

     * - index
       - values
     * - input slew (ns, 20 to 80 %)
       - 0.01, 0.0531, 0.2823, 0.6507, 1.5
     * - load (pF)
       - 0.0005, 0.0034, 0.0229, 0.0598, 0.1556

- Inputs are straight ramps from rail to rail, the driver that signoff's arcs check assumes. Delay is taken at 50 % and slew from 20 % to 80 %, as in the kit's Liberty.
- Each arc is measured with its pin as the last input, in every legal side state that allows it. One transient raises the side inputs, raises the pin (the rise), moves the side inputs to the fall side state and lowers the pin (the fall). For each grid point the slowest side state is written, and each timing group carries the matching ``when``. In ``sarail__th22_1`` each pin has one side state per edge, the other input high for the rise and low for the fall. A reset pin has two kinds of arc, and a reset to 0 is a negative arc, whose output falls on the pin's rise. The first kind uses the side states where raising and lowering the pin moves the output both ways (A and B high for ``sarail__th22n_1``, both low for ``sarail__th22d_1``). The second starts from each state that holds the output with the reset low (A and B apart in both cells). Its transient first drives the output to the value that the state holds, in a phase of its own, then moves the side inputs to that state and raises the pin. It then goes back to the first kind's side state and lowers the pin, an edge that it measures but that no table takes. Each kind has timing and internal_power groups of its own, so each table comes from one kind of transient, and the second kind's groups carry only the edge of the reset's rise. In ``sarail__th22n_1`` a reset out of a held state flips X_Z as well, so at tt, 53.1 ps and 3.4 fF that edge takes 21.4 fJ against the first kind's 3.4 fJ (``make models`` of this landing).
- Every phase of the transient lasts 2 ns plus two input ramps plus 200 ns per pF of load. At the end of each phase the output must lie within 0.2 % of VDD of its rail, or the grid point fails, because a window that closes early drops charge from the energy without any other sign. At 60 ns per pF ``sarail__th22n_1``'s rise at 155.6 fF, through its series reset pfet, was still 1.5 % short at ss 125 C and its rise energy read -18 fJ. With a base of 1 ns, ``sarail__thand0_1``'s fall at the smallest load and fastest slew at ss 125 C, 0.88 ns through four series hvt pfets, left Z at 0.73 % of VDD, so the base is 2 ns.
- The maximum time step is a tenth of the input ramp and a rough output edge of 5 ns per pF together, at least 1 ps and at most 10 ps. It is 1.9 ps at the fastest point and 10 ps from the middle load on.
- gmin is read from ``[spice] options`` of ``signoff/sarail.toml`` (1e-15) and written into every deck.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - how we take it
   * - delay, transition
     - ``meas`` on the arc's transient, pin at 50 % to output at 50 %, output 20 % to 80 %
   * - pin capacitance
     - charge drawn by the pin's source over the edge, over VDD, at the second slew and second load, the greater over side states for rise and fall, and their mean as ``capacitance``
   * - internal energy
     - VDD times the charge from VPWR and VPB over the phase, less leakage over the phase, less the load's C VDD^2 on an output rise
   * - leakage
     - an operating point for every reachable static state, power from VPWR and VPB. A ``.nodeset`` sets the output and every inner net to its switch-level value in that state

A transient's flat tail is no measure of leakage. At tt it read 280 to 320 pA for the state A = 0, B = 1, Z = 0 after 40 ns, where the operating point gives 2.9 pA, because trapezoidal ringing and the slow drift of floating inner nodes dominate at that level. That is why leakage comes from operating points. The nodesets cover every inner net, not only Z and X_Z, because with those two alone ``sarail__th22n_1``'s held-high state at ff -40 C converged to the latch's metastable point (Z at 0.77 V, 31 uA). A net that reaches its rail only through a device of the other kind stops a threshold short of it, and a nodeset at the rail there is no solution nearby. In ``sarail__thand0_1`` with D alone high and Z held low, n_bd sits at 1.07 V behind the nfet of D at ss 125 C, and with n_bd set to 1.6 V the operating point fell into the held-high state. Setting such nets midway cured it, but flipped ``sarail__th44_1``'s state B = C = 1 with Z high, whose p_release3 stands behind the pfet of D. So every state is taken first with every net at its rail, and only a state whose output misses its held value is taken again with those nets midway. ngspice's ``reset`` puts every source back to its netlist value, so the deck sets the state's inputs again before that second operating point. The reader's check of the held value still judges the result.

A failed measure leaves an empty field in ``results.txt``. The reader refuses it, and any missing, non-numeric or out-of-grid field, a missing point or state, a file that ends before the session did, and a held state whose output is not within 10 % of its rail. Each error names the cell, the corner and the point.

Liberty
-------

An output that never holds (``sarail__th12_1``) has a plain ``function`` written from its set expression and no statetable. A state-holding output is the internal node ``IQ`` of a ``statetable`` whose rows come from the set and release expressions (``N`` where the output holds), and the output pin's function is ``IQ``. The cell has its four ``pg_pin`` groups, a leakage group for each static state with the output named in the ``when`` of held states, and ``max_capacitance``. For each output we take the worst transition over the edges that its arcs describe at the grid's largest input slew, and set the limit to the load where it reaches the library's ``default_max_transition`` of 1.5 ns, by linear interpolation between the grid loads on either side, or to the largest load where no load reaches it. The corner whose transition reaches 1.5 ns at the smallest load sets the limit, and every corner's library carries that one value, so the characteriser refuses to write Liberty for only some corners. The kit's libraries apply the same relation per corner, so our limit is the stricter at tt and ff. A reset arc is ``combinational`` with its sense and ``when``. We did not use ``clear`` or ``preset``, because OpenSTA disables those arcs by default (``sta_preset_clear_arcs_enabled``) and keeps only the asserting edge, while RST falling moves Z in these cells too. For each reachable state in which a reset edge moves an output, ``tests/test_reset_arcs.py`` asks that some timing group and some internal_power group of the committed Liberty have that edge's table and a ``when`` that allows the state, at every corner. The ``library`` header copies the kit's units and thresholds.

Yosys reads these files with ``read_liberty -lib``. Without ``-lib`` it stops at the statetable with "Missing function on output IQ", as it stops on the kit's own ``sky130_fd_sc_hd__dlclkp_1``. OpenSTA reads them with no warning and shows each arc with its ``when``.

Verilog
-------

``python -m sarail.views.verilog`` writes one sequential UDP per state-holding output, with a row for every legal input state and no initial value, so the output starts at x. An output that never holds gets a combinational UDP over every input combination. Each row has ``?`` on every input it does not depend on, over listed rows of one value only, so RST high gives the reset value whatever the other inputs are, and an illegal input state still gives x. The module wrapper leaves the power pins out and carries a specify block whose delays are the typical Liberty's ``cell_rise`` and ``cell_fall`` at the second slew and second load, the greater over side states, written to the picosecond.

Benches
-------

signoff runs two benches of ours on the extracted netlist at every corner, as ``command`` entries of ``signoff/sarail.toml``. They are Python modules in ``sarail/benches`` rather than decks in a ``benches`` folder, because each writes its deck from the cell's topology and stimulus set. Both need only the standard library, since signoff runs them with ``python3`` from the path, also in the copy of the project that a fault run makes.

- ``sarail.benches.invariants`` drives the cell's stimulus set ``tests/cases/sarail__CELL.vectors`` with 100 ps ramps, 12 ns a step, into 2 fF. The first transient counts as errors the steps whose output ends more than 10 % off its rail, and the steps whose output should not move but crosses VDD/2. The second transient repeats the set with 1 uA against the held value at X_Z during every held step and counts the held steps that fail. A set with no held step (``sarail__th12_1``) gets no second transient, and the bench prints ``partial_null_errors = 0`` with a note that says why. A cell with a reset ends its set with a reset section, in which RST rises and falls from every reachable state, so the first transient also checks that reset wins against every input state.
- ``sarail.benches.hold`` ramps a current into or out of X_Z, always against the held value, at 0.02 uA per ns in each held state of the cell with RST low (four for a TH22, 28 for ``sarail__th44_1``), and prints the least flip current as ``margin_ua``.

The table gives the least hold margin of each state-holding cell from the last whole ``signoff run``, that of the landing of issue 30, whose values doc/datasheets/spec_values.csv holds. Every invariant and partial-NULL row of the eight cells gave 0 errors at all three corners in the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - hold margin (uA, minimum 2)
     - tt_025C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - sarail__th22_1
     - 26.9
     - 16.0
     - 40.6
   * - sarail__th22_2
     - 26.9
     - 16.0
     - 40.6
   * - sarail__th22n_1
     - 27.0
     - 16.1
     - 40.9
   * - sarail__th22d_1
     - 21.0
     - 12.8
     - 31.1
   * - sarail__th24comp_1
     - 22.8
     - 14.1
     - 33.5
   * - sarail__thand0_1
     - 17.2
     - 10.6
     - 25.3
   * - sarail__th44_1
     - 34.1
     - 20.8
     - 49.9

sarail__th12_1 holds no state, so it has no hold-margin row. thand0_1 is lowest at every corner. th22d_1 is the lowest of the TH22 cells because its reset pfet sits in series with the hold-0 network.

The fault ``th22_hold1_removed`` removes the Z.B branch of th22_1's hold-1 network, MN_HOLD1_ZB and MN_HOLD1_B. In the same run it gave 1 partial-NULL error at each corner. Of the set's two held-high steps, only the one with A low and B high needs the Z.B branch.

Checks of our own figures
-------------------------

signoff's ``arcs`` check simulates delays, slews, capacitance, leakage and energy again. We also compare these figures with a second simulation or a hand calculation at one point, in ``tests/test_characterise_spice.py`` and ``tests/test_hold.py``.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - figure
     - compared with
     - bound
   * - leakage
     - operating points of three states at tt on a separate deck, at gmin 1e-15 and 1e-12
     - within 2 % at 1e-15, and 1e-12 reads more than 1.5 times as much
   * - leakage of the incrementer gates
     - every static state of th24comp_1 and thand0_1 at ss 125 C, from the session's deck and from the committed Liberty, against an operating point with Z held at its rail by a source, whose own power counts
     - within 2 %
   * - energy per arc
     - C VDD^2 of the nodes each edge charges from VPWR (Z on the rise, X_Z and p_release on the fall), with C from the extracted wiring and the devices' capacitances at an operating point, at the fastest slew and 22.9 fF
     - simulation over hand figure between 1.0 and 1.6
   * - energy of a reset arc
     - C VDD^2 of the nodes that th22n_1's Z rise on RST falling charges, with each capacitance the mean of its values at the two ends of the edge, at the fastest slew and 22.9 fF, on the schematic
     - simulation over hand figure between 1.0 and 1.6
   * - energy of a reset out of a held state
     - C VDD^2 of X_Z, which th22n_1's Z fall on RST rising with A high, B low and Z held high charges from VPWR, each capacitance the mean of its values at the two ends, at the fastest slew and 22.9 fF, on the schematic
     - simulation over hand figure between 1.0 and 1.6
   * - settling
     - th22n_1's slowest grid point (1.5 ns, 155.6 fF) at ss 125 C on the schematic, every arc
     - output within a tenth of the 0.2 % bound at the end of each window
   * - time step
     - the fastest grid point at ff -40 C at half the step limit
     - delay and slew within 1 %
   * - hold margin
     - the peak of the N-curve of the storage node from separate operating points
     - see ``tests/test_hold.py``

The energy bound is one-sided because short-circuit current adds to the charge of the switched nodes. At tt the simulated energies were 1.35 times (rise) and 1.41 times (fall) the hand figures, so a factor of 2 either way, or a load's C VDD^2 taken from the wrong edge, falls outside it. For the reset out of a held state, the simulation gave 10.76 fJ against 8.98 fJ for X_Z alone. Our first hand figure also took p_hold_a and p_release as whole swings and read 11.02 fJ, under the simulation, because they start part way up. That case stays as a listed miss. The reset arc's hand figure is weaker. We chose the mean of the capacitances at both ends after seeing the ratio, which was 1.09 with the mean, 2.02 with the start values alone and 0.75 with the end values alone.

Run time
--------

The table gives the ngspice minutes of each corner for ``sarail__th22_1`` (50 transients and 6 operating points), from ``make char-timing``, which runs the single-session characteriser and then one ngspice process per grid point over the same grid, both on two workers.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - one session (min)
     - one process per point (min)
     - ratio
   * - tt_025C_1v80
     - 0.41
     - 3.43
     - 8.4
   * - ss_125C_1v60
     - 0.44
     - 3.31
     - 7.5
   * - ff_n40C_1v95
     - 0.38
     - 3.12
     - 8.2

On two workers the three sessions took 0.80 minutes of wall time and the 75 processes 4.97 minutes, a ratio of 6.2. Most of the difference is the 8 to 10 s that each process spends loading the models, which the session pays once per corner. The run shared the machine with other ngspice jobs, which slows both halves alike but not exactly.

CI minutes and the ff Liberty
-----------------------------

We ran ``.ci/run`` on fresh clones of the first commit of this landing, with HOME an empty folder, once on all eight cores of this machine and once under ``taskset -c 0,1``. The minutes are those that ``.ci/run`` printed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - stage
     - 8 cores
     - 2 cores
     - budget, 8 cores
     - budget, 2 cores
   * - apt and venv
     - 1.9
     - 1.8
     - 3
     - 3
   * - views
     - 0.1
     - 0.1
     - 1
     - 2
   * - characterisation, three corners
     - 0.5
     - 0.7
     - 7
     - 28
   * - pytest
     - 1.3
     - 1.3
     - 1
     - 2
   * - signoff run with faults
     - 0.5
     - 0.8
     - 12
     - 20
   * - whole run (wall clock)
     - 4.3
     - 4.7
     - 27
     - 61

The 2-core total is far under the 50 minutes of the architecture's rule (section 9), so the ff_n40C_1v95 Liberty is built and judged in CI. pytest is over its 8-core budget. Most of its time is ``tests/test_hold.py`` (about 40 s, the forced-node sweep and the half-rate ramp) and the ngspice runs of ``tests/test_characterise_spice.py`` and ``tests/test_extracted_op.py``.

CI minutes of the register cells
--------------------------------

With six cells and the routed block, we ran ``.ci/run`` on fresh clones with HOME an empty folder, once with all the machine's cores on commit c8583d6 and once under ``taskset -c 0,1`` on commit c427148, which only shares code between the layouts and the TOML readers. The minutes are those that ``.ci/run`` printed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - stage
     - all cores
     - 2 cores
     - budget, 8 cores
     - budget, 2 cores
   * - apt and venv
     - 2.0
     - 1.9
     - 3
     - 3
   * - views
     - 0.2
     - 0.1
     - 1
     - 2
   * - characterisation, three corners
     - 3.3
     - 10.0
     - 7
     - 28
   * - block (ORFS)
     - 1.6
     - 1.5
     - 3
     - 6
   * - pytest
     - 3.1
     - 2.9
     - 1
     - 2
   * - signoff run with faults
     - 6.4
     - 14.6
     - 12
     - 20
   * - whole run (wall clock)
     - 16.5
     - 31.0
     - 27
     - 61

The 2-core total of 31.0 minutes is under the 50 minutes of the architecture's rule (section 9), and under the 60-minute limit, so the ff_n40C_1v95 Liberty stays in CI.

- Characterisation grew from 0.7 to 10.0 minutes on 2 cores. It has six cells instead of one, and windows of 200 ns per pF instead of 60, which made a th22_1 session at tt about 1.5 times longer.
- In the 2-core signoff run, ``arcs`` took 9.0 minutes and ``spec`` 14.0, side by side. The hold bench of ``sarail__th44_1``, with 28 held states, is the longest spec command, 220 s at tt on its schematic alone.
- pytest is over its budget on either machine. It runs 632 tests, and the ngspice tests of the characteriser and the hold bench take most of its time.

CI minutes of the TH22 sizing landing
-------------------------------------

The redrawn TH22 cells are wider and carry two more transistors, and the spec gained the bench ``c_element_kit`` at tt and ss. We ran ``.ci/run`` on a fresh clone of commit cd6723c under ``taskset -c 0,1``, and on a fresh clone of commit 26e07cc, which adds only pending rows and this note, with all eight cores. HOME was an empty folder in both. The minutes are those that ``.ci/run`` printed, beside the 2-core run of the register cells.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - stage
     - register cells, 2 cores
     - TH22 sizing, 2 cores
     - TH22 sizing, 8 cores
   * - apt and venv
     - 1.9
     - 2.5
     - 2.8
   * - views
     - 0.1
     - 0.2
     - 0.3
   * - characterisation, three corners
     - 10.0
     - 12.0
     - 6.2
   * - block (ORFS)
     - 1.5
     - 1.5
     - 2.6
   * - pytest
     - 2.9
     - 4.0
     - 4.6
   * - signoff run with faults
     - 14.6
     - 15.9
     - 9.6
   * - whole run, sum of the stages
     - 31.0
     - 36.1
     - 26.1

The 2-core total of 36.1 minutes is under the 50 minutes of the architecture's rule (section 9), and under the 60-minute limit, so the ff_n40C_1v95 Liberty stays in CI. In that signoff run ``spec`` took 15.5 minutes and ``arcs`` 4.2, side by side. pytest ran 721 tests. The 8-core run shared the machine with other jobs, which is why its block and pytest stages took longer than on two cores.

CI minutes of the review repairs
--------------------------------

The repairs of issue 15 added the bench ``or_kit`` at tt and ss, a simulation of th22n_1 at its ``max_capacitance``, the or_kit tests and a block bench of 389 steps. We ran ``.ci/run`` on a fresh clone of commit e8c3c6c under ``taskset -c 0,1``, with HOME an empty folder. The minutes are those that ``.ci/run`` printed, beside the 2-core run of the TH22 sizing landing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - stage
     - TH22 sizing, 2 cores
     - review repairs, 2 cores
   * - apt and venv
     - 2.5
     - 2.6
   * - views
     - 0.2
     - 0.2
   * - characterisation, three corners
     - 12.0
     - 14.2
   * - block (ORFS)
     - 1.5
     - 1.7
   * - pytest
     - 4.0
     - 6.0
   * - signoff run with faults
     - 15.9
     - 19.6
   * - whole run, sum of the stages
     - 36.1
     - 44.3

The 2-core total of 44.3 minutes is under the 50 minutes of the architecture's rule (section 9) and the 60-minute limit, with less room than before. In that signoff run ``spec`` took 18.9 minutes and ``arcs`` 12.9, side by side. pytest ran 852 tests. The next cell family should measure again before it adds benches to CI.

CI minutes of the incrementer gates
-----------------------------------

Issue 9 added ``sarail__th24comp_1`` and ``sarail__thand0_1`` at three corners, the paired benches at three corners, the benches ``th24comp_kit`` and ``thand0_kit`` at tt and ss, a second fault, and phases of 2 ns where they were 1 ns (section Sessions). We ran ``.ci/run`` on two fresh clones of commit b56687d at the same time, with HOME an empty folder, one under ``taskset -c 0,1`` and one under ``taskset -c 2-7``. The minutes are those that ``.ci/run`` printed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - stage
     - review repairs, 2 cores
     - incrementer gates, 2 cores
     - incrementer gates, 6 cores
   * - apt and venv
     - 2.6
     - 2.3
     - 2.4
   * - views
     - 0.2
     - 0.2
     - 0.2
   * - characterisation, three corners
     - 14.2
     - 20.4
     - 8.2
   * - block (ORFS)
     - 1.7
     - 1.2
     - 1.2
   * - pytest
     - 6.0
     - 4.6
     - 5.5
   * - signoff run with faults
     - 19.6
     - 18.8
     - 8.6
   * - whole run, sum of the stages
     - 44.3
     - 47.5
     - 26.1

The 2-core total of 47.5 minutes is under the 50 minutes of the architecture's rule (section 9), so the ff_n40C_1v95 Liberty stays in CI, and under the 60-minute limit. In the 2-core signoff run ``spec`` took 18.2 minutes and ``arcs`` 7.3, side by side. pytest ran 998 tests. Characterisation grew most, by the two four-input cells and the longer phases. The double-height bit adds a cell of four outputs, so the ff Liberty is likely to leave CI with it.
