Design review
=============

The architecture was reviewed by reading before any design work, and its findings are set out in the Design review of the architecture, one section each. We keep those findings here with their state, that is the fix the design now carries and the test or run that covers it. Where that test does not exist yet, the row of signoff's pending list that stands until it does is named instead.

Rows R14 to R17 come from a second review of the plan, also by reading only, which was filed as issue 5. The state is that at the end of issue 2. The library then holds ovr_srdff_1 alone, with its schematic, layout and signoff's cell checks, the Verilog model without delays, the schematic-level modes bench and the sizing runs. No Liberty, characteriser, block, fault or other bench exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A flipped VDDR cell in the row below puts its island 0.78 um from ours across the shared VSS rail. Where no metal joins the two, the kit deck applies NW.b1 (1.80 um) and fails.
     - serious
     - VDDR is one net in a block, where NW.b (0.62 um) holds. The cells declare VDDR as a joined port, and the block places VDDR cells in rows that share a VSS rail. If the abutment still reports NW.b1, a 'tool:' row stands, with the kit deck run on two strapped rows.
     - signoff abutment of ovr_srdff_1 with itself in every flip. The routed DRC of the block is pending as ``ovrgen:routed``.
   * - R2
     - After a capture of 0, the vector CLK = 0, SI = 1, A = 1 drives Q to 1, while an ff group on CLK and D keeps 0.
     - serious
     - The Liberty function is a statetable over CLK, D, A, SI, RESTORE and B with two internal nodes.
     - Pending as ``ovrgen:logic`` until the Liberty of issue 3 exists. The Verilog model's capture, shift, save and restore of both values are checked by tests/model.test.
   * - R3
     - A full-row Metal2 VDDR rail leaves sg13g2_and2_1 pin A without a Via1 access point (also and3_1, a21o_1, nor2b_2 and tielo).
     - serious
     - The Metal2 track exists only inside ovrgen cells. The block runs VDDR on Metal3 above it with a Via2 into every VDDR cell, and our signal pins reach y 1.61.
     - Routing and routed DRC of the block with such a kit cell in a VDDR row, pending as ``ovrgen:routed``.
   * - R4
     - The NWell of sg13g2_dlhq_1 reaches 0.30 um into our cell from y 1.595, which is 1.747 um from an island 2.04 um in from our edge.
     - serious
     - The island keeps 2.10 um from either cell edge. library.abuts names sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1, sg13g2_nor2b_1 and sg13g2_sdfrbpq_1.
     - signoff abutment of ovr_srdff_1 with these five neighbours.
   * - R5
     - Rails of different row pairs meet only through stripes, so with stripes for VDDR and VSS alone every rail line without a header floats.
     - serious
     - Every VDD rail line gets headers, from pdngen's power-switch insertion or else from VDDV stripes of our own and our placement script.
     - Routed LVS of the block, pending as ``ovrgen:routed``.
   * - R6
     - The flow puts a kit buffer on the SLEEP port net. Its output follows the decaying VDDV and turns the headers back on, so VDDV oscillates between about 0.6 and 1.2 V.
     - serious
     - Both nets of every always-on signal, and every ovr_aonbuf_1 and ovr_hdr_4 instance, are dont_touch before floorplan.
     - Our structural check of the routed netlist, with its own tests, pending as ``ovrgen:block``.
   * - R7
     - Counter state held in kit flip-flops survives sleep in simulation, so a restore driven from B still passes the block test.
     - serious
     - The counter's state registers are the ovr_srdff_1 chain. Q is checked against the saved count right after the restore and before any CLK edge.
     - The Icarus block test and its failure on a model copy with the restore driven from B, pending as ``ovrgen:block``. The model's loss of the main state in sleep is checked by tests/model.test.
   * - R8
     - Q lags the slave by about 1.3 ns into 0.3 pF at slow_1p08V_125C. A save from Q right after a minimum A pulse keeps the old bit or one chosen by mismatch.
     - serious
     - The latch write stacks are gated by the slave nodes s1 and s2. The minimum times from A falling and from CLK falling to B rising are characterised and published.
     - The gating is drawn in the schematic and layout of ovr_srdff_1. The separations in Liberty and the datasheet, with a second simulation at the published value and 30 % short of it, are pending as ``ovrgen:liberty`` and ``ovrgen:arcs``.
   * - R9
     - The plan priced 1,600 runs at 1.5 s. One measured run took 2.4 s and a delay run holds seven instances, which gives about 72 minutes of CI on two cores.
     - serious
     - The budget is counted in run-equivalents, at most 280 per sequential cell and corner. One extracted run is timed first, and every ngspice run has step limits and a watchdog that fails it.
     - The run-equivalents printed by every characterisation run and the CI time of a two-core run. Not built yet, since the characteriser comes with issue 3 (pending as ``ovrgen:liberty``).
   * - R10
     - Four fault copies that each re-run the characteriser cost 40 to 64 minutes.
     - serious
     - A fault's build regenerates only the patched cell's netlist and layout.
     - The build commands of the fault entries and the CI time, pending as ``ovrgen:fault:restore_from_b``, ``ovrgen:fault:latch_on_vdd`` and ``ovrgen:fault:swap_d_si``.
   * - R11
     - Six sequential cells at the grids of release 0.1 take about 84 minutes of characterisation.
     - serious
     - Before release 0.2, ovr_srdff_1 and ovr_sdff_1 go down to about 160 run-equivalents per corner and the four new cells get about 105 each.
     - The measurement that opens release 0.2. It is not due in release 0.1 and has no pending row.
   * - R12
     - The restore's A pulse loads SI into ovr_sdff_1, which has no RESTORE, so the check that its bits are unknown after wake-up fails.
     - minor
     - The ovr_sdff_1 bits are checked after wake-up and before the A pulse.
     - The Icarus block test, pending as ``ovrgen:block`` and ``ovrgen:cell:ovr_sdff_1``.
   * - R13
     - A latch stays bistable down to about 45 mV at 25 C, so with a 5 % VDDV floor (60 mV) a retention latch wrongly moved to VDD keeps its bit.
     - minor
     - vddv_min_frac is at most 0.01 (the vddv_collapsed row).
     - The retention row and the latch-on-VDD fault failing it at both corners, pending as ``ovrgen:spec:vddv_collapsed``, ``ovrgen:bench:retention`` and ``ovrgen:fault:latch_on_vdd``.
   * - R14
     - The woken flip-flop always powers up the same way, so the retention bench tests one restore polarity only and a restore of 0 can pass without any write.
     - serious
     - After wake and before the restore, a scan A pulse writes the opposite value into the slave and Q is checked. The logic vectors restore both values.
     - Not built yet, pending as ``ovrgen:bench:retention_wake_write``.
   * - R15
     - Only B, RESTORE and SLEEP are named always-on. A rail-powered kit buffer on the ISO input or the output of ovr_iso_1 loses its supply in sleep and still passes every block check.
     - serious
     - ISO is treated as always-on and isolation output nets are protected. A check from the pins requires every VDDR-domain input to be driven by ovr_aonbuf_1 and every isolation output to reach its port with no rail-powered cell between.
     - Not built yet, pending as ``ovrgen:block:iso_nets``.
   * - R16
     - No minimum time from B falling to the next CLK or A rise is characterised, and B falling after CLK rises overwrites the saved bit.
     - serious
     - Both separations are characterised for both values at the slowest B slew and published in Liberty and the datasheet.
     - Not built yet, pending as ``ovrgen:char:b_fall_separation``.
   * - R17
     - A kit antenna diode on a net driven from VDDR that is high in sleep (SO with a saved 1, the buffered SLEEP) feeds the collapsed VDDV rail. The kit's CDL and SPICE netlists confirm it. sg13g2_antennanp holds a dantenna from VSS to A (0.78 by 0.78 um) and a dpantenna from A to VDD (1.05 by 1.34 um), whose P+ anode on A is forward biased into the VDDV well. It is the kit's only antenna cell.
     - serious
     - sg13g2_antennanp is forbidden on every net driven from VDDR, and the routed netlist is checked for it.
     - Not built yet, pending as ``ovrgen:block:antenna_vddr``.
