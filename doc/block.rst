Register rank block
===================

The block ``register_rank`` is the start of the round counter: the first two register ranks of the ring, opened, with their completion. It is the first block that we place and route from the library's cells. ``python -m sarail.counter`` writes its structural Verilog, ``block/register_rank.v``, from the description of its ranks in ``sarail/counter/register_rank.toml``, and ``make block`` places and routes it with OpenROAD-flow-scripts.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - meaning
   * - RST
     - input
     - Active high, and held for at least 40 ns, as in the block's test, so that both completions settle from any power-up state. Pulses of a few nanoseconds can fail to reset the block from a power-up state at the slow corners. R1 resets to DATA with count 0 and R2 to NULL.
   * - D0[3:0], D1[3:0]
     - input
     - Dual-rail data into R1. In the counter it comes from the incrementer.
   * - KO
     - output
     - R1's inverted completion, the request to the producer of D. Low once R1 holds complete DATA, high once R1 is all NULL.
   * - KI
     - input
     - The consumer's request for Q. High asks for DATA and low for NULL. High during reset.
   * - KN
     - input
     - The rest of the ring's request, R3's inverted completion in the counter. High during reset.
   * - Q0[3:0], Q1[3:0]
     - output
     - R2's dual-rail count.
   * - K1
     - output
     - Bit 0's carry rail 1, a TH22_1 of Q1[0] and bit 0's completion, as the fourth incrementer bit will form it.

Ranks
-----

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - part
     - cells
     - inputs
   * - R1, rail 0 and rail 1 of each bit
     - ``sarail__th22d_1``, ``sarail__th22n_1``
     - A from D0[i] or D1[i], B from R1's request, RST
   * - R2, every rail
     - ``sarail__th22n_1``
     - A from R1's rail, B from R2's request, RST
   * - completion of each rank
     - ``sarail__th12_1`` per bit, ``sarail__th44_1``, ``sky130_fd_sc_hd__inv_1``
     - the two rails of each bit. R2's inverted completion is R1's request, and R1's is KO
   * - R2's request
     - ``sarail__th22_2``, no reset
     - KI and KN, fanned out to the eight R2 gates
   * - K1
     - ``sarail__th22_1``, no reset
     - Q1[0] and R2's bit 0 completion

During reset R1 holds count 0, R2 is NULL and R2's completion asks R1 for DATA. Both inputs of R2's request are high, so that gate sets from any start value. K1's inputs are both low, so it releases. Every instance is therefore defined once reset has acted. When RST falls, R2 takes count 0 and R1 returns to NULL.

Instances are named by rank, rail and bit (``rank1_rail0_bit2``, ``rank2_detect_bit0``, ``rank2_join``, ``carry1_bit0``), and the flow keeps these names.

Flow
----

``block/block.mk`` has the target ``block``. It starts the ORFS Makefile from the project's root, so the paths in ``block/config.mk`` are relative to the root and a copy of the project runs as it is. The flow works in ``build/block/work``, which starts empty on every call, and the target then copies ``6_final.odb``, ``6_final.gds`` and ``6_final.v`` through temporary names into ``build/block/``. It needs the LEF and the GDS (``make views``) of each library cell that the netlist uses.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - setting
     - value
     - why
   * - PLATFORM
     - sky130hd
     - the kit's rows, tracks and tap cell
   * - SYNTH_NETLIST_FILES
     - block/register_rank.v
     - the generator's netlist, with no synthesis
   * - ADDITIONAL_LEFS, ADDITIONAL_LIBS, ADDITIONAL_GDS
     - lef/\*.lef, lib/sarail__tt_025C_1v80.lib, build/gds/\*.gds
     - the library's views
   * - DONT_BUFFER_PORTS
     - 1
     - ORFS buffers every port by default, and the netlist is kept as written
   * - DIE_AREA, CORE_AREA
     - 0 0 46 46, 3 3 43 43
     - the platform's met4 straps need a core wider than 29 um, which a utilisation target of 30 % did not give
   * - SDC_FILE
     - block/register_rank.sdc
     - no clock, a kit inverter driving each input and 3.5 fF on each output
   * - NUM_CORES
     - 1
     - the machine's two cores are shared

Taps come from the platform's tapcell step, ``sky130_fd_sc_hd__tapvpwrvgnd_1`` at most 14 um apart. CTS finds no clock and changes nothing.

We keep the platform's ``pdn.tcl``. The block has only single-height rows, where its met1 followpins alternate VPWR and VGND as the rows do. The block's own PDN script of the architecture (section 8) is needed once ``sarail_dbl`` rows come with the incrementer bits.

Test
----

``tests/test_block.py`` compiles ``build/block/6_final.v`` in Icarus Verilog with the committed models ``verilog/sarail__*.v`` of the cells it uses and the kit's ``primitives.v`` and ``sky130_fd_sc_hd.v`` (``-DFUNCTIONAL -DUNIT_DELAY=``). The bench comes from ``sarail/counter/bench.py``. Each step changes one input, RST, KI, KN or a single rail of D, and waits 20 ns. The producer enters each code and then its NULL rail by rail once KO, KI and KN all ask for it, so the rails pass through both ranks one at a time. It sends the codes twice, with the lowest bit's rail first on the first pass and the highest bit's first on the second.

- Reset first holds KN low with KI high. R2's request must then keep its start value x, and nothing else may be x. KN then rises, and from there on every instance output is checked for x after every step.
- The bench plays the producer from KO, KI and KN. It starts the next code when KO, KI and KN are high and D is NULL, and its NULL when all three are low and D is DATA. The codes are 1 to 15 and then 0, sent twice.
- It plays the consumer and the rest of the ring. On complete DATA at Q with KI high it records a capture and lowers KI and KN, and on NULL at Q it raises them, each pair in turn in both orders.
- After every step the Python model in ``sarail/counter/model.py`` is given the same inputs, and Q0, Q1, KO and K1 must equal it. The captures must be counts 0 to 15 and 0, then 1 to 15 and 0.

A stall, where neither side can act, or a time-out ends the bench and fails the test. The same bench must fail on a copy of the netlist whose R2 request is tied high. A missing netlist or model fails the test.

Runs
----

Each run is ``make block`` with ``NUM_CORES=1`` on the shared two-core machine, then ``signoff run signoff/sarail.toml --only routed``. The trial ran before the register rank cells were drawn, on a netlist outside the repository with a TH22_1 in every rank position and kit OR2 and AND4 gates for completion. The block run first used a trial Liberty of the new cells taken on their schematics, with area 0, and the last run the Liberty of this landing. Area and utilisation come from the LEF sizes, so the Liberty does not change them. The run of the TH22 sizing landing (issue 10), whose TH22 cells use met1 only for their rails, and that of the review repairs (issue 15), where th12_1 has one output finger, ran with ``NUM_CORES=1`` on an eight-core machine.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 12 16

   * - run
     - instances (taps)
     - cell area (um2)
     - utilisation
     - routing violations
     - minutes
     - routed check
   * - trial
     - 45 (15)
     - 274
     - 19.6 %
     - 0
     - 1.5
     - LVS 288 devices, Magic and KLayout DRC clean
   * - block
     - 45 (15)
     - 319
     - 22.8 %
     - 0
     - 1.4
     - six cells as drawn, LVS 340 devices, Magic and KLayout DRC clean
   * - block, with the Liberty of this landing
     - 45 (15)
     - 319
     - 22.8 %
     - 0
     - 1.1
     - in the whole ``signoff run`` of Characterisation, with the same figures
   * - block, with the TH22 cells of the sizing landing
     - 45 (15)
     - 350
     - 25.0 %
     - 0
     - 0.7
     - LVS 376 devices, Magic and KLayout DRC clean, in the whole ``signoff run`` of that landing
   * - block, with th12_1 on the grid template
     - 45 (15)
     - 350
     - 25.0 %
     - 0
     - 0.7
     - LVS 399 devices, Magic and KLayout DRC clean, in the whole ``signoff run`` of the review repairs (issue 15)
   * - block, with the implant steps (issue 30)
     - 45 (15)
     - 350
     - 25.0 %
     - 0
     - 0.8
     - LVS 376 devices, Magic and KLayout DRC clean, in the whole ``signoff run`` of that landing, and no nsd.5a or psd.5a place in ``make implants``

The kit's KLayout deck has no rule for the enclosure of diffusion by the implants. The block built from commit 11fa110, the last before issue 30, was clean in that deck and had 18 places where nsdm enclosed diffusion by 0.1 um, under the 0.125 um of nsd.5a (design review, row N1). The run of issue 30 was ``make block`` with ``NUM_CORES=1`` on an eight-core machine.

The flow added no buffer, and the routed netlist has the generator's 30 instances with their names and nets. The floorplan step warns of 9 combinational loops although every TH22 cell has a statetable, because its arcs to Z are combinational. With no clock this changes nothing.

Reset and x
-----------

Before this landing's UDP change the bench stalled after step 2 on the routed and on the generated netlist. The UDP tables listed only 0 and 1 on every input, so a TH22N_1 or TH22D_1 with RST high and its request at x gave x, and the loop from R1 through R2's completion back to R1's request stayed x through reset. The UDP writer now puts ``?`` on every input that a row does not depend on (Characterisation, section Verilog), so RST high gives the reset value whatever the request holds. With the committed models of that landing the bench passed all 101 steps and 17 captures of the routed netlist, and the copy with R2's request tied high fails at its first ``ki_low`` step and stalls.
