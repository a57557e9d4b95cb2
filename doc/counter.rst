Round counter
=============

This is the plan for the round counter block, which is not built yet. Its start, the first two ranks with their completion, is the routed block of the note Register rank block, whose Icarus test drives KI with the polarity of the port table below. Nothing else in this note has been simulated.

The counter is a 4-bit dual-rail ring for the round count of the clock-free AES key expander. It is built from the library's threshold gates and the kit's tap, tie and inverter cells (the architecture, section 8).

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
     - Active high. Puts the ring in count 0.
   * - KI
     - input
     - High requests DATA and low requests NULL. Must be high during reset.
   * - KO
     - output
     - Low once Q holds a complete DATA code and high once Q is complete NULL.
   * - Q0[3:0], Q1[3:0]
     - output
     - Dual-rail count. Bit i is 1 when Q1[i] is high, 0 when Q0[i] is high, and NULL when both are low.

KO is the inverted completion of the rank that drives Q, the same signal each rank uses to request DATA from the rank before it. A consumer takes a count while KO is low, drops KI, waits for KO to rise and raises KI for the next count.

Ring
----

The ring holds three ranks of TH22 gates, so that one DATA wavefront, one NULL wavefront and a bubble circulate.

- R1 resets to DATA 0, with TH22D_1 and TH22N_1.
- R2 and R3 reset to NULL, with TH22N_1.
- Q is driven from R2, the rank right after the DATA rank.
- The incrementer follows a NULL-reset rank, so reset drives every incrementer input low and every gate in it releases (the architecture, section 8, and row R10 of Design review findings).

When RST falls, R2 takes count 0 from R1 and Q shows it. Each later DATA wavefront reaching R2 carries the next count.

Reset and the KI join
---------------------

The rank that drives Q answers two readers, its next rank and the consumer. Its request is therefore a TH22_2 that joins KI with the next rank's completion, and that TH22_2 has no reset. It is defined after reset only if both of its inputs agree during reset.

With Q on R2, R3 is NULL during reset and requests DATA, and KI is high, so the join sets and R2 is ready to take count 0. With Q on R1 the consumer would see DATA and request NULL while R2 requests DATA. The join would keep its power-up value, and if that value were low, R1 would clear while R2 is still capturing and the only DATA token would be lost. This is case C2 of Design review findings.

The power-up bench must drive KI from a consumer that answers Q, not hold it high, because a KI tied high sets the join whichever rank drives Q and would hide this fault.
