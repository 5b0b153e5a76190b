Design review
=============

The architecture was reviewed by reading before any design work, and its findings are set out in the Design review of the architecture, one section each. We keep those findings here with their state, that is the fix the design now carries and the test or run that covers it. Where that test does not exist yet, the row of signoff's pending list that stands until it does is named instead.

Rows R14 to R17 come from a second review of the plan, also by reading only, which was filed as issue 5. Rows R18 to R25 come from the Review of the first schematic and the Review of the changed plan in the same document, which simulated the first schematic and a slave built from the plan's sizes. Row R26 comes from the extracted 68-site layout, measured in ``signoff run`` before the floorplan of issue 15. Rows R27 to R29 come from issues 33, 34 and 38, on the extracted 57-site cell.

The state is that at the end of issue 38. The library holds ovr_srdff_1, as the corrected schematic with its benches (retention, clkq, write_margin), its wired 58-site layout with the LEF, the Liberty files of both corners from our characteriser, and the Verilog model with specify delays, the header ovr_hdr_4 with its layout, LEF, Liberty, model and header bench, and the always-on buffer ovr_aonbuf_1 with its layout, LEF, Liberty, model and buffer bench. The Liberty files also carry the scan and retention constraints. The power-gated block is placed and routed by ``make block``, without its Icarus test and structural checks, and the other cells do not exist yet. Their rows in signoff/pending are named below, the signoff rows under ``ovrgen:`` and our own under ``plan:``.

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
     - signoff abutment of ovr_srdff_1 and ovr_hdr_4, which passes with no NW.b1, and ``make rows`` (``ovrgen rows``, the kit deck in flat mode on two rows with strapped VDDR tracks: each cell over its own flipped copy, and ovr_hdr_4 over ovr_srdff_1), which is clean, both in ``make check``. The unstrapped pairs of our cells are clean as well, because the deck joins the two VDDR nets by their labels, so only the unlabelled skeletons of tests/rows.test show the strap's effect. signoff's routed check of the block in ``make check`` (``signoff run signoff/ovrgen.toml`` of 23 December 2026: DRC clean, 644 devices matched by LVS), where the four headers at the left ends of rows 1 and 2 and of rows 5 and 6 face each other across the VSS rails between them, and four pairs of ovr_srdff_1 do so where the placer put them.
   * - R2
     - After a capture of 0, the vector CLK = 0, SI = 1, A = 1 drives Q to 1, while an ff group on CLK and D keeps 0.
     - serious
     - The Liberty function is a statetable over CLK, D, A, SI, RESTORE and B with two internal nodes.
     - signoff liberty and logic in ``signoff run signoff/ovrgen.toml`` of 23 December 2026. The Liberty files carry the statetable, and logic compares the extracted ovr_srdff_1 with it and with the Verilog model at both corners on the [[cell]] entry's 34 vectors, which capture both values, shift both through A and B, save, load the opposite value and restore both. The Verilog model's capture, shift, save and restore are also checked by tests/model.test.
   * - R3
     - A full-row Metal2 VDDR rail leaves sg13g2_and2_1 pin A without a Via1 access point (also and3_1, a21o_1, nor2b_2 and tielo).
     - serious
     - The Metal2 track exists only inside ovrgen cells. The block runs VDDR on Metal3 above it with a Via2 into every VDDR cell, and our signal pins reach y 1.61.
     - The routed block of ``make block``, whose step before detailed routing fails unless an sg13g2_and2_1 sits in a row with VDDR cells (four did, under the Metal3 VDDR rail), routed with no violation left, and signoff's routed DRC and LVS of 23 December 2026 passed. Our pins reach y 1.61 and also carry landing pads for the router (design notes, Pin access).
   * - R4
     - The NWell of sg13g2_dlhq_1 reaches 0.30 um into our cell from y 1.595, which is 1.747 um from an island 2.04 um in from our edge.
     - serious
     - The island keeps 2.10 um from either cell edge. library.abuts names sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1, sg13g2_nor2b_1 and sg13g2_sdfrbpq_1.
     - signoff abutment of ovr_srdff_1 and ovr_hdr_4 with these five neighbours, which passes in ``make check``.
   * - R5
     - Rails of different row pairs meet only through stripes, so with stripes for VDDR and VSS alone every rail line without a header floats.
     - serious
     - Every VDD rail line gets headers, from pdngen's power-switch insertion or else from VDDV stripes of our own and our placement script.
     - ``make pdn_trial`` (block/pdn_trial.tcl) of 23 December 2026: pdngen inserted no ovr_hdr_4, with PDN-0223 "Unable to insert power switch ... due to lack of available rows" for every row and stripe, because it keeps only switches that span two rows. The block takes the second way: one ovr_hdr_4 on each of its four rail lines and VDDV stripes on TopMetal1, and signoff's routed LVS of 23 December 2026 matched all 644 devices with VDDV as one net.
   * - R6
     - The flow puts a kit buffer on the SLEEP port net. Its output follows the decaying VDDV and turns the headers back on, so VDDV oscillates between about 0.6 and 1.2 V.
     - serious
     - Both nets of every always-on signal, and every ovr_aonbuf_1 and ovr_hdr_4 instance, are dont_touch before floorplan. ovr_aonbuf_1 runs every device from VDDR.
     - The cell's share: ``ovrgen netlist`` fails when the rail VDD of ovr_aonbuf_1, a feed-through pin, reaches a device (tests/ovrgen.test), ``ovrgen check`` in ``make check`` passes A as reaching gates only, and the retention bench of ``signoff run signoff/ovrgen.toml`` (23 December 2026) holds every row at both corners with B, RESTORE and SLEEP driven through three ovr_aonbuf_1 whose rail pins sit on the collapsing VDDV. What the flow does to the two nets of each signal is still to be checked on the routed block by our structural check, pending as ``plan:block:always_on_nets``.
   * - R7
     - Counter state held in kit flip-flops survives sleep in simulation, so a restore driven from B still passes the block test.
     - serious
     - The counter's state registers are the ovr_srdff_1 chain. Q is checked against the saved count right after the restore and before any CLK edge.
     - The Icarus block test and its failure on a model copy with the restore driven from B, pending as ``plan:block:icarus``. The model's loss of the main state in sleep is checked by tests/model.test.
   * - R8
     - Q lags the slave by about 1.3 ns into 0.3 pF at slow_1p08V_125C. A save from Q right after a minimum A pulse keeps the old bit or one chosen by mismatch.
     - serious
     - The latch write stacks are gated by the slave nodes s1 and s2. The minimum times from A falling and from CLK falling to B rising are characterised and published.
     - The gating is in the schematic of ovr_srdff_1 (the stacks of B with s1 and with s2). The times from A falling and from CLK falling to B rising are in both Liberty files as B's hold_falling on A and on CLK, from the characterisation of 23 December 2026 (350 and -182 ps at typ_1p20V_25C, 704 and 284 ps at slow_1p08V_125C). tests/timing.test ran B after A at both corners in a second simulation, which worked at the published value and was disturbed 30 % short of it, and tests/sta.test shows OpenSTA flagging a B that rises too soon after A. The datasheet is pending as ``plan:views:datasheet``.
   * - R9
     - The plan priced 1,600 runs at 1.5 s. One measured run took 2.4 s and a delay run holds seven instances, which gives about 72 minutes of CI on two cores.
     - serious
     - The budget is counted in run-equivalents, at most 280 per sequential cell and corner. One extracted run is timed first, and every ngspice run has step limits and a watchdog that fails it.
     - ``bin/ovrgen char`` prints its run-equivalents by kind. Its run of 24 December 2026 used 410 at typ_1p20V_25C and 461 at slow_1p08V_125C, over the budget, which is pending as ``plan:budget:char_srdff``, and one extracted transient was timed first (design notes, Characterisation and views). Every deck stops after 400,000 time points and then fails. On two cores (taskset) of this machine, .ci/run took 19 min 10 s on 23 December 2026 with the characterisation run twice, once by make and once by make check, which now checks what make built instead. With ovr_hdr_4, its header bench and a fourth fault, a clean clone at commit f51bf16 took 22 min 27 s on two cores the same day. With ovr_aonbuf_1, the shared characteriser and the buffer bench, a clean clone at commit 7eba8bd took 14 min 3 s on two cores the same day, of which the characterisation of ovr_aonbuf_1 took 3 s at typ_1p20V_25C and 4 s at slow_1p08V_125C. With the power-gated block and signoff's routed check, a clean clone at commit df42426 took 14 min 59 s on two cores the same day, of which the block's flow took about 2 min 30 s. With the tables of RESTORE's setup and A's pulse width, the restore_net bench and the new second simulations, a clean clone at commit e9a490e took 27 min 21 s on two cores on 24 December 2026, of which the characterisation of ovr_srdff_1 took 300 s at typ_1p20V_25C and 298 s at slow_1p08V_125C.
   * - R10
     - Four fault copies that each re-run the characteriser cost 40 to 64 minutes.
     - serious
     - A fault's build regenerates only the patched cell's netlist and layout.
     - The fault entries restore_from_b, restore_from_b_retention, swap_d_si and latch_on_vdd build with ``make netlist layout``, which never characterises, and the four were caught in 125 s in the two-core .ci/run of 23 December 2026 at commit f51bf16.
   * - R11
     - Six sequential cells at the grids of release 0.1 take about 84 minutes of characterisation.
     - serious
     - Before release 0.2, ovr_srdff_1 and ovr_sdff_1 go down to about 160 run-equivalents per corner and the four new cells get about 105 each.
     - The measurement that opens release 0.2, pending as ``plan:review:r11``.
   * - R12
     - The restore's A pulse loads SI into ovr_sdff_1, which has no RESTORE, so the check that its bits are unknown after wake-up fails.
     - minor
     - The ovr_sdff_1 bits are checked after wake-up and before the A pulse.
     - The Icarus block test, pending as ``plan:block:icarus`` and ``plan:cell:ovr_sdff_1``.
   * - R13
     - A latch stays bistable down to about 45 mV at 25 C, so with a 5 % VDDV floor (60 mV) a retention latch wrongly moved to VDD keeps its bit.
     - minor
     - vddv_min_frac is at most 0.01 (the vddv_collapsed row).
     - The vddv_collapsed row of the retention bench, now through ovr_hdr_4 with its discharge device and its rated load, met on the extracted layout in ``signoff run signoff/ovrgen.toml`` of 23 December 2026 (VDDV at 0.004 % of VDD at worst, slow_1p08V_125C). The fault latch_on_vdd (tests/faults/latch_on_vdd.patch) puts the sources of the two latch PMOS on VDD in the schematic and the layout, and signoff's faults check catches it by so_held_zero at both corners (SO at 0.9999 and 0.99998 of VDD). The restored Q stays right with the fault, 0.99995 and 0.99976 of VDD for a saved 1 and 9e-7 and 5e-6 for a saved 0 at typ_1p20V_25C and slow_1p08V_125C, although VDDV is under 0.004 % of VDD, because the latch PMOS keep their well on VDDR and the latch nodes keep their difference through the 20 us sleep. The restore rows therefore do not catch this fault, pending as ``plan:review:r13``.
   * - R14
     - The woken flip-flop always powers up the same way, so the retention bench tests one restore polarity only and a restore of 0 can pass without any write.
     - serious
     - After wake and before the restore, a scan A pulse writes the opposite value into the slave and Q is checked. The logic vectors restore both values.
     - The retention bench writes the opposite value by scan after wake-up and checks Q (rows wake_write_zero and wake_write_one) before each restore, met on the schematic at both corners. signoff logic runs the [[cell]] entry's vectors, which restore both values, in ``signoff run signoff/ovrgen.toml`` of 23 December 2026.
   * - R15
     - Only B, RESTORE and SLEEP are named always-on. A rail-powered kit buffer on the ISO input or the output of ovr_iso_1 loses its supply in sleep and still passes every block check.
     - serious
     - ISO is treated as always-on and isolation output nets are protected. A check from the pins requires every VDDR-domain input to be driven by ovr_aonbuf_1 and every isolation output to reach its port with no rail-powered cell between.
     - Not built yet, pending as ``plan:block:iso_nets`` and ``plan:cell:ovr_iso_1``.
   * - R16
     - No minimum time from B falling to the next CLK or A rise is characterised, and B falling after CLK rises overwrites the saved bit.
     - serious
     - Both separations are characterised for both values at the slowest B slew and published in Liberty and the datasheet.
     - The hazard holds for the corrected circuit. In benches/late_b.sp (``signoff sim signoff/ovrgen.toml late_b --schematic``) a B falling 0.5 ns after CLK rises overwrote a saved 1 at typ_1p20V_25C, while it survived at slow_1p08V_125C and with B crossing 50 % together with CLK. Both separations are now in both Liberty files as B's setup_rising on CLK and on A, tables over B's slew at 0.05 and 1.263 ns with the larger of the two saved values, from the characterisation of 23 December 2026. signoff/arcs.toml simulated B against CLK at 0.05 ns at both corners in its run of that day, and tests/timing.test ran it at the published value and 30 % short of it.
   * - R17
     - A kit antenna diode on a net driven from VDDR that is high in sleep (SO with a saved 1, the buffered SLEEP) feeds the collapsed VDDV rail. The kit's CDL and SPICE netlists confirm it. sg13g2_antennanp holds a dantenna from VSS to A (0.78 by 0.78 um) and a dpantenna from A to VDD (1.05 by 1.34 um), whose P+ anode on A is forward biased into the VDDV well. It is the kit's only antenna cell.
     - serious
     - sg13g2_antennanp is forbidden on every net driven from VDDR, and the routed netlist is checked for it.
     - The hazard holds for the corrected circuit. A probe run of the retention deck at typ_1p20V_25C with an sg13g2_antennanp added on SO (not kept in the repository) held VDDV at 0.24 of VDD through the saved-1 sleep and drew 1.44 uA from VDDR, against 72 pA without it (both at the end of a 340 ns sleep, the bench's length at the time). The block and its check are not built yet, pending as ``plan:block:antenna_vddr``.
   * - R18
     - D entered the master through a transmission gate, so a D held at 1 through sleep forward-biased a P+ junction into the VDDV NWell and held VDDV at 0.59 to 0.70 of VDD, with 3.5 uA from D.
     - serious
     - D enters through an inverter ahead of the master transmission gate, and no input of any cell may reach a diffusion.
     - The retention bench holds D at 1 through its second sleep, and vddv_collapsed is met on the schematic at both corners. ``bin/ovrgen check`` (R25) passes on ovr_srdff_1.
   * - R19
     - VDDR drew 102 pA per bit at typ and 385 pA at slow_1p08V_125C in sleep, largely gate leakage of the 1.0 um restore device that reads the saved bit and the wide SO driver and latch.
     - serious
     - The saved-bit devices are 0.50 um, the latch and SO driver 0.15 um with L = 0.20 um.
     - The standby figures of the retention bench at both corners (46 pA for a saved 1 and 50 pA for a saved 0 at typ, 197 and 168 pA at slow, on the schematic, after a 20 us sleep, in ``signoff run signoff/ovrgen.toml``), printed as stretch rows. Naming the run in the datasheet is pending as ``plan:views:datasheet``.
   * - R20
     - A write into s2 fights the forward inverter and one into s1 the clocked feedback, so the restore of a 0 failed with W 0.5 write devices, while the W 1.0 devices slowed Q falling to 233 ps against 199 ps for sg13g2_sdfrbpq_1.
     - serious
     - Q is buffered from s1, so the slave forward inverter can stay weak (PMOS 0.30 um). The s1 and s2 write networks are sized apart (0.70 and 0.80 um).
     - The write_margin bench (rows write_scan0, write_scan1, write_restore0, write_restore1, at most 0.5 ns of A) and the clkq goals, met on the schematic and on the extracted 58-site layout at both corners. The mos_sf figures come from signoff/skewed.toml on the schematic and are in the design notes.
   * - R21
     - Tristating the slave forward inverter during A leaves s2 undriven, and the feedback restores the old bit when A falls.
     - serious
     - Dropped. Each side is sized for its own fight.
     - The write_margin and retention benches write both polarities by scan and by restore into a slave holding the opposite value.
   * - R22
     - In a chain a saved 1 holds SO, and so the next cell's SI gate, at 1.2 V through sleep. A 1.0 um SI device adds about 40 pA per bit.
     - serious
     - SI drives one minimum inverter (0.15 um), and the write stacks take both scan polarities from local nodes.
     - The retention bench loads SO with the SI of a second ovr_srdff_1 on the collapsed rail, and its standby figures include that load at both corners.
   * - R23
     - The clock-to-Q comparison with sg13g2_sdfrbpq_1 was only reported, so a slower edge would have passed CI.
     - minor
     - A goal per edge bounds the slack of ovr_srdff_1 against sg13g2_sdfrbpq_1 at each corner. A missed goal keeps a pending row with both figures.
     - signoff goals on spec.clkq_rise_slack and spec.clkq_fall_slack, met on the extracted 58-site layout with at least 10 ps rising and 8 ps falling, both at typ_1p20V_25C, in ``signoff run``.
   * - R24
     - A standby-sized SO driver rises in 12.5 ns into 0.3 pF at slow_1p08V_125C, which overruns the B to SO characterisation budget.
     - minor
     - SO's load grid and max_capacitance stop at what a scan neighbour needs.
     - SO's loads stop at 20 fF, and its max_capacitance is 0.02 pF. B to SO at 3 slews by 7 loads took 2 to 3 run-equivalents per load at slow_1p08V_125C in the characterisation of 23 December 2026, and signoff arcs passed on SO at both corners in the runs of signoff/ovrgen.toml and signoff/arcs.toml of that day.
   * - R25
     - Only D of ovr_srdff_1 was held at 1 in a bench, so a transmission-gate input on another cell would pass CI.
     - minor
     - A structural check fails any netlist whose input port reaches a drain, source, bulk or a device that is not a MOS.
     - ``bin/ovrgen check`` on every cell in ``make check``, with its tests in tests/inputs.test (a transmission-gate input, an input on a source and on a bulk fail, a clean inverter passes, a missing or garbled netlist fails).
   * - R26
     - In the 68-site layout s1 and s2 carried 10.2 and 7.8 fF of wiring, because they ran about 16 um on Metal2 from the save stacks at the left edge to the core. After extraction clock to Q was 30 % behind sg13g2_sdfrbpq_1 (277 and 273 ps against 212 and 226 ps at typ_1p20V_25C), and the shortest restore pulse grew to 0.81 ns at slow_1p08V_125C.
     - serious
     - The A devices and save stacks sit beside the rail section, whose slave is at its left end, and the rail section is one diffusion chain with its clock pairs crossed in poly. Seven sizes were retuned on the extracted netlist. s1 and s2 now carry 3.8 and 3.4 fF.
     - The clkq goals, the write rows and the goals on ovr_srdff_1.area_um2 (at most 87.09) and ovr_srdff_1.wiring_fF (at most 30) in ``signoff run``. The clkq goals and the write rows are met at both corners. The area (57 sites against 48) and the wiring (39.1 fF against 30) are pending with their figures as ``ovrgen:goals:ovr_srdff_1.area_um2`` and ``ovrgen:goals:ovr_srdff_1.wiring_fF``.
   * - R27
     - Scalar RESTORE setup and A pulse width, taken at 0.05 ns, failed at the block's 1.11 ns RESTORE slew and 0.3 ns A edges.
     - serious
     - Liberty tables over both slews.
     - restore_net bench, tests/timing.test.
   * - R28
     - D's hold tables carried rise and fall swapped, so OpenSTA passed a slow-corner hold that captured the wrong value.
     - serious
     - Each hold test is named by D's own edge.
     - tests/timing.test (timing-4.1).
   * - R29
     - CLK's high and low and B's high pulse widths, scalars from 0.05 ns edges, failed with 0.33 and 1.263 ns edges at both corners.
     - serious
     - Liberty tables over the pulsed pin's slew.
     - tests/timing.test (timing-5.1, N.6 to N.8).
