Design review findings
======================

We track here the findings R1 to R15 of the design review and the cases C1 to C3 of a second review of the same plan, each of which held. Each row names the failing case, its severity, the fix or the reason there is none, the test or run that covers it, and its state.

The states are those of the landing of issue 30, which mended the implant enclosure that the kit's KLayout deck does not check, and the last section holds its findings. Issue 26 corrected documents. Issue 25 mended two faults of the characteriser, and the section before the last holds the findings of issues 25 and 26. Issue 9 brought the incrementer's gates. Issue 15 brought the repairs of the review of the register-cell landing. Issue 10 resized the TH22 family against the kit's C-element and redrew it with met1 only in its rails. Issue 4 brought the register cells and the first routed block. Issue 8 brought the repairs of the section Findings of the review of the first landing. Issue 3 brought the characteriser, the Liberty and Verilog views, the stimulus sets, the invariant and hold-margin benches and the first planted fault, all on ``sarail__th22_1``. Issue 2 brought the package, CI, the technology tables, the topology loader with its CDL writer, the layout of ``sarail__th22_1`` with its LEF, and ``signoff run`` in CI. A row whose cover belongs to a later part names that part and stays open. The fixes of R1 to R15 and of C1 to C3 are in the architecture (C1 in section 4, C2 and C3 in section 8), and the note Round counter also carries those of C2 and C3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - R1
     - The partial-NULL stress drew current out of a storage node that is already low, so a TH22 without its Z-gated hold-1 nfet still held and the planted fault could not fail.
     - high
     - Stress acts against the held value for a fixed time (the architecture, section 6). This landing labels X_Z in the top cell of ``sarail__th22_1`` and plants the fault in its topology, so the CDL and the layout agree.
     - The spec row ``partial_null_errors_th22_1`` (the bench ``sarail/benches/invariants.py`` holds every held step 12 ns with 1 uA against the held value) passes at tt, ss and ff in the whole ``signoff run``. In the same run the fault ``th22_hold1_removed`` (``tests/faults/th22_hold1_removed.patch``) fails that row, with 1 of 2 held-high steps flipped at every corner since the fault removes one hold-1 branch (row S7).
     - closed
   * - R2
     - With the extra ``sarail_dbl`` site, the platform's PDN script set each met1 followpin from its row's orientation and put VPWR on rails that must be VGND. Kit taps and double-height cells then short the supplies.
     - high
     - The block draws its own met1 rails as stripes at the row pitch (the architecture, section 8).
     - Will be covered by the rail listing of the placed counter and the routed LVS of ``signoff run``. The register rank block of issue 4 has single-height rows only and keeps the platform's PDN script, and its routed LVS passes (Register rank block). The own script comes with the ``sarail_dbl`` rows of the incrementer bits.
     - open
   * - R3
     - The dual-rail observability rule fails a lone THAND0_1 under any grouping, because at one code two inputs are high and Z stays low.
     - high
     - The dual-rail rule applies to cells with complete dual-rail outputs and to paired benches. A lone gate needs every input in some prime implicant of its set function.
     - The lone-gate rule is in ``sarail/topology/invariants.py``. ``test_thand0_is_observable`` in ``tests/test_stimulus.py`` passes on THAND0_1, and ``test_thand0_with_d_unused_is_not_observable`` fails its mutant Z = A·B + B·C (``tests/cases/topology/thand0_d_unused.toml``). The dual-rail rule for pairs (``pair_observability``) passes the XOR of two TH24COMP_1 and the AND of THAND0_1 with TH22_1 and refuses the AND with that mutant, in ``tests/test_pairs.py``, which also runs both pairs in Icarus from x. The spec rows ``observability_errors_xor`` and ``observability_errors_and`` give 0 errors on the extracted cells at tt, ss and ff in the whole ``signoff run`` of issue 9.
     - closed
   * - R4
     - One shared hold state cannot serve the four outputs of INCB_MERGED_1, because the same input set is reached from two histories that hold different output pairs.
     - high
     - Each output rail keeps its own storage node. Only the all-rails-low detection and the hold path it gates are shared, with one isolating device per node.
     - Will be covered by two-history hysteresis sequences on the model and on the extracted cell in ngspice. Belongs to INCB_MERGED_1.
     - open
   * - R5
     - With every channel at minimum length the keeper beats a four-high hvt reset stack, so semi-static gates never return to NULL.
     - high
     - Keepers may have long channels. The set and reset networks must overpower the keeper at ff -40 C and the keeper must hold at ss 125 C (the architecture, section 4). C1 adds the corners this misses.
     - Will be covered by the DATA-to-NULL transient of INCB_SEMI_1 at tt, ss and ff and by its hold-margin bench. Belongs to INCB_SEMI_1.
     - open
   * - R6
     - A keeper below its stated margin still clears the common hold-margin row, so the keeper fault cannot fail the row it names.
     - high
     - INCB_SEMI_1 gets its own row at ss_125C_1v60 whose minimum is the margin stated in its topology, and the fault aims at that row.
     - Will be covered by the hold-margin bench on the clean and the patched cell, then the keeper fault run. Belongs to INCB_SEMI_1.
     - open
   * - R7
     - Characterisation counted from the work takes about 56 CPU minutes for three corners, so CI on a 2-core machine runs past its limit.
     - high
     - Legal side states only, one transient for the pin-last rise and fall, and fault builds that remake only the patched cell. The ff Liberty stays in CI only while the measured 2-core total is under 50 minutes.
     - ``.ci/run`` prints the minutes of each stage, characterisation included. The characteriser runs legal side states only, one transient per arc and grid point, and one process per cell and corner (doc/characterisation.rst gives its minutes against one process per grid point). The fault build remakes only th22_1's CDL, GDS and LEF. The run under ``taskset -c 0,1`` is recorded in doc/characterisation.rst.
     - open, until every cell family has landed
   * - R8
     - ``nfet_01v8`` has no model for the narrow fingers the cells use, and Magic extracts them as ``special_nfet_01v8``, which netgen does not equate with it. Every narrow finger fails simulation or LVS.
     - medium
     - The model follows the finger width as in the kit's own cells (the architecture, section 2), and the loader rejects a model that does not match. Fixed in this landing.
     - Loader tests at W = 0.36, 0.41 and 0.42 um under both nfet names, and ``special_nfet_01v8`` at L = 1 um, in ``tests/test_topology.py``. ``tests/test_extracted_op.py`` redraws the GDS, runs ``signoff extract signoff/sarail.toml sarail__th22_1`` on it and checks that the netlist is newer than the GDS. It then runs ngspice operating points on that netlist at tt, ss and ff, in which Z sets at A = B = 1 from Z = 0, releases at A = B = 0 from Z = 1 and keeps either preset value at A = 1, B = 0 and at A = 0, B = 1. It also shows that these checks fail on the netlist without the Z-gated hold devices, four since the TH22 sizing landing. That landing left th22_1 without narrow nfets, so the same file now extracts ``sarail__th12_1`` and finds its 0.36 um fingers as ``special_nfet_01v8``, and th22_1's as ``nfet_01v8``.
     - closed
   * - R9
     - Ideal input ramps hide the charge into the bit's unequal input pins, about half the energy of a whole TH22 cycle, so the spread can rank the topologies wrongly.
     - medium
     - Each input rail is driven by an extracted ``sarail__th22_1`` on a separately measured supply, and that supply's charge is added.
     - Will be covered by the spread taken with ramps and with TH22 drivers, whose difference must match a hand calculation of C times VDD within a factor of 1.5. Belongs to the study benches.
     - open
   * - R10
     - If the incrementer followed the DATA-reset rank, a semi-static gate could wake asserted at ss 125 C under a slow supply ramp and give an illegal code. UDPs that start at 0 would hide it.
     - medium
     - The incrementer follows a NULL-reset rank, UDPs without reset start at x, and a power-up bench checks the ring.
     - Will be covered by the power-up bench at ss 125 C with each storage node set by ``.ic``, and by the Icarus successor test with x starts. Belongs to the counter block.
     - open
   * - R11
     - In INCB_MERGED_1 the shared hold keeps K1 asserted in a state where a TH22 model releases it, so the logic check fails.
     - medium
     - The merged cell declares K1's release as all four input rails low, so its UDP and statetable say what its transistors do.
     - Will be covered by that vector on the model, in Icarus and in ``signoff run --only logic``. Belongs to INCB_MERGED_1.
     - open
   * - R12
     - ngspice's default gmin of 1e-12 made a TH22's leakage 2.6 to 7 times too high.
     - medium
     - gmin = 1e-15 in ``[spice] options`` of ``signoff/sarail.toml``, read by the characteriser. This landing sets it.
     - ``tests/test_characterise_spice.py`` compares the typical Liberty's leakage of three states with operating points at gmin 1e-15 (within 2 %) and shows that 1e-12 reads more than 1.5 times as much. signoff's ``arcs`` check also compared the leakage of three states at each corner, at the configured gmin and at 1e-15.
     - closed
   * - R13
     - The half adder's cycle at code 00 moves no pin, so its delay per cycle is a failed measure.
     - low
     - A single-rail gate's figure for a code is the mean over the four transitions into it, and its delay the slowest output move among them.
     - Will be covered by the study bench on ``sky130_fd_sc_hd__ha_1`` giving a figure for every code. Belongs to the study benches.
     - open
   * - R14
     - A 20 ps maximum step misread a fast output slew at ff -40 C by more than the arc tolerance.
     - low
     - The step limit follows the grid and is at most 10 ps at the fastest points.
     - ``tests/test_characterise_spice.py`` simulates the fastest grid point at ff -40 C at the step limit and at half of it, and the delays and slews agree within 1 %.
     - closed
   * - R15
     - A measure that fails inside a ``.control`` loop leaves an empty field instead of an error.
     - low
     - An empty field in the results file is a failure.
     - ``tests/test_characterise.py`` reads ``tests/cases/characterise/results_empty_field.txt``, which the parser refuses, naming cell, corner, arc and grid point.
     - closed
   * - C1
     - INCB_SEMI_1's writability is set at ff -40 C, its easy corner, and no spec row measures it. Lowering the supply from the 1.95 V of ff costs the four series hvt pfets that release S1 proportionally more overdrive than the nfet keeper, so a die with fast nfets and slow pfets at low supply can let the keeper win and S1 never returns to NULL. ``make sweep`` gates nothing and has no mixed corners.
     - high
     - A gated spec row requires a ratio of at least 1.5 between every set or reset path and the keeper it overpowers, at 1.60 V at ss, fs and sf, each at -40 C and 125 C.
     - Will be covered by that row when INCB_SEMI_1 is built. Listed in ``signoff/pending``.
     - open
   * - C2
     - The TH22_2 that joins KI to the ring has no reset. If Q came from the DATA-reset rank R1, during reset the consumer would request NULL while the empty R2 requests DATA, so the join would keep its power-up value. If that value is low when RST falls, R1 clears while R2 is still capturing and the only DATA token is lost.
     - high
     - Q is driven from R2, the NULL rank right after the DATA rank, so its next rank and the consumer both request DATA during reset and set the join. KI must be high during reset, and the power-up bench drives KI from a consumer that answers Q instead of holding it high.
     - Will be covered by the power-up bench of the counter block. Listed in ``signoff/pending``.
     - open
   * - C3
     - The port table of the architecture (section 8) gives KI and KO no polarity, and their names suggest opposite ones.
     - medium
     - KI high requests DATA and KI low requests NULL. KO is the inverted completion of the Q rank, low when Q holds complete DATA and high when Q is complete NULL. The rule is written in Round counter.
     - Will be covered by the counter's bench when the counter is built.
     - open

Findings of the characterisation landing
----------------------------------------

The work of issue 3 found these cases. None changes the architecture. Each was found by a run named in the row or by reading the code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - L1
     - Leakage taken from the flat tail of a transient read 280 to 320 pA at tt for a TH22 state whose operating point gives 2.9 pA, from trapezoidal ringing and the slow drift of floating inner nodes.
     - high
     - Leakage comes from an operating point per state, with held values set by ``.nodeset`` through a parameter that ``alterparam`` and ``reset`` change inside the session.
     - ``tests/test_characterise_spice.py`` compares three states with separate operating points, and signoff's ``arcs`` check compares three states at each corner.
     - closed
   * - L2
     - Yosys ``read_liberty`` without ``-lib`` stops at the statetable ("Missing function on output IQ"), as it stops on the kit's own ``sky130_fd_sc_hd__dlclkp_1``.
     - low
     - None. A flow that maps to these cells reads them with ``-lib``, and signoff's ``liberty`` check reads them with no warning.
     - signoff's ``liberty`` check in every ``signoff run``.
     - open
   * - L3
     - The hold bench's ramp reads 0.25 to 0.5 % above the peak of the storage node's N-curve, the optimistic side.
     - low
     - None beyond the bound. The spec minimum is 2 uA against a least figure of 20.8 uA.
     - ``tests/test_hold.py`` holds the ramp within 2 % of the forced-node figure and within 1 % at half the rate.
     - open
   * - L4
     - The TH22 without MN_HOLD1_Z flips 5.1 to 5.3 ns into a held step under 1 uA, not about 2 ns as the architecture (section 6) says.
     - low
     - Held steps last 12 ns, more than twice the flip time.
     - The fault ``th22_hold1_removed`` in every whole ``signoff run``.
     - closed
   * - L5
     - A stimulus set grew as the square of the factorial of the group count for each code. TH44_1, with four single-rail groups, had 576 cycles and 5,184 steps, about 62 us a transient at 12 ns a step, which the CI budget of the architecture (section 9) does not count.
     - medium
     - Each code now has one cycle per input order, rising and falling in that order, so every order is walked once up and once down. TH44_1 has 24 cycles and 216 steps, th22_1 2 cycles. Every partial wavefront and held state of the old set is still visited.
     - ``test_paired_orders_visit_every_state_of_every_pairing`` in ``tests/test_stimulus.py`` finds the same visited states in the old and the new sets of th22_1 and th44_1, and ``test_dropping_a_rise_order_loses_a_state`` shows that the comparison can fail. The stage minutes are in Characterisation.
     - closed
   * - L6
     - The observability rule for cells whose outputs form complete dual-rail groups is not written in ``sarail/topology/invariants.py``, which fails such a cell rather than pass it.
     - medium
     - Not fixed in this landing. It comes with the incrementer bits.
     - Will be covered by the model test of the first incrementer bit.
     - open

Findings of the review of the first landing
-------------------------------------------

A review of the first landing read the tests and the code they test, and probed the loaders with bad input. It found the cases below accepted silently or passing for the wrong reason. None changes the architecture. For each, the test named in the row was written first and failed on the code before the fix, and passes after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - F1
     - A topology with ``w = nan``, ``l = nan`` or ``w = inf`` loaded, and the CDL held ``w=nan``.
     - high
     - The loader refuses a W or L that is not a finite positive number, at its line.
     - ``test_refusal`` cases width not a number, length not a number and width infinite in ``tests/test_topology.py``.
     - closed
   * - F2
     - With the output inverter's drains renamed from Z to Z_int, the loader and ``--check-network`` accepted the cell.
     - high
     - The loader refuses an output port that no drain or source touches. The network check also checks each output pin once its storage node has taken the new value.
     - ``test_refusal`` case output inverter drains renamed, ``test_network_covers_the_output_pin`` and ``test_network_finds_an_output_stage_that_fights``.
     - closed
   * - F3
     - A device with drain equal to source loaded, and two devices on nets that reach no port passed the loader. The view build never ran the network check.
     - medium
     - The loader refuses drain equal to source and any net that reaches no port through channels. ``make views`` and ``make built-views`` run ``--check-network``. ``make cell-views``, which fault builds use, leaves it out so that a planted transistor fault reaches signoff's benches.
     - ``test_refusal`` cases drain and source on ground, drain and source on a signal net, and island that reaches no port. ``test_hold_device_removed_floats_storage`` shows that the network check refuses the change of the fault ``th22_hold1_removed``.
     - closed
   * - F4
     - ``groups = [["A"]]`` with ``release = "!A"`` loaded while B was in no group, and ``groups = [["A", "B"]]`` loaded with a set that is never true on legal inputs.
     - high
     - Every input but a reset pin is in exactly one group, and a reset pin is in none. A set or release that is never true on legal inputs is refused.
     - ``test_refusal`` cases input in no group, set never true on legal inputs, release never true on legal inputs and reset pin in a group. ``test_reset_entry_is_read`` now reads a reset on its own RST port, since its old case used A as both a data and a reset pin, which the loader now refuses.
     - closed
   * - F5
     - A net named ``n set``, an empty net name, the cell ``sarail__th22 1``, and device names MN_HOLD1_A and mn_hold1_a gave a broken CDL with exit 0.
     - medium
     - One pattern, a letter and then letters, digits or underscores, for cell, port, device, net and storage names. Device names and net names are compared with case folded, as SPICE reads them.
     - ``test_refusal`` cases net name with a space, empty net name, cell name with a space, device names equal but for case, and net names equal but for case.
     - closed
   * - F6
     - A port with no label in the GDS was left out of the written LEF with no error. Magic's ``findlabel`` and ``port`` report a failure on the console and still return normally to Tcl, so the ``catch`` around them never fired. A label that is no port also took the index the script then gave to Z, and ``lef write`` merged the two, so Z was lost.
     - high
     - ``lef.tcl`` asks each port's index and stops, listing every port without a label. ``lef.py`` reads the written pins back and compares them with the topology's ports before anything reaches the target.
     - ``test_lef_refuses_a_port_without_a_label`` and ``test_lef_refuses_a_pin_that_is_no_port`` in ``tests/test_layout.py``. The missing label is stopped by the Tcl guard, so only the second test reaches the comparison in Python.
     - closed
   * - F7
     - A copy of the kit's KLayout deck with a closing quote removed from an nsdm.1 line still gave nsdm.1 = 0.38 from its other line. With the m1.1 line garbled the message was "rule m1.1 not found", with no line.
     - medium
     - Every ``.output`` on a line that is not a comment must be read whole by the pattern, or generation stops naming file and line.
     - ``test_deck_rule_line_the_pattern_cannot_read_names_file_and_line`` for nsdm.1 and m1.1, and ``test_deck_reader_refuses_every_output_call_it_cannot_read``, in ``tests/test_tech.py``. The generator on the kit reads all 271 calls and writes tables equal to the committed ones.
     - closed
   * - F8
     - With the committed LEF removed, the pin-access test collected no case, reported one skip and passed.
     - high
     - ``sarail.library.cells`` reads the cell list from the Makefile's ``CELLS :=`` line and refuses a missing, empty, garbled or repeated one. The pin-access test runs over that list, so a missing LEF fails.
     - ``test_cell_list_refusals_name_file_and_line`` and ``test_committed_pins_meet_the_met1_grid``. In a scratch copy with an empty ``lef`` folder the old test gave one skip and the new one a failure.
     - closed
   * - F9
     - With both Z-gated hold devices deleted from the extracted netlist, every assertion of the operating-point test held, because it drove only A = B.
     - high
     - Operating points at A = 1, B = 0 and at A = 0, B = 1 with Z preset both ways. A copy of the netlist without the two hold devices fails at every corner. At ss only two of the four held points fail, because leakage happens to keep the other value, so both presets are needed.
     - ``test_operating_point_at_three_corners`` and ``test_checks_fail_without_hold_devices`` in ``tests/test_extracted_op.py``, and row R8.
     - closed
   * - F10
     - The operating-point test accepted whatever stood in ``build/`` and ran its subprocesses with no time-out.
     - medium
     - The fixture redraws the GDS, deletes the netlist, extracts, and requires a netlist newer than the GDS. Every subprocess has a time-out that kills its process group and fails the test.
     - ``test_stale_netlist_is_not_accepted``, ``test_netlist_older_than_gds_is_not_accepted``, ``test_gds_left_as_it_was_is_not_extracted``, ``test_hung_command_fails_at_time_out`` and ``test_hung_ngspice_fails_at_time_out``.
     - closed
   * - F11
     - ``tools/signoff.sh`` wrapped the sign-off command and read its last line.
     - low
     - The wrapper is gone. ``make signoff`` runs ``signoff run signoff/sarail.toml`` itself and its exit status decides, 0 for PASS and OPEN and non-zero otherwise.
     - The signoff stage of ``make check`` in every ``.ci/run``.
     - closed
   * - F12
     - A set of 3000 nested parentheses ended in a RecursionError traceback.
     - low
     - The expression parser refuses nesting deeper than 64, with the column.
     - ``test_nesting_limit`` at 64 and 65 levels, and the ``test_refusal`` case set nested too deep.
     - closed
   * - F13
     - A garbled tech TOML was reported without the file:line form. The characteriser's reader of ``signoff/sarail.toml`` had the same fault.
     - low
     - The line comes from tomllib's message, or is the last line at the end of the document. The topology loader, the tech tables and the characteriser's configuration share ``sarail.files.toml_error_line`` for it.
     - ``test_loader_toml_syntax_error_names_the_line`` in ``tests/test_tech.py`` and ``test_garbled_configuration_names_the_line`` in ``tests/test_characterise.py``.
     - closed
   * - F14
     - A garbled RECT inside OBS was ignored by the pin-access reader.
     - low
     - Every RECT of the file must parse, and a bare LAYER or USE is an error naming file and line.
     - ``test_garbled_obs_rect_names_file_and_line``, ``test_pin_open_at_obs_fails`` and ``test_keyword_without_a_value_names_file_and_line``.
     - closed
   * - F15
     - The test that any rectangle of a pin may give access built its pin in memory, so the reader was never on its path.
     - low
     - The test reads the same two rectangles in both orders from ``tests/cases/lef/``. It passes on the old reader too, so it adds coverage rather than showing a bug.
     - ``test_any_rectangle_of_a_pin_may_give_access``.
     - closed
   * - F16
     - ``constraints.txt`` did not say in its first line what wrote it.
     - low
     - ``make constraints`` writes it from the venv's ``pip freeze --exclude-editable`` with a first line that says so. The pins did not change.
     - Reading the file.
     - closed
   * - F17
     - The README said that ``tests`` holds fault patches before any existed.
     - low
     - None needed now. ``tests/faults/th22_hold1_removed.patch`` has existed since issue 3, so the sentence is true.
     - Reading the README and ``tests/faults``.
     - closed

Findings of the register cells landing
--------------------------------------

The work of issue 4 drew and characterised ``sarail__th22_2``, ``sarail__th22n_1``, ``sarail__th22d_1``, ``sarail__th12_1`` and ``sarail__th44_1``, and routed the first block. It found these cases, each by the run or the test named in its row. None changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - G1
     - The loader refused th22d_1's strips, which are equal in length but share their columns only after a shift of two, although the canvas draws such strips correctly.
     - medium
     - Equal strips are read when they agree column for column, or after a shift whose overlap is their longest common sequence of gates, which is the alignment the canvas draws.
     - ``test_strips_shifted_by_two_columns_are_read`` and ``test_shifted_strips_with_one_column_differing_are_refused`` in ``tests/test_topology.py``. The second failed to refuse a one-column overlap until the rule asked for the longest common sequence.
     - closed
   * - G2
     - The switch-level check took each storage node as the inverse of its output. th22n_1 resets at its output stage, a NOR of X_Z and RST, so the check refused a correct cell at every state with RST high.
     - medium
     - Where the output pin is forced to its reset value for both values of the storage node, the check takes the reset at the output stage and asks that the storage node be driven one way only.
     - ``test_reset_cells_pass_the_network_check`` and the three ``test_output_stage_reset_*`` cases in ``tests/test_topology.py``, which fail th22n_1 copies without MP_RESET, without MN_RESET and without MP_HOLD0_Z.
     - closed
   * - G3
     - The characteriser skipped reset pins, so RST had no arc and no capacitance, and the Liberty writer stopped.
     - high
     - Each reset pin gets an arc to its output under the side states where raising and lowering it moves the output both ways, negative_unate for a reset to 0. The arc is combinational, because OpenSTA disables ``clear`` and ``preset`` arcs by default and would time only one edge.
     - ``tests/test_characterise.py`` and ``tests/test_liberty.py``, and signoff's ``liberty`` and ``arcs`` checks on th22n_1 and th22d_1 in the whole run of Characterisation.
     - closed
   * - G4
     - A UDP listed only 0 and 1 on every input, so a TH22N_1 or TH22D_1 with RST high and an input at x gave x. In the routed block the loop through R2's completion back to R1's request stayed x through reset and the bench stalled.
     - high
     - The UDP writer widens every input that a row does not depend on to ``?``, over listed rows of one value only, so a reset row covers every other input and an illegal input state keeps its x.
     - ``test_x_inputs_that_cannot_matter_give_no_x`` and ``test_widened_rows_cover_only_listed_states_of_one_value`` in ``tests/test_verilog.py``, and ``tests/test_block.py`` on the routed netlist.
     - closed
   * - G5
     - th22n_1's output rises through one MP_RESET finger in series with the two MP_OUT fingers. At 155.6 fF the rise took 3.05 ns with a 4.0 ns slew at tt on the schematic, and the characterisation window closed before Z settled. The rise energy then read 3.5 fJ instead of about 8 fJ at tt, and -18 fJ at ss, with no error.
     - high
     - Every window now ends with a settle check, within 0.2 % of VDD of the output's rail, and the windows are longer (Characterisation).
     - ``tests/test_characterise.py`` cases just inside and just past the settle bound, on a rising, a falling and a reset arc.
     - closed
   * - G6
     - The same series pull-up makes th22n_1's rise slower than th22_1's at every load.
     - medium
     - Not fixed. Issue 10 made MP_RESET as wide as the output pfet (0.97 um), and Z's rise from B at the datasheet's grid point is still 258 ps at tt against 183 ps for th22_1, from the Liberty of that landing. A faster rise needs wider series pfets or an output stage without the series device, and either costs area that the family already lacks (row S3).
     - The tt and ss Liberty of each landing, and the datasheet of th22n_1.
     - open
   * - G7
     - th22d_1's MP_RESET sits in series with its hold-0 network, so its held-low margin is the lowest of the TH22 cells.
     - low
     - None needed. Its least margin is 12.8 uA at ss_125C_1v60 against the minimum of 2 uA.
     - ``hold_margin_th22d_1`` in every whole ``signoff run``.
     - closed
   * - G8
     - Walking each order once each way halves the held-high steps of th22_1's set, so the fault ``th22_hold1_removed`` now fails 2 of 2 held-high steps rather than 4 of 4.
     - low
     - None needed. The fault still fails the row it names at every corner.
     - The fault run of every whole ``signoff run``.
     - closed
   * - G9
     - The architecture (section 8) expects the statetable to keep the acknowledge loops from showing as combinational loops. OpenROAD's floorplan step of the routed block still warns of 9 combinational loops, because the arcs from A and B to Z are combinational arcs of the statetable cell.
     - low
     - None needed for this block, which has no clock and no timing constraint. A later block that is timed needs its loops broken for STA, for example at the request nets.
     - The floorplan log of ``make block``.
     - open

Findings of the TH22 sizing landing
-----------------------------------

The work of issue 10 redrew ``sarail__th22_1``, ``sarail__th22_2``, ``sarail__th22n_1`` and ``sarail__th22d_1`` on the grid template (Cell layout), with li1 and poly for every inner net, and added the bench ``c_element_kit``. The figures below come from the whole ``signoff run`` of this landing unless the row names another run. The cell topology changes, and the architecture does not, since it fixes the template and the function of each cell but not its transistor count. The tests named here were written with or after the code they test, so none of them was seen to fail on the code before a fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - S1
     - The issue's table set an extracted ``sarail__th22_1`` against the kit's ``sky130_fd_sc_hd__maj3_1`` C-element without its parasitics. A scratch deck with the kit's schematic netlist gave the table's kit figures at tt (167.8 ps rise, 269.9 ps fall, 51.7 fJ), and the extracted kit cell gives 236.4 ps, 394.0 ps and 71.7 fJ. With both cells extracted, the first landing's th22_1 gave ratios of 0.86 rise, 0.73 fall and 0.97 energy at tt, and 1.05, 0.71 and 0.97 at ss.
     - medium
     - The bench ``c_element_kit`` takes both cells extracted, under the same drivers and loads, each on its own supply, so its ratios compare like with like.
     - The spec rows ``c_element_kit_*_ratio``. The first landing's figures come from ``signoff sim`` of the bench on a scratch configuration with that landing's GDS, which is not committed.
     - closed
   * - S2
     - A static TH22 whose hold network shares one Z-gated device a side could not be routed in li1 and poly within ten sites. Its two hold nodes must be joined across the storage node, and X_Z and Z each cross the channel in a way that blocks the other.
     - high
     - The hold networks are split into the branches Z·A and Z·B and their duals, each branch with its own Z-gated device, so no hold node needs a jumper. Each cell has 14 transistors where it had 12, or 16 with a reset.
     - The scratch router of Cell layout, which found no routing of the 12-transistor cell, is not committed. ``drc``, ``lvs``, ``pex``, ``abutment`` and ``lef`` pass for all four cells, and ``test_committed_th22_cell_leaves_every_inner_track_free`` and ``test_committed_th22_cell_has_met1_only_in_its_rails`` in ``tests/test_tracks.py`` read the committed LEF. The routed block passes LVS with 376 devices and both DRC decks.
     - closed
   * - S3
     - th22_1 grew from 8 to 9 sites (11.261 against 10.010 um2, the area of the kit's maj3_1), and th22n_1 from 9 to 11 sites (13.763 against 11.261 um2). th22_2 and th22d_1 kept their widths.
     - high
     - None in this landing. The two added transistors need a ninth site in th22_1. th22n_1 also carries the NOR's reset pair, and its reset pfet is as wide as the output pfet that it feeds.
     - The spec rows ``area_th22_1`` and ``area_th22n_1``, pending.
     - open
   * - S4
     - th22_1 misses the kit's C-element in rise at tt (1.018, 240.7 against 236.4 ps), in fall at tt (1.057, 416.4 against 394.0 ps) and in energy at both corners (1.076 at tt, 77.1 against 71.7 fJ, and 1.081 at ss). At ss rise and fall are 0.991 and 0.986. The split hold network puts three drains on X_Z and four gates on Z, and the li1 wires of a nine-site cell are longer than the first landing's met1 joins.
     - high
     - None found. A sweep of the logic widths (n 0.42 to 0.46 um, p 0.42 to 0.5 um) and the output widths (n 0.55 and 0.68 um, p 0.8 and 0.97 um), redrawn and run with ``signoff sim`` at tt and ss on an earlier draft of this layout, met no point with all three ratios at most 1.0. The narrowest devices brought energy to 1.005 while rise and fall rose to 1.11 and 1.15. The drawn sizes (logic 0.5 um, output n 0.68 um and p 0.97 um) hold the ss delays under 1.0.
     - The spec rows ``c_element_kit_rise_ratio``, ``c_element_kit_fall_ratio`` and ``c_element_kit_energy_ratio``, pending, and the section Against the kit of th22_1's datasheet.
     - open
   * - S5
     - A spec row's ``area_um2`` is the bounding box of the cell's GDS (14.464 um2 for th22_1), which takes in the n-well 0.19 um past each side and the outer halves of the rails, while signoff's figures line gives the cell's area (11.261 um2). Limits written as cell areas failed cells of equal width.
     - low
     - Each area limit is written as a bounding box. That of maj3_1 is 12.992 um2, read from the kit's GDS with KLayout, and those of the first landing follow from the same frame.
     - The four ``area_th22*`` rows. A scratch configuration with limits equal to the present bounding boxes passed all four, so equality is not lost to rounding.
     - closed
   * - S6
     - The hold margins at ss 125 C fell with the narrower hold devices, th22_1 from 20.8 to 16.0 uA and th22d_1 from 13.9 to 12.8 uA.
     - low
     - None needed. The minimum is 2 uA.
     - The ``hold_margin_th22*`` rows.
     - closed
   * - S7
     - The fault ``th22_hold1_removed`` could no longer remove one Z-gated device alone. Its partner in the branch would sit on a net that reaches no port, which the loader refuses (row F3). With the branch Z·B removed whole, the cell still holds high through Z·A while A is high, so 1 of 2 held-high steps flips, where 2 of 2 did.
     - low
     - The patch removes the branch Z·B and splits the n strip where it stood.
     - The fault run of the whole ``signoff run`` at every corner, and ``test_split_hold_branch_removed_floats_storage`` in ``tests/test_topology.py``, where the network check refuses the same change.
     - closed
   * - S8
     - Magic's tech file applies its poly.7 rule (diffusion past a gate) to ``pfet`` but not to ``pfet_01v8_hvt``, so its DRC would pass an hvt pull-up whose diffusion steps down too close to the gate.
     - low
     - The grid canvas applies the step rule to every device, n and p alike, and refuses columns too close for it.
     - ``test_diffusion_step_keeps_the_gate_overhang`` in ``tests/test_grid.py``.
     - closed
   * - S9
     - Magic's ``lef write`` emits ``NOWIREEXTENSIONATPIN``, which current LEF readers warn about and ignore.
     - low
     - The LEF writer drops that statement and refuses any other header statement it does not expect.
     - ``test_written_lef_has_no_wire_extension_statement``, ``test_header_loses_only_the_wire_extension_statement`` and ``test_unexpected_header_statement_is_refused`` in ``tests/test_layout.py``.
     - closed

Findings of the review of the register-cell landing
---------------------------------------------------

A review of the characterisation and register-cell landings (issue 15) probed the readers, the datasheet path and the completion cells, and found cases V1 to V10. V11 to V14 were found while we fixed them, and V13 and V14 in a last reading of the change. None changes the architecture. For V1 to V8, V11, V12 and V14 the tests named in the row were written first and seen to fail on the code before the fix, except where the row says they passed already. The figures come from the whole ``signoff run`` of this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - V1
     - The invariant bench read ``nan`` from ngspice as a number, and every comparison with NaN is false, so v(z) at ``nan`` from the second step on gave ``errors = 0``. The hold bench refused ``nan`` by its pattern but read ``3.77279E+999`` as infinity.
     - high
     - Both readers refuse a non-finite value with the file and line. The characteriser's reader already did. These are the only readers of ngspice output in the package.
     - ``test_non_finite_value_fails`` and ``test_command_fails_when_the_output_is_nan`` in ``tests/test_invariants.py``, and the ``results_nan``, ``results_infinite`` and ``results_overflow`` cases of ``test_bad_results_fail`` in ``tests/test_hold.py``. ``test_value_that_is_not_finite_is_refused`` in ``tests/test_characterise.py`` passed before the fix, since that reader was right.
     - closed
   * - V2
     - ``python -m sarail.views.datasheet th22d_1 --take`` published a run whose verdict was FAIL or ERROR, a page without its hold-margin rows, a 0.0 margin of a failed run and a ``nan``.
     - high
     - The datasheet takes only a PASS or OPEN run that left nothing out, requires the invariant rows of every cell and the hold rows of every cell with a held output at every corner, refuses non-finite values and a repeated row and corner, and writes nothing until every page is built.
     - ``test_take_refuses_a_run_that_did_not_pass``, ``test_take_refuses_a_missing_row``, ``test_take_publishes_nothing_when_a_later_cell_fails`` and their neighbours in ``tests/test_datasheet.py``. The tests of ``nan`` and of a repeated row passed before the fix, since the values reader already refused both.
     - closed
   * - V3
     - A library with ``time_unit : "1ps"`` and its tables scaled by 1000 gave a datasheet of 153373.0 ps delays and a 53100 ps slew, with exit 0.
     - medium
     - The datasheet scales time, capacitance, energy and leakage by each library's units, refuses a unit it cannot read with the file and line, and checks that every table sits at the slew and load the page states.
     - ``test_page_is_the_same_in_other_units``, ``test_unit_the_page_cannot_read_is_refused`` and ``test_corner_at_another_grid_point_is_refused`` in ``tests/test_datasheet.py``.
     - closed
   * - V4
     - A change from ``max(`` to ``min(`` in the pin capacitance of the Liberty writer, or in the delay or energy of the datasheet, left every test passing, since every cell has one arc per pin.
     - medium
     - Cases with two arcs or groups per pin and unequal values, in both orders. The pin-capacitance case uses a two-output topology written for the test.
     - ``test_pin_capacitance_is_the_greatest_over_the_arcs_of_the_pin`` in ``tests/test_liberty_picks.py`` and ``test_page_gives_the_greatest_over_the_groups_of_a_pin`` in ``tests/test_datasheet.py``. Each of the four mutations fails exactly its two cases.
     - closed
   * - V5
     - The characteriser's results reader took ``state -1`` as the last state, an ``arc`` line given twice with its last value, and a field given twice in one line with its last value.
     - medium
     - The reader refuses a state index out of range, a repeated arc point or state naming the line of its first, and a repeated field.
     - ``test_state_index_just_outside_the_states_is_refused``, ``test_arc_given_twice_for_one_point_is_refused``, ``test_state_given_twice_is_refused`` and ``test_field_given_twice_in_one_line_is_refused`` in ``tests/test_characterise.py``.
     - closed
   * - V6
     - Two ``[[corner]]`` entries of one name in ``signoff/sarail.toml`` replaced each other in the characteriser's configuration reader.
     - medium
     - The reader refuses the second with its line and that of the first, and refuses a corner whose vdd or temp is not a finite number.
     - ``test_corner_named_twice_is_refused`` and ``test_corner_value_that_is_no_finite_number_is_refused`` in ``tests/test_characterise.py``.
     - closed
   * - V7
     - ``max_capacitance`` was the largest grid load, 0.1556 pF, at which th22n_1 rises in 4 ns against the library's 1.5 ns ``default_max_transition``.
     - high
     - Each output's limit is the load where its slowest transition at the largest input slew reaches 1.5 ns at the slowest corner, and every corner's library carries it (Characterisation, section Liberty). With the libraries of this landing th22n_1 gets 0.0453 pF, th22_1 0.1007, th22d_1 0.1002, th12_1 0.1038, th44_1 0.1256, and th22_2 keeps 0.1556 pF, where it reaches 1.15 ns at ss.
     - ``tests/test_max_capacitance.py``, whose simulation of th22n_1's schematic at ss at its own limit gives a slowest transition of 1.488 ns against 1.5.
     - closed
   * - V8
     - The note of the block said that each step of its test changes one input, while a data step set a whole code at once.
     - low
     - The bench changes one rail a step, enters and leaves each code rail by rail, and sends the codes twice, lowest bit first and then highest bit first. The producer waits for KI and KN as well as KO, so that the rails pass through both ranks one at a time. The bench fails a step that changes no input or two, and a step line it cannot read. It plays 389 steps and 33 captures where it played 101 and 17.
     - ``test_producer_changes_one_rail_a_step`` and ``test_producer_enters_and_leaves_each_code_in_both_orders`` in ``tests/test_counter.py``, and ``test_routed_bench_changes_one_input_a_step``, ``test_trace_that_changes_two_inputs_or_none_fails`` and ``test_trace_with_a_garbled_step_line_fails`` in ``tests/test_block.py``.
     - closed
   * - V9
     - th12_1 against the kit's ``sky130_fd_sc_hd__or2_1`` of the same area was 1.14 in rise, 1.09 in fall and 1.28 in energy at tt and 1.36 in rise at ss.
     - medium
     - th12_1 is redrawn on the grid template at 5 sites with one output finger (n 0.65 um, p 0.97 um) and NOR widths of n 0.47 um and p 0.44 um, chosen with ``signoff sim`` of the new bench ``or_kit``. The whole run gives 0.986 rise, 0.970 fall and 0.992 energy at tt (140.7 against 142.7 ps, 260.7 against 268.8 ps, 52.6 against 53.0 fJ), and 0.968, 0.950 and 0.993 at ss.
     - The spec rows ``or_kit_*_ratio`` and ``area_th12_1``, the section Against the kit of th12_1's datasheet, and ``tests/test_kit_benches.py``, whose extra 20 fF load adds its C VDD^2 to each cell's energy within 10 %. These tests were written with the bench, so none was seen failing first.
     - closed
   * - V10
     - th12_1 and th44_1 carried Z on a vertical met1 bar and joined nets in met1, so no horizontal met1 track crossed either cell.
     - medium
     - th12_1 now uses met1 only for its rails and leaves all six inner tracks free, against six for or2_1. For th44_1 we found no drawing on the grid template: a scratch router, not committed, found no li1 routing for the cell at 12 sites, for a form split into Z·(A+B) and Z·(C+D) in its 120 best-ranked column orders at 14 sites, or for a form split into four branches in all its 120 orders at 14 sites, nor with a two-finger inverter in the 8 orders of 5760 whose joins need at most two li1 levels at any point at 15 sites (Cell layout). Each input drives a set column and a hold column whose join the four li1 levels cannot carry beside X_Z and Z.
     - The track tables of both datasheets and ``test_track_table_names_both_cells_and_counts`` in ``tests/test_datasheet.py``. The row ``layout:sarail__th44_1_met1`` stays in ``signoff/pending``.
     - open
   * - V11
     - Found in this work: both benches read a ``SIGNOFF_VDD`` of ``nan`` or ``inf``, which in the invariant bench makes every band comparison false.
     - medium
     - Both refuse a supply that is not a finite number.
     - ``test_command_fails_on_a_supply_that_is_no_finite_number`` in ``tests/test_invariants.py`` and ``test_supply_that_is_no_finite_number_fails`` in ``tests/test_hold.py``.
     - closed
   * - V12
     - Found in this work: the Liberty reader took ``1e999`` as infinity, read a ``time_unit`` of ``1pf`` as 1e-12 s, and read an ``M`` prefix as milli. The test helpers that read ngspice's printed figures in ``tests/test_kit_benches.py``, ``tests/test_extracted_op.py`` and ``tests/test_characterise_spice.py`` also let ``1e999`` through.
     - low
     - The reader refuses a non-finite number and a unit of another base or with an ``M`` prefix. The test helpers refuse a figure that is not finite.
     - The cases ``overflowing value``, ``time unit of another base`` and ``time unit in megaseconds`` of ``test_refusals`` in ``tests/test_liberty.py``, seen failing before the fix, and ``test_a_figure_that_overflows_fails_by_name`` in ``tests/test_kit_benches.py``.
     - closed
   * - V13
     - Found in this work: the Liberty reader named the library's first line, not the attribute's, for a unit it cannot read, and the characteriser's configuration reader names no line for a corner entry that lacks a key. The datasheet also read the library's units with code of its own beside the reader's ``Units``.
     - low
     - The units are read in one place, ``Units`` of the Liberty reader, which now gives voltage and leakage as well, refuses a zero unit and names the attribute's line. The datasheet and the Verilog writer both call it. The configuration reader's message is unchanged, since it names the file and the entry.
     - The refusal cases of ``tests/test_liberty.py`` and ``test_unit_the_page_cannot_read_is_refused`` in ``tests/test_datasheet.py``, which expect the attribute's line. No test checks the configuration reader's message for a missing key.
     - open
   * - V14
     - Found in this work: a transition of exactly 1.5 ns at the two smallest loads made the ``max_capacitance`` rule divide by zero.
     - low
     - A transition of exactly 1.5 ns at the smallest load gives that load.
     - ``test_transition_at_max_transition_on_the_smallest_load_gives_that_load`` in ``tests/test_max_capacitance.py``, seen failing with the division by zero before the fix.
     - closed

Findings of the incrementer gates landing
-----------------------------------------

The work of issue 9 drew and characterised ``sarail__th24comp_1`` and ``sarail__thand0_1``, added the paired benches ``observability_xor`` and ``observability_and``, the benches that put both gates beside the kit, and the fault ``thand0_inputs_swapped``. It found the cases G1 to G10 below, each by the run, the test or the reading named in its row. G1 departs from the plain reading of the work order, which asks for set, release, hold-1 and hold-0 networks, and the row says how. For G3 and G4, and in an earlier form for G6, the tests named were seen to fail on the code before the fix. The figures come from the whole ``signoff run`` of this landing unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - G1
     - With separate set, release, hold-1 and hold-0 networks (20 transistors for th24comp_1, 22 for thand0_1), every column order of th24comp_1 on one strip a side carries six nets across some gap, and a scratch router found no routing of its best-ranked order within ten minutes at 16 sites with met1 allowed. The n networks of thand0_1 have four nodes of odd degree, so they need two strips, and we did not route that form to the end.
     - medium
     - Each cell pulls X_Z down through one series-parallel network that gives the set and hold-1 terms together, and up through one that gives the release and hold-0 terms, with 18 transistors (Cell layout, section The incrementer gates on the grid). The four terms are all there and every input state drives X_Z, so the cells stay static. The inputs then need li1 joins only for B and Z in th24comp_1 and Z in thand0_1.
     - ``python -m sarail.topology --check-network`` in ``make views`` checks both pull networks at every state. In the whole run both cells pass lvs, logic, liberty and arcs, and their invariant, partial-NULL and hold-margin rows at tt, ss and ff.
     - closed
   * - G2
     - Both gates join inner nets in met1: X_Z and Z in th24comp_1, with a met1 bar that carries X_Z up the whole cell, and X_Z, Z, n_ac, n_bd and p_middle in thand0_1. The architecture (section 2) keeps met1 for the rails.
     - medium
     - None yet. Their routes came from the scratch router with met1 allowed, and it found none with li1 alone.
     - ``python -m sarail.layout.tracks`` reads 0 free inner met1 tracks for th24comp_1 and 2 of 6 for thand0_1. The rows ``layout:sarail__th24comp_1_met1`` and ``layout:sarail__thand0_1_met1`` stand in ``signoff/pending``.
     - open
   * - G3
     - The hold bench refused both gates: at C = D = 1 they hold Z high only after a rail rose again while the input was partly NULL, and the bench reached held states only by dropping rails from a set state.
     - medium
     - A held state that dropping rails cannot reach is reached by the shortest walk of legal one-rail steps from NULL that the function model takes to it.
     - ``test_held_states_of_two_rail_groups_have_routes_the_model_takes`` in ``tests/test_hold.py``, and the hold-margin rows of both cells at three corners.
     - closed
   * - G4
     - The grid canvas counted a diffusion net as shared only within its own strip, so a net that ends one strip and stands inside the next (n_hold of th24comp_1) took no contact in the second.
     - medium
     - A net counts as shared when it stands twice anywhere on its side.
     - ``test_node_shared_across_two_strips_is_contacted_in_both`` in ``tests/test_grid.py``, seen failing with the old rule put back.
     - closed
   * - G5
     - The characteriser's phase of 1 ns plus ramps was too short for thand0_1's release through four series hvt pfets at ss 125 C at the smallest load (0.88 ns), and its settling check refused the point with Z at 0.73 % of VDD.
     - medium
     - Each phase starts at 2 ns (Characterisation and models, section Sessions). Every cell's Liberty was written again with the longer phases.
     - The settling check itself, which stopped that run, and the whole run's ``liberty``, ``arcs`` and ``rebuilt`` checks.
     - closed
   * - G6
     - The leakage operating point of thand0_1 with D alone high and Z held low fell into the held-high state at ss 125 C, because the nodeset put n_bd at 1.6 V where the nfet of D leaves it at 1.07 V. Setting such nets midway flipped a state of th44_1 instead.
     - medium
     - Each state is taken with every net at its rail, and a state whose output misses its held value is taken again with the nets that reach their rail only through a device of the other kind set midway. The reader still checks the held value.
     - ``test_nets_reached_through_a_device_of_the_other_kind_are_weak``, ``test_operating_point_is_taken_again_with_weak_nets_midway`` and ``test_state_without_weak_nets_is_taken_once`` in ``tests/test_characterise.py``. An earlier form of the first, which asked for n_bd midway in every case, was seen failing before the first fix. The leakage of every state of all eight cells in the whole run.
     - closed
   * - G7
     - The scratch router of the TH22 family read the solver's verdict by searching its whole output for a word, and its pin rule let a pin join two pieces of a net. We found both while drawing these gates, and fixed them in the copy we used, which reads the solver's status line and keeps each pin a leaf. The verdicts on th44_1 in V10 came from the older copy and were not run again.
     - low
     - The router is not part of the repository. V10's account of th44_1 rests on runs we did not repeat, and th44_1 was not tried with shared networks like G1's.
     - Nothing in the repository. ``signoff run`` judges every drawing that came from the router.
     - open
   * - G8
     - On the shared network of thand0_1 the arcs of the kit bench as first written (B rising last, A falling last) are not its slowest. On the schematic at tt, A rising last and B falling last took 155 and 480 ps against 149 and 363 ps.
     - low
     - The bench ``thand0_kit`` raises A last and lowers B last, the slowest of the two orders. The kit's a22o_1 gets the same drivers.
     - The figures of ``thand0_kit`` in the whole run and the datasheet of thand0_1.
     - closed
   * - G9
     - Beside the kit, both gates release far slower than their neighbours: at tt the fall of th24comp_1 is 4.38 times that of o22a_1 and the fall of thand0_1 4.42 times that of a22o_1, and both rise more slowly and spend more energy per cycle (the datasheets give every ratio).
     - medium
     - None in this landing. Z falls only after four series hvt pfets of 0.63 um charge X_Z, where the kit's cells charge their inner node through two series pfets of 1.0 um. Wider release pfets need a new routing, since the poly contacts on level 3 keep the p diffusion at 0.63 um. The work order sets no limit on these ratios, so their rows are stretch rows.
     - The stretch rows of ``th24comp_kit`` and ``thand0_kit`` in the whole run, and the table Beside the kit of both datasheets.
     - open
   * - G10
     - Read on the first datasheet of thand0_1: its function table gave ``holds`` for inputs with both rails of a group high, which no legal input reaches, and a ``when`` with an OR split its Markdown row into extra cells.
     - low
     - The table marks those inputs as not legal, and the page escapes the bar of an OR.
     - ``test_function_table_marks_inputs_with_both_rails_of_a_group_high`` and ``test_when_with_an_or_stays_in_one_cell`` in ``tests/test_datasheet.py``, written with the fix.
     - closed

Findings of the characteriser repairs and the document corrections
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - K1
     - A retried leakage operating point ran with every input low, and the RST arcs' ``when`` left out held states.
     - low
     - Inputs set again after ``reset``, and RST arcs from held states.
     - ``tests/test_characterise_spice.py``, ``tests/test_reset_arcs.py``
     - closed
   * - K2
     - From a power-up state, a 1 ns RST pulse at ss loses the register rank's count 0, since the completions have no reset.
     - medium
     - The block's Ports table asks for 40 ns.
     - The counter's pending power-up bench.
     - open

Findings of the implant enclosure repair
----------------------------------------

Issue 30 ran a KLayout deck with the rule nsd.5a on commit 11fa110 and found what the kit's deck, and so ``signoff run``, does not check. The figures of N1 to N3 come from the runs named in each row. The tests named were written with the fix, and the test of N1 that draws the cells without the steps reproduces the failure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - N1
     - The 0.68 um output nfet of th22_1, th22_2, th22n_1 and th22d_1 reaches 0.915 um, 0.1 um under the top of the nsdm band, where nsd.5a asks for 0.125 um. Issue 30 found 1 such place in each of the four cells, 130 in signoff's abutment array and 18 in the routed block.
     - high
     - The grid and track templates step the nsdm band up over such a diffusion, and the psdm band down over a p diffusion (Cell layout, section Frame). The rule's value is read from Magic's cifoutput, and ``make implants`` checks the cells, the abutment array and the routed block, with ``signoff/known_issues`` for its misses.
     - ``tests/test_implants.py``. Run on the cells drawn without steps, the check gives the issue's count and place for th22_1, th22n_1 and th22d_1. On th22_2 as drawn at commit 11fa110 it gave the issue's count and height, with x = 0.685 um where the issue gives 0.71 um. 0.685 um is the middle of the raised diffusion's top edge. On the array and block of the commit before the fix it gave 130 and 18. It finds nothing in the 425 kit cells that hold diffusion. The fault ``implant_steps_removed`` turns the check on th22_1 to a failure. ``make implants`` after the whole run passed all 19 items.
     - closed
   * - N2
     - The first drawing of the steps ran a step out to the cell's side when it stopped within the implant spacing of it. Beside the kit's tap cell, whose nsdm starts at 1.395 um, that step at 1.04 um broke nsdm.1: signoff's ``drc`` failed th22_1 and th22_2, and ``abutment`` gave 12 places.
     - high
     - A step keeps half the implant spacing from each side, and its corner keeps the whole spacing from the tap cell's implant. The template refuses a step that cannot.
     - ``test_step_keeps_half_the_spacing_from_a_side`` and ``test_deep_step_near_a_side_keeps_the_spacing_from_a_tap_cell`` in ``tests/test_implants.py``, and ``drc`` and ``abutment`` of the whole ``signoff run``.
     - closed
   * - N3
     - th22_2's inverter stands at the left end of its strip, and its diffusion starts 0.135 um from the side, so no step can cover it under N2. The routing leaves no room to move the strip.
     - medium
     - The two output nfet fingers of th22_2 are 0.65 um wide, whose diffusion reaches 0.885 um and needs no step. Against the committed Liberty of commit 11fa110, ``make models`` of this landing gives th22_2 a fall delay at most 1.6 % and a fall transition at most 4.5 % greater, both at ss_125C_1v60, and a rise at most 1.1 % smaller. The fingers are 4.4 % narrower, which would slow a fall driven by the nfet alone by 4.6 %, the bound that the transitions at the largest load come near.
     - th22_2's Liberty, rebuilt by ``make models``, and its datasheet.
     - closed

