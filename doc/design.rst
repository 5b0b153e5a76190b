ovrgen design notes
===================

ovr_srdff_1 circuit
-------------------

ovr_srdff_1 is a transmission-gate master-slave flip-flop with an LSSD scan latch that doubles as the retention latch (Zyuban and Kosonocky, section 2). The master, the slave, the Q driver and the scan write networks run from the rail VDD, which is the switched VDDV in a gated block. The retention latch, its save stacks and the SO driver run from VDDR. The topology is topologies/srdff.sch and every width is a parameter of its symbol, with the values of the cell in cells/ovr_srdff_1.sch.

The datapath is as follows:

- D enters through an inverter (d_n) and then the master transmission gate, so that no input pin touches a diffusion (R18). Every input of the cell reaches gates only, which ``bin/ovrgen check`` enforces on every netlist (R25).
- The master (m1, m2) is transparent while CLK is low and the slave (s1, s2) while CLK is high. Both hold through a clocked inverter. CLK is buffered by two inverters (clkn, clkp).
- Q is buffered from s1 by two inverters (q_n, Q), as in the kit's flip-flops, so that the output load never touches a storage node and the slave's forward inverter (s1 to s2) can stay weak.
- SI drives one minimum inverter (si_n), which drives a second local inverter (si_p). The write stacks take both scan polarities from these local nodes (R22). RESTORE drives a local inverter (restore_n).
- Each slave node has a pull-down network to VSS that is active while A is high: A in series with either RESTORE_N and the scan bit, or RESTORE and the saved bit. The A device is shared by the two paths of a side. A write into s1 (Q = 0) fights the clocked feedback, and a write into s2 (Q = 1) fights the forward inverter.
- The retention latch (r, r_n) is a pair of cross-coupled inverters on VDDR. While B is high, the stack of B and s1 pulls r_n low and the stack of B and s2 pulls r low. The slave nodes drive only gates here, so a save never disturbs the slave.
- SO is an inverter on VDDR from r_n.

The cell has 52 devices (33 NMOS, 19 PMOS). The kit's sg13g2_sdfrbpq_1 has 42 (21 NMOS, 21 PMOS) in its SPICE netlist (libs.ref/sg13g2_stdcell/spice).

Sizes
~~~~~

All lengths are 0.13 um except where given. Widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 8

   * - Group
     - Parameters
     - NMOS W
     - PMOS W
     - L
   * - clock inverters
     - wn_clk, wp_clk
     - 0.74
     - 1.12
     -
   * - D input inverter
     - wn_d, wp_d
     - 0.42
     - 0.42
     -
   * - master transmission gate
     - wn_tg, wp_tg
     - 0.42
     - 0.42
     -
   * - master forward inverter (m2)
     - wn_master, wp_master
     - 0.74
     - 1.12
     -
   * - clocked feedback, master and slave
     - wn_core, wp_core
     - 0.36
     - 0.40
     -
   * - slave transmission gate
     - wn_tgs, wp_tgs
     - 0.74
     - 1.12
     -
   * - slave forward inverter (s2)
     - wn_slave, wp_slave
     - 0.30
     - 0.30
     -
   * - Q buffer, first stage (q_n)
     - wn_qb, wp_qb
     - 0.74
     - 1.12
     -
   * - Q buffer, second stage (Q)
     - wn_q, wp_q, nf_q
     - 0.55
     - 1.12
     -
   * - SI inverter (si_n)
     - wn_si, wp_si
     - 0.15
     - 0.15
     -
   * - si_p and restore_n inverters
     - wn_local, wp_local
     - 0.30
     - 0.42
     -
   * - s1 write network (A, scan, RESTORE devices)
     - wn_write1
     - 0.70
     -
     -
   * - s2 write network (A, scan, RESTORE devices)
     - wn_write2
     - 0.80
     -
     -
   * - saved-bit restore devices
     - wn_saved
     - 0.56
     -
     -
   * - save stacks
     - wn_save
     - 0.30
     -
     -
   * - retention latch
     - wn_ret, wp_ret, l_ret
     - 0.15
     - 0.15
     - 0.20
   * - SO driver
     - wn_so, wp_so, l_so
     - 0.15
     - 0.15
     - 0.20

How the sizes were chosen
~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes were set in exploratory ngspice runs on a hand-written copy of the netlist at mos_tt, mos_ss and mos_sf, which are not kept. The figures below all come from the committed benches on the netlist that ``bin/ovrgen netlist`` writes.

- With D behind an inverter, Q equals the forward-inverter node s2 inverted. Driving Q from s2 would have put the Q driver's gate on s2 and forced a strong forward inverter, which the s2 write must overpower. In the exploratory runs that arrangement was 241 ps for Q falling at typ with the slave inverter at 0.42, against about 218 ps for sg13g2_sdfrbpq_1, and widening the inverter to fix it made the s2 write harder. Buffering Q from s1 costs two devices and keeps the slave loop small.
- The master forward inverter and the slave transmission gate take the kit's sizes (sg13g2_dfrbpq_1), which brought clock to Q under the kit's on both edges.
- The write networks were sized per side (R20). With the slave forward PMOS at 0.30 the s2 side needs 0.80 and the s1 side, which fights two PMOS in series, 0.70. A weaker clocked feedback (PMOS at 0.30) made the s1 write easy but lost the s2 write at mos_sf, -40 C, because after s2 falls the feedback must pull s1 up to regenerate (the same effect as R21). The feedback therefore stayed at 0.42 on the schematic. After its later retune (below) the skewed corners were run again on the schematic (Results after extraction).
- The saved-bit devices (wn_saved) are 0.50, against 1.0 before, because the one whose gate is the saved 1 sits with VDDR on its gate through sleep (R19). Going to 0.30, and the save stacks to 0.30, saved only about 7 pA at typ in the exploratory runs, so we kept the wider devices and their restore margin.
- The latch and the SO driver are at the minimum width with L = 0.20 (R19). The SO driver's drive limit is a matter for the characteriser (R24).
- The layout's floorplan was drawn first, and then seven sizes were retuned on its extracted netlist, one ``signoff run --only pex,spec`` at a time, each against the clkq goals, the write rows and the standby bound of 46 and 52 pA at typ_1p20V_25C. The master inverter and slave transmission gate PMOS went from 1.00 to 1.12, which is as wide as the rail section's poly contacts allow. The Q driver's output NMOS went from 0.74 to 0.55 and the slave inverter NMOS from 0.42 to 0.30, which unload q_n and s1 and took about 8 ps off Q rising. The clocked feedback went to 0.36 (NMOS) and 0.40 (PMOS), the save stacks to 0.30 and the saved-bit devices to 0.56, which balanced the two restores under 0.5 ns at slow_1p08V_125C. Narrowing the Q driver's first stage (0.60/0.90) made both edges slower and was dropped.
- The figures under Results at schematic level were taken with the sizes before that retune.

Results at schematic level
~~~~~~~~~~~~~~~~~~~~~~~~~~

Clock to Q into three sg13g2_inv_1 at 0.1 ns clock slew, ``signoff sim signoff/ovrgen.toml clkq --schematic`` (both cells from their schematic netlists):

.. list-table::
   :header-rows: 1

   * - Corner
     - ovr_srdff_1 rise
     - ovr_srdff_1 fall
     - sg13g2_sdfrbpq_1 rise
     - sg13g2_sdfrbpq_1 fall
   * - typ_1p20V_25C
     - 203 ps
     - 190 ps
     - 215 ps
     - 218 ps
   * - slow_1p08V_125C
     - 302 ps
     - 285 ps
     - 326 ps
     - 327 ps

``signoff run`` simulates kit cells from their extracted layouts. Before our layout existed, it simulated ovr_srdff_1 from its schematic, so the clkq goals were met against a kit cell with parasitics, and the comparison is fair only after extraction (see Results after extraction). In that run of 22 December 2026 the kit cell took 212 ps rising and 226 ps falling at typ_1p20V_25C and 326 and 346 ps at slow_1p08V_125C, against 199 and 187 ps, and 297 and 281 ps, for ovr_srdff_1. The least slack was 13 ps rising and 39 ps falling, both at typ_1p20V_25C.

Shortest A pulse, 50 % to 50 % with 0.1 ns edges, that writes the slave over the opposite value, ``signoff sim signoff/skewed.toml write_margin --schematic``. Our own rows bound it at 0.5 ns at the locked corners, and the skewed corners are only printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - scan 0
     - scan 1
     - restore 0
     - restore 1
   * - typ_1p20V_25C
     - 0.24 ns
     - 0.20 ns
     - 0.28 ns
     - 0.25 ns
   * - slow_1p08V_125C
     - 0.36 ns
     - 0.30 ns
     - 0.43 ns
     - 0.36 ns
   * - mos_sf, 1.08 V, -40 C
     - 0.33 ns
     - 0.21 ns
     - 0.46 ns
     - 0.46 ns
   * - mos_sf, 1.08 V, 125 C
     - 0.37 ns
     - 0.29 ns
     - 0.46 ns
     - 0.38 ns

With mismatch, 30 samples at typ_1p20V_25C (``signoff sim signoff/ovrgen.toml write_margin --schematic --corner typ_1p20V_25C --samples 30``), the longest pulses needed were 0.26 ns for scan 0, 0.22 ns for scan 1, 0.30 ns for restore 0 and 0.28 ns for restore 1, with a sigma of 9 to 15 ps. Every sample wrote.

Retention and standby
~~~~~~~~~~~~~~~~~~~~~

The retention bench (benches/retention.sp) runs two sequences, one per saved value. Each captures the value, saves it with B, loads the opposite value with CLK, turns the header off, lets VDDV fall, wakes, writes the opposite value by a scan A pulse and then restores. The wake-up write makes the restore a real write of either polarity, whatever state the slave powers up in (R14). D stays at 1 through the second sleep (R18). The header is ovr_hdr_4, instantiated by name, and the rest of the switched domain is its rated load, 1.8 pF and 98.6 Mohm on VDDV (ovr_hdr_4 header, Rated domain). B, RESTORE and SLEEP each come through an ovr_aonbuf_1 from an ideal source at its input, with the buffer's rail pin on VDDV as in a row of the gated block and its VDDR on a source of its own (ovr_aonbuf_1 always-on buffer). SO drives the SI of a second ovr_srdff_1 on the same collapsed rail (R22). The deck runs at a reltol of 1e-4, because with the default the steps across the 4 ns VDDV ramp at wake-up grew to 0.8 ns and the retention latch flipped within one of them, with nodes driven past the rails. A run with a 20 ps step limit kept the saved bit, as does the tighter tolerance. With the buffers in the sequence, trapezoidal integration stopped on a time step too small at the second wake-up at mos_sf, -40 C, so the deck uses Gear integration, as the characteriser does.

The locked rows (restored_one, restored_zero, vddv_collapsed, so_held_one, so_held_zero) and our own rows (loaded_zero, loaded_one, wake_write_zero, wake_write_one) pass on the schematic at both locked corners and at mos_sf, -40 and 125 C, in ``signoff sim signoff/skewed.toml retention --schematic``. With the bare 4 um PMOS and 200 fF and 200 kohm that stood in for the header before, VDDV fell to 0.44 % of VDD at mos_sf, 125 C. With ovr_hdr_4 and its discharge device it stayed under 0.06 % at every corner in the same command of 23 December 2026.

Each sleep lasts 20 us and the standby current is averaged over its last microsecond. The floating nodes of the collapsed domain take microseconds to settle, and a 340 ns sleep, as in the first version of the bench, read 72 pA at typ_1p20V_25C where the settled figure is 46 pA. One header serves 16 bits, so the bench also prints each bit's current with a sixteenth of the header's off current added. Standby current of VDDR per bit, with SO loaded as above, on the schematic with ovr_hdr_4, from ``signoff sim signoff/ovrgen.toml retention --schematic`` and ``signoff sim signoff/skewed.toml retention --schematic`` of 23 December 2026:

.. list-table::
   :header-rows: 1

   * - Corner
     - saved 1
     - saved 0
     - header off current
     - saved 1, with the header's share
     - saved 0, with the header's share
   * - typ_1p20V_25C
     - 47.4 pA
     - 50.5 pA
     - 0.265 nA
     - 64.0 pA
     - 67.1 pA
   * - slow_1p08V_125C
     - 193 pA
     - 164 pA
     - 2.23 nA
     - 332 pA
     - 303 pA
   * - mos_sf, 1.08 V, -40 C
     - 7.1 pA
     - 7.7 pA
     - 0.028 nA
     - 8.9 pA
     - 9.5 pA
   * - mos_sf, 1.08 V, 125 C
     - 1.06 nA
     - 1.39 nA
     - 34.7 nA
     - 3.23 nA
     - 3.55 nA

At the hot corners the header's share is larger than the bit's own current. After extraction, a saved 1 costs 54 pW per bit at typ_1p20V_25C, or 74 pW with the header's share (Results after extraction), against 721 pW of leakage for sg13g2_sdfrbpq_1 left powered (its cell_leakage_power in the kit's typ_1p20V_25C Liberty). The first schematic drew 102 pA at typ with a saved 1 and no SI load (Design review of the architecture, Review of the first schematic).

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ovrgen.toml`` simulates every bench on the netlist that it extracts from the layout, as ``signoff extract signoff/ovrgen.toml ovr_srdff_1`` writes it (52 devices, no wire resistance). The figures below come from ``signoff run signoff/ovrgen.toml --only spec`` of 24 December 2026 on the 57-site layout with landing pads (The power-gated block), at the two locked corners. The 68-site layout that came before gave 277 and 273 ps for Q rising and falling at typ_1p20V_25C, with 52.4 fF of wiring.

The retention rows and our own loaded and wake_write rows hold at both corners, with the extracted ovr_hdr_4 and its rated load in the bench. The standby current of VDDR per bit is 44.8 pA with a saved 1 and 51.3 pA with a saved 0 at typ_1p20V_25C, and 192 and 164 pA at slow_1p08V_125C. With a sixteenth of the header's off current they are 61.3 and 67.9 pA at typ_1p20V_25C and 331 and 303 pA at slow_1p08V_125C. VDDV fell to 0.004 % of VDD at slow_1p08V_125C.

Clock to Q into three sg13g2_inv_1 at 0.1 ns clock slew, both cells extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - ovr_srdff_1 rise
     - ovr_srdff_1 fall
     - sg13g2_sdfrbpq_1 rise
     - sg13g2_sdfrbpq_1 fall
   * - typ_1p20V_25C
     - 207 ps
     - 222 ps
     - 212 ps
     - 226 ps
   * - slow_1p08V_125C
     - 314 ps
     - 342 ps
     - 326 ps
     - 346 ps

The 58-site layout before it gave 202 and 218 ps at typ_1p20V_25C and 307 and 336 ps at slow_1p08V_125C. Both clkq goals are met, with at least 5 ps rising and 3.8 ps falling. Shortest A pulse of the write_margin bench at 0.1 ns edges (scan 0, scan 1, restore 0, restore 1): 0.26, 0.23, 0.29 and 0.27 ns at typ_1p20V_25C and 0.41, 0.36, 0.46 and 0.46 ns at slow_1p08V_125C, against the 0.5 ns rows. The search steps by about 4 %, so both restores at slow_1p08V_125C are two steps inside their rows. With slower edges the writes need longer pulses, which the Liberty's A pulse width gives (Scan and retention constraints). ``signoff sim signoff/skewed.toml write_margin --schematic`` of 23 December 2026, on the schematic with the same sizes, wrote every case within 0.38 ns at mos_sf, 1.08 V, -40 and 125 C. The skewed corners were not run on the extracted layout.

Faults
~~~~~~

Each fault is a patch in tests/faults that changes the schematic and the layout of ovr_srdff_1 together, so that the copy still passes lvs and only a functional check can catch it. signoff's faults check plants each in a copy of the project, rebuilds the netlists and layouts there, and runs the check that its [[fault]] entry names.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - restore_from_b
     - the s2 A device, which the scan and restore paths of that side share, is driven from B
     - logic, and the retention rows (restore_from_b_retention)
   * - swap_d_si
     - D and SI are swapped
     - logic
   * - latch_on_vdd
     - the sources of the two latch PMOS are on VDD instead of VDDR
     - so_held_zero

The latch_on_vdd patch moves only the latch PMOS sources. The island's tie, its NWell and the SO driver stay on VDDR, because ovrgen netlist refuses a VDDR pin that reaches no device, and the SO driver's P+ source on VDDR in a well on the rail would forward-bias once VDDV collapses. In the layout the patch cuts the VDDR track over the latch's source contact, takes that contact to the VDD rail in Metal3 and bridges VDDR across the cut in Metal3. With the patch, a probe run of the retention bench on the extracted copy (``signoff sim signoff/ovrgen.toml retention`` at each corner, 23 December 2026) gave these figures, all as shares of VDD:

.. list-table::
   :header-rows: 1

   * - Corner
     - Restored Q, saved 1
     - Restored Q, saved 0
     - Lowest VDDV
     - Highest SO, saved 0
   * - typ_1p20V_25C
     - 0.99995
     - 9.1e-7
     - 3.0e-6
     - 0.9999
   * - slow_1p08V_125C
     - 0.99976
     - 4.9e-6
     - 4.0e-5
     - 0.99998

SO, whose driver still runs from VDDR, reads the decayed latch and fails so_held_zero at both corners, but the restore brings back the right value. The latch PMOS keep their well on VDDR, and a probe of the earlier bench found the latch's high node still at 0.22 V (typ_1p20V_25C) and 0.09 to 0.11 V (slow_1p08V_125C) at the end of the 20 us sleep, enough for the latch to fall back to its old value when VDDV returns. The restore rows alone would not catch this fault (R13, pending as ``plan:review:r13``).

Characterisation and views
--------------------------

``make lib`` characterises each cell on the netlist that ``signoff extract`` writes, at both locked corners, and writes build/lib/ovrgen_CORNER.lib and build/verilog/CELL.v. ``make views`` copies them to views/, where signoff's rebuilt check compares them with the next build. The generic code is in lib/ovrgen. spice.tcl runs the decks, program.tcl builds the input waveforms with their measured edges and checks, char.tcl turns them into decks, runs the batches and searches and reduces the runs to edge, pin and leakage figures, and liberty.tcl and verilog.tcl write the views. A topology's file in char/ (char/srdff.tcl, char/hdr.tcl, char/aonbuf.tcl) holds only its programs, its plan of points and its Liberty function. With the shared code moved out of it, char/srdff.tcl went from 1,531 to 1,071 lines and char/hdr.tcl from 197 to 180, and the Tcl of lib/ovrgen from 2,427 to 3,127 lines, counted with ``wc -l`` at commits 468a2a3 and 7eba8bd. The characterisation of ovr_srdff_1 and ovr_hdr_4 on the moved code gave the same figures files (apart from the run time), the same Liberty and Verilog and the same decks as before, all compared with ``diff`` on the same extracted netlists.

Runs
~~~~

Each measurement is one ngspice deck, with the corner's model sections as signoff writes them, ``.option seed=1`` and the solver options of signoff's own decks (Gear integration, KLU, reltol 1e-3), at a maximum step of 10 ps. As many decks run at once as ``nproc`` gives, each in the folder of its worker with a start-up file that sets one thread. A deck runs from a ``.control`` block that stops the transient after 400,000 time points, and its ``ended`` measure just before the stop time then fails, so a run that does not end is a failure and never a skipped point. A measure that ngspice cannot take fails the run, except the delay of a constraint test, where a missing crossing means that the cell was disturbed.

Before the grids were chosen, one transient of the extracted ovr_srdff_1 was timed on this machine on 23 December 2026: one instance over 12 ns, with two clock edges into 10 fF, took 6.2 s with a 1 ps maximum step and 0.9 s with a 10 ps step and KLU, which moved the clock to Q delays by 0.3 ps. The characteriser's own clock deck of one instance into 300 fF, 5.9 ns long, took 1.2 s. The grids below therefore stay at the plan's sizes.

A run-equivalent is one instance simulated for up to 12 ns, so a deck of seven instances that lasts 13 ns counts 14. Every run of ``bin/ovrgen char`` prints its run-equivalents and simulated nanoseconds by kind. The run of 24 December 2026 with 8 workers:

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock
     - Scan and transparent
     - Setup and hold of D
     - Scan and retention constraints
     - Total
     - Time
   * - typ_1p20V_25C
     - 56
     - 64
     - 72
     - 218
     - 410
     - 103 s
   * - slow_1p08V_125C
     - 56
     - 84
     - 72
     - 249
     - 461
     - 107 s

The six leakage states are operating points and are not counted. The budget is 280 per corner, which both corners exceed since RESTORE's setup and the pulse widths became tables over the slews. That stands in signoff/pending as ``plan:budget:char_srdff``. In the two-core .ci/run of a clean clone at commit e9a490e, before CLK's and B's widths became tables (337 and 380 run-equivalents), the characterisation of ovr_srdff_1 took 300 s at typ_1p20V_25C and 298 s at slow_1p08V_125C. With 2 workers, an earlier run of the same day without the scan and retention constraints (192 and 229 run-equivalents) took 5 min 8 s on this machine, with 9 min 28 s of processor time.

Grids and definitions
~~~~~~~~~~~~~~~~~~~~~

Delays are taken at 50 % of VDD and slews between 20 and 80 %, as in the kit's Liberty, and an input ramp of slew s runs rail to rail in s / 0.6. Every side input is held static for 0.4 ns (0.68 ns at slow_1p08V_125C) before a measured edge, and an output must be within 10 % of its rail at the end of its window.

.. list-table::
   :header-rows: 1

   * - Arc
     - Input slews (ns)
     - Loads (pF)
     - Side state
   * - CLK to Q
     - the kit's seven, 0.0186 to 2.5074
     - the kit's seven, 0.001 to 0.3
     - B, SI and RESTORE high
   * - CLK to SO, while B is high
     - the kit's seven
     - 0.001 to 0.02 (seven)
     - SI and RESTORE high
   * - A to Q
     - 0.05, 0.3294, 1.263
     - the kit's seven
     - the slower of the scan and the restore path
   * - B to SO
     - 0.05, 0.3294, 1.263
     - 0.001 to 0.02 (seven)
     - A low
   * - SI to Q, RESTORE to Q, while A is high
     - 0.05, 1.263
     - 0.001, 0.039, 0.3
     - for RESTORE, the slower of its two edges
   * - setup and hold of D
     - 0.0186, 0.3294, 1.263 for D and CLK
     - 0.001
     - B, SI and RESTORE high
   * - RESTORE setup to A, A pulse width
     - 0.0186, 0.3294, 1.263 for RESTORE and A
     - 0.001
     - the slave at the opposite value

The CLK deck of one slew holds all seven loads as separate instances. SO's loads stop at 20 fF, which is a scan neighbour's SI (1.2 fF) and a long wire in the row, and its max_capacitance says so (R24).

A constraint test captures a 1 over a 0 and then a 0 over a 1. A setup test moves D to the captured value before the clock and a hold test moves D away from it after the clock, and each figure goes under D's own edge. A test works when Q reaches its new level within the window, stays there, and comes no more than 1 % later than the clock to Q delay of the CLK deck at the same clock slew and 1 fF. This is the push-out that signoff's arcs check uses for hold. The search starts from a bracket taken from that delay and the two ramps and halves it four times. The published value is the working end of the last bracket, and a bracket whose ends were never shown to work and to fail stops the characterisation. At the smallest slews the last step is 17 ps for setup and 22 ps for hold at typ_1p20V_25C, and at a D slew of 0.3294 ns it is 55 ps.

Internal energy is the charge drawn from VDD (Q arcs) or VDDR (SO arcs and the saved state) over the event's window, times VDD, less the leakage of the window and less the charge that the supply put into the load. Pin capacitance is the charge of the pin's source over its edge, divided by VDD, with every output still. D has two internal_power groups, one with CLK low, where the master follows it, and one with CLK high. Leakage is read from operating points with the slave and the latch set by nodeset, for the four stored states with VDD up and for sleep (VDD at 0 V) with each saved value.

Liberty and Verilog
~~~~~~~~~~~~~~~~~~~

The Liberty files have pg_pin groups (VDD primary_power, VDDR backup_power, VSS primary_ground), a related_power_pin on every pin, power_down_function on Q and SO, retention_cell, and retention_pin on B (save) and on RESTORE (restore). The function is a statetable over CLK, D, SI, A, RESTORE and B with the main state IQ and the saved state IS (R2). OpenSTA 3.1 and Yosys read both files with no warning.

The Verilog model is topologies/srdff.v under the cell's name with a specify block. Its delays are those of the typical Liberty at the grid point nearest 0.1 ns input slew and the load of three sg13g2_inv_1 (3 x 2.87 fF in the kit's typical Liberty), which is 1 fF for Q and 7.5 fF for SO.

Results
~~~~~~~

Setup and hold of D at 0.0186 ns on both D and CLK, from the characterisation of 24 December 2026 (``make views``). Each figure is named by D's own edge, as in the Liberty's rise_constraint and fall_constraint, so the hold of D rising follows a captured 0 and the hold of D falling a captured 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup, D rising
     - Setup, D falling
     - Hold, D rising
     - Hold, D falling
   * - typ_1p20V_25C
     - 136 ps
     - 163 ps
     - 42 ps
     - 16 ps
   * - slow_1p08V_125C
     - 208 ps
     - 252 ps
     - 70 ps
     - 28 ps

VDDR current per bit in sleep, from the characteriser's operating points in the same run, with SO unloaded: 44.7 pA (saved 1) and 48.6 pA (saved 0) at typ_1p20V_25C, and 192 and 164 pA at slow_1p08V_125C. The retention bench, which loads SO with a second cell's SI, gives 44.9 and 50.2 pA at typ_1p20V_25C in ``signoff run signoff/ovrgen.toml`` of the same day. The cell leaks 588 pW with VDD up at typ_1p20V_25C (542 to 636 pW over the stored states) in that characterisation, against 721 pW for sg13g2_sdfrbpq_1 in the kit's Liberty. Pin capacitance at typ_1p20V_25C in the same run is 3.25 fF on CLK, 1.89 fF on D, 1.19 fF on SI, 1.93 fF on A, 1.37 fF on B and 8.08 fF on RESTORE.

In ``signoff run signoff/ovrgen.toml`` of 24 December 2026, liberty and logic pass at both corners, logic on the vector sequence of the [[cell]] entry, which captures both values, shifts both through A and B, saves, loads the opposite value and restores both (R14). With that sequence signoff's arcs check simulates no constraints and leaves out the SI, RESTORE and CLK to SO arcs and the energy of CLK, A and B, so ``make check`` also runs signoff/arcs.toml, the same library without the sequence, with ``--only liberty,arcs``. Its run of the same day passed all 124 items, with the setup and hold of D working at their table values and disturbed 30 % short of them. tests/liberty.test checks the typical Liberty's clock to Q at 0.3294 ns and 64.8 fF against a second simulation with ngspice's default integration and a 2 ps step, in the functional side state: 447 and 476 ps in the table against 446 and 476 ps.

Scan and retention constraints
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A controller runs the save, sleep and restore sequence, and these checks let timing analysis protect it. The pulse widths of CLK, A and B and RESTORE's setup to A grow with the slews, so they are tables up to each pin's max_transition (1.263 ns, and 2.5074 ns on CLK), given below. B's setup to CLK and to A rising is a table over B's slew at 0.05 and 1.263 ns, the grid's slowest (R16). The other checks, SI's setup and hold, RESTORE's hold and B rising after A and after CLK, are scalars taken with 0.05 ns edges on both pins, the slew that signoff assumes for a scalar constraint. They were not simulated with slower edges, so timing analysis applies them at slews where they have not been shown to hold. Every check is taken with 1 fF on Q and SO. Each deck tests both values, and the larger of the two is published, except for SI, whose Liberty groups carry both edges. The figures come from the characterisation of 24 December 2026 (``make views``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Check
     - Liberty
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - SI setup to A falling, SI rising / falling
     - SI, setup_falling on A
     - 601 / 505 ps
     - 941 / 941 ps
   * - SI hold after A falling, SI rising / falling
     - SI, hold_falling on A
     - -409 / -268 ps
     - -636 / -410 ps
   * - RESTORE rising ahead of an A pulse
     - RESTORE, non_seq_setup_rising on A
     - table below
     - table below
   * - RESTORE falling after A falling
     - RESTORE, hold_falling on A
     - -219 ps
     - -330 ps
   * - B rising after A falling (R8)
     - B, hold_falling on A
     - 350 ps
     - 704 ps
   * - B rising after CLK falling (R8)
     - B, hold_falling on CLK
     - -182 ps
     - 284 ps
   * - B falling ahead of CLK rising, B at 0.05 / 1.263 ns (R16)
     - B, setup_rising on CLK
     - -341 / -1014 ps
     - -607 / -1302 ps
   * - B falling ahead of A rising, B at 0.05 / 1.263 ns (R16)
     - B, setup_rising on A
     - -757 / -1124 ps
     - -996 / -1488 ps
   * - CLK high / low
     - CLK, min_pulse_width (rise / fall_constraint)
     - table below
     - table below
   * - A high
     - A, min_pulse_width
     - table below
     - table below
   * - B high
     - B, min_pulse_width
     - table below
     - table below

Each pulse width is a table over the pulsed pin's own slew (related_pin_transition). CLK's high pulse captures a 1 over a 0 and a 0 over a 1 with D settled, and its low pulse does the same at the rising edge that ends it. B's high pulse saves each value over the opposite one. A's width is the longest of four writes over the opposite value: a scan write of 1 and of 0, and, with RESTORE long settled and SI at the slave's old value, the restore of a saved 1 and of a saved 0. A pulse with slow edges spends less of its width above threshold, so the widths grow with the slew, and from 0.3294 ns on most of them are one ramp wide (see the tests below). A and B stop at their max_transition of 1.263 ns. Figures are typ_1p20V_25C / slow_1p08V_125C.

.. list-table::
   :header-rows: 1

   * - Slew
     - CLK high
     - CLK low
     - A high
     - B high
   * - 0.0186 ns
     - 194 / 216 ps
     - 205 / 336 ps
     - 349 / 567 ps
     - 474 / 833 ps
   * - 0.3294 ns
     - 569 / 575 ps
     - 572 / 582 ps
     - 617 / 767 ps
     - 742 / 1298 ps
   * - 1.263 ns
     - 2132 / 2142 ps
     - 2135 / 2148 ps
     - 2173 / 2216 ps
     - 2126 / 2137 ps
   * - 2.5074 ns
     - 4212 / 4223 ps
     - 4215 / 4230 ps
     -
     -

At 0.0186 ns the capture of a 0 sets CLK's high width. The capture of a 1 works from 115 ps at typ_1p20V_25C and 186 ps at slow_1p08V_125C.

RESTORE's setup is taken with A high for exactly its published width at A's slew, because a slow RESTORE that is still rising through a short pulse leaves the restore stack's RESTORE device conducting weakly, and the restore of a saved 1 does not finish. A sequence that meets both figures therefore restores. The rows are RESTORE's slew and the columns A's slew (index_1 and index_2 of the Liberty table).

.. list-table::
   :header-rows: 1

   * - RESTORE slew
     - typ, A 0.0186 / 0.3294 / 1.263 ns
     - slow, A 0.0186 / 0.3294 / 1.263 ns
   * - 0.0186 ns
     - 84 / 21 / -173 ps
     - 145 / 126 / -144 ps
   * - 0.3294 ns
     - 230 / 150 / -11 ps
     - 242 / 255 / 2 ps
   * - 1.263 ns
     - 963 / 882 / 476 ps
     - 1013 / 780 / 440 ps

In the block, ovr_aonbuf_1 drives eight RESTORE pins (about 8 fF each at typ_1p20V_25C) and the wire, and RESTORE reaches the far pin with a slew of 0.74 ns at typ_1p20V_25C and 1.11 ns at slow_1p08V_125C (restore_net bench, below). There the controller must lead A by about 0.48 and 0.71 ns. The scalars that the characterisation of 23 December 2026 took with 0.05 ns edges, 88 and 149 ps, failed in the same bench on 24 December 2026, before the tables replaced them.

The tests are defined as follows:

- A test whose output moves (SI and RESTORE setup, B after A and after CLK, the pulse widths) works when the output reaches its level, never moves back by a tenth of the swing, and comes no more than 1 % later than in the same deck at the bracket's working end, which runs first as a step of its own. A working end that does not work stops the characterisation.
- SI's setup also needs the slave nodes s1 and s2 to be 30 % of the swing apart, the right way round, when A crosses. At the Q-based boundary (409 ps for SI falling at typ_1p20V_25C) the slave sits near its balance point after A falls, and a second simulation with another time step resolved it the other way 0.55 ns later.
- A test whose output must stand (SI and RESTORE hold, B falling ahead of CLK and A) works when the output ends within 10 % of its level and never moves by half the swing, which is signoff's allowance for an output that should stand.
- A pulse is at least one rail-to-rail ramp wide from 50 % to 50 %, so that it reaches the rail, and a pulse width that works at every step is published as the shortest pulse tested. CLK's widths from 0.3294 ns on and A's and B's at 1.263 ns did so at both corners. The searches of CLK's and B's widths take six bisection steps and all others four.
- B rises after A falls at the end of a 0.5 ns A pulse, the bound of the write_margin rows, and after CLK falls at the end of a 0.5 ns CLK pulse.

Negative separations mean that the second edge may come first. The negative figures for B falling ahead of CLK and A rising say that the latch survives a capture or a scan write that overlaps the end of the save, by the half-swing rule above. The controller's sequence keeps A and B apart and B low while CLK is high, as the architecture requires, and these figures are the margin behind it at the two characterised corners only. Both Liberty files are for typ_1p20V_25C and slow_1p08V_125C. At a fast corner (ff, 1.32 V) the published SI hold and the negative B separations fail, so there the controller must keep A and B apart and B low while CLK is high with no overlap at all, because the sequence is the only protection.

These searches used 218 run-equivalents at typ_1p20V_25C and 249 at slow_1p08V_125C in the run of 24 December 2026 (Runs, above).

Checks of the constraints
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/arcs.toml simulates SI's setup and hold, RESTORE's hold and B's setup to CLK at 0.05 ns, and each pulse width at 18.6 ps, and its run of 24 December 2026 passed all 130 items. It does not simulate non-sequential checks, nor B's checks against A and B after CLK, since the legal inputs never hold A and B high together. tests/timing.test is our own second simulation, with decks in tests/cases and the solver options of the characteriser. At both corners it runs SI's setup (SI falling), RESTORE's setup (a saved 1, RESTORE at 1.263 ns, A at 0.3294 ns and its published width), A's pulse width at 0.3294 ns (the restore of a saved 1), B rising after A and B falling ahead of CLK (B at 0.05 ns) once at the published value, where the cell must work, and once 30 % short of it, where it must be disturbed. In the run of 24 December 2026 nine of the ten pairs passed. At slow_1p08V_125C the restore at RESTORE's published setup (780 ps) came 1.03 % later than with RESTORE settled, against 0.98 % in the characteriser's deck, so the published value lies within a picosecond of the 1 % boundary. That case is a listed miss in tests/all.tcl. At both corners it also runs the pulse widths at the published width only, for both values, because 30 % short of a width that is one ramp wide still works: CLK low at 1.263 ns and B high at 0.3294 ns, and between grid points, where OpenSTA interpolates, CLK high at 2.0 ns and CLK low and B high at 0.174 ns. CLK high at 0.3294 ns runs at slow_1p08V_125C. The decks keep each edge's 50 % time and slope, so a pulse shorter than its ramp is the triangle that its two edges leave. All of these passed on 24 December 2026. The closest was B high at 0.3294 ns at typ_1p20V_25C, whose save of a 0 came 0.92 % later than with a long pulse. The same file runs D's hold at slow_1p08V_125C with CLK at 1.263 ns and D at 0.0186 ns, a captured 1 with D falling at fall_constraint (492 ps) and a captured 0 with D rising at rise_constraint (211 ps), and both held in the run of 24 December 2026.

The restore_net bench (benches/restore_net.tcl), which signoff runs at both corners, takes the published figures through the block's RESTORE net: ovr_aonbuf_1 into the RESTORE pins of eight ovr_srdff_1 on 60 um of Metal2 in eight RC segments. Odd bits save a 1 and even bits a 0, and SI of each bit is SO of the one before. The bench captures, saves, writes the opposite value by scan, captures the opposite value and restores, with A at 0.3 ns slew and its published width, and RESTORE crossing 50 % at the far pin the published setup ahead of A. It reads both figures from the corner's Liberty at the slews that a first run of the same deck measures, and moves A until the simulated lead is within 2 ps of the setup. In ``signoff run signoff/ovrgen.toml --only spec`` of 24 December 2026 every bit wrote and restored both values at both corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - RESTORE slew at the far pin
     - Setup used
     - A width used
   * - typ_1p20V_25C
     - 0.74 ns
     - 480 ps
     - 591 ps
   * - slow_1p08V_125C
     - 1.11 ns
     - 714 ps
     - 748 ps

tests/sta_chain.tcl runs OpenSTA on two ovr_srdff_1 in a scan chain with the typical Liberty and the controller's sequence of tests/cases/sta_chain.sdc, and tests/sta.test reads its report. The report shows the setup and hold of SI, the hold and setup of B against A and CLK, RESTORE's hold and non-sequential setup, and the worst pulse width (A high). With B rising 1 ns after A falls every check is met except RESTORE's non-sequential setup, which OpenSTA 3.1 sets against the A edge one period before RESTORE's launch, and with B rising 0.1 ns after A falls B's hold against A is violated.

Rules for the parts not built yet
---------------------------------

These rules come from the second review of the plan (R15 to R17) and bind the block and the cells that follow:

- B, RESTORE, SLEEP and ISO are always-on signals. Each is two nets, port to ovr_aonbuf_1 and buffer to loads, and both are dont_touch before floorplan. The output net of every ovr_iso_1 is protected in the same way up to its port. A check of the routed netlist, started from the pins, must find every VDDR-domain input driven by ovr_aonbuf_1 and every isolation output reaching its port with no rail-powered cell between.
- No sg13g2_antennanp may sit on a net driven from VDDR (SO, the buffered always-on nets), because its P+ diode to the VDD rail feeds the collapsed domain in sleep. Such nets are repaired by layer jumps or by a diode of ours to VSS only, and the routed netlist is checked for it.
- B must fall a characterised time before the next rising edge of CLK or A. The separation goes into the Liberty as a constraint.

Physical template
-----------------

Our cells are placed in ordinary sg13g2_stdcell rows and abut kit cells at both edges and across both rails. Every layout procedure draws from the constants in ``::ovrgen::template`` (layout/template.tcl). Values are in um from the lower left corner of the unflipped cell. Kit figures are those of the sg13g2_stdcell LEF and GDS and of the rule values in the KLayout DRC deck of the PDK, and rule names are the kit's.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Constant
     - Value
     - Set by
   * - ``height``, ``site``
     - 3.78, 0.48
     - kit CoreSite
   * - ``vss_rail``, ``vdd_rail``
     - y -0.22 to 0.22, y 3.56 to 4.00
     - Metal1 rails of the kit cells, full width
   * - ``sub_tie``
     - y -0.15 to 0.15
     - P+ Activ under VSS, as in most kit cells
   * - ``well_tie``
     - y 3.63 to 3.93
     - N+ Activ under VDD, as in most kit cells
   * - ``nwell_band``, ``nwell_overhang``
     - y 1.75 to 4.17, 0.24
     - VDDV NWell of most kit cells, which ends 0.39 past the VDD edge
   * - ``island``
     - y 0.39 to 1.59
     - NW.f (0.24) to the substrate tie, NW.b1 (1.80) to the flipped row above
   * - ``island_edge_clearance``
     - 2.10
     - NW.b1 plus the 0.30 that kit neighbours reach into our cell
   * - ``island_nwell_clearance``
     - 1.80
     - NW.b1 to the VDDV NWell of the cell itself
   * - ``nwell_strip``
     - y 3.39 to 4.17
     - VDDV NWell over island columns, 1.80 above the island, enclosing the well tie by NW.e (0.24)
   * - ``island_pmos``
     - y 0.70 to 1.28
     - NW.c (0.31) inside the island, which limits PMOS W to 0.58 per finger
   * - ``island_nmos``
     - y 1.90 to 3.08
     - NW.d (0.31) to the island and to the strip
   * - ``vddr_track``
     - y 0.79 to 1.19
     - design value, Metal2 over the full cell width, the VDDR pin
   * - ``pin_reach``
     - 1.61
     - a Via1 centred at y 1.50 or above keeps M2.b (0.21) to the track

VDDR island
~~~~~~~~~~~

The PMOS of the always-on devices sit in an NWell island on VDDR, which is tied through an N+ tap inside it and Metal1 and Via1 to the VDDR track. Each cell that uses VDDR has at least one island. Kit NWell ends at y 4.17, so a flipped row above, which shares our VDD rail, has NWell down to y 3.39. The island is a different net and must keep NW.b1 from it, which puts its top at 1.59. Its bottom keeps NW.f from our substrate tie, at 0.39. In island columns the VDDV NWell is cut back to the strip, which keeps the same 1.80 from the island and still holds the well tie of the rail.

The island PMOS sit at the bottom of their columns and the NMOS above them, the reverse of the usual order. Only NMOS fit inside the clearances, so the restore networks and other NMOS-heavy groups are placed there.

Kit NWell normally reaches 0.24 past a cell edge, but a few cells reach further (GDS bounding box of the merged NWell):

.. list-table::
   :header-rows: 1

   * - Kit cell
     - Left
     - Right
   * - sg13g2_slgcp_1
     - 0.30
     - 0.30
   * - sg13g2_dlhq_1
     - 0.25
     - 0.30
   * - sg13g2_o21ai_1
     - 0.24
     - 0.29
   * - sg13g2_nor2b_1, sg13g2_nor2b_2
     - 0.27
     - 0.24

The edge clearance of 2.10 is NW.b1 plus the largest of these. signoff's default neighbours would not expose them, so library.abuts names sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1, sg13g2_nor2b_1 and sg13g2_sdfrbpq_1 (Design review of the architecture, R4). The Template probe of that review records a skeleton cell with a 2.10 clearance as clean with the main and extra kit decks beside all five. It also records that the clearance has no slack. At 2.08, NW.b1 fired beside sg13g2_slgcp_1, sg13g2_dlhq_1 and sg13g2_o21ai_1, and at 2.04 beside sg13g2_nor2b_1 as well, which agrees with the overhangs above.

VDDR track and pins
~~~~~~~~~~~~~~~~~~~

VDDR runs mid-row on Metal2 because the block's power grid drops via stacks onto the Metal1 rails, where a Metal2 wire would short to them. The track exists only inside ovrgen cells. A full-row Metal2 rail would leave some kit pins without an access point (Design review of the architecture, R3). Pin A of sg13g2_and2_1 has Metal1 only from y 0.405 to 0.96. A Via1 there must be centred at 0.48 or below to keep its Metal2 pad 0.21 from the track, but at 0.505 or above to keep its Metal1 pad M1.b (0.18) from the VSS rail. The low pins of sg13g2_and2_2, and3_1, and3_2, a21o_1, nor2b_2 and tielo are the same. In a block, VDDR therefore runs on Metal3, the horizontal layer above, directly over our track, with a Via2 into every VDDR cell and ties to the VDDR stripes.

Our signal pins reach y 1.61. The kit via Via1_XX has a 0.20 high Metal2 pad and a 0.21 high Metal1 pad, so centred at y 1.50 it stays inside the pin and its Metal2 ends 0.21 above the track. Note that the track is 0.40 wide, over the 0.39 width of M2.e, and a Metal2 wire running beside it for more than 1.0 needs 0.24.

Pin access
~~~~~~~~~~

Reaching y 1.61 is not enough for OpenROAD's detailed router. The first run of the block stopped in global routing with DRT-0073 (no access point) on CLK of ovr_srdff_1, and probes of one pin at a time showed that D, SI, A, B, Q and SO had none either, while every pin of the kit's cells had. The router's pin access tries a Via1 at the centre of each pin rectangle and at some track positions, and accepts it when the via's pads and a short Metal2 stub beside it keep their spacing to the cell's own Metal2. The internal Metal2 of ovr_srdff_1 runs on five tracks at a 0.41 pitch, and a Metal1 pin between two of them had no such position in any row.

Each signal pin of ovr_srdff_1 therefore carries a landing pad, a Metal1 rectangle the size of the Metal1 pad of Via1_XX, centred on a free track between two used ones. SI lands on t2, Q over s2 at the top of its column and D on t3. A and B land above track 5 and CLK beside the right edge, after the change that the block needed (The power-gated block). The SO driver moved to the left end of the island, ahead of the tap and the latch and with its output outermost, so that r and r_n start to its right and t2 and t3 stay free over the SO pad. The cell kept its 58 sites at this step.

``ovrgen pins`` (``make pins``) checks this for every row cell before a block is run. For each signal pin in the cell's LEF, one OpenROAD run places the cell 224 times in a floorplan of 16 CoreSite rows: R0 and MY in the R0 rows, MX and R180 in the MX rows, at all seven offsets to the 0.42 Metal2 tracks of the platform (the site is 0.48), and 16 rows because the 0.48 Metal1 tracks shift from row to row. Only that pin is connected, and the run calls ``pin_access`` as the flow does before global routing. DRT names only one placement of each group of equivalent placements (112 groups here), so a failure counts for every placement of a named group, and the run fails when our grouping and DRT's count disagree. A placement also fails when DRT finds no valid access pattern for it (DRT-0085). One run per pin is needed, because DRT reports only the first failing master and pin and then stops. Synthetic one-pin cells in tests/cases, a Metal1 pin between two Metal2 bars, fail in 112 of 224 placements with the bars 0.745 apart and pass in all with 0.750.

Islands across a shared VSS rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flipped VDDR cell in the row below has its island at y -1.59 to -0.39, 0.78 from ours. This is legal only because both islands are VDDR, where the same-net spacing NW.b (0.62) applies, and the kit deck treats them as one net only where metal joins them (Design review of the architecture, R1). No geometry avoids it, since 1.80 of clearance would leave 0.69 of island and a PMOS needs 0.77 (a 0.15 Activ with NW.c on both sides). A block always joins the islands through its VDDR grid, and it places VDDR cells in rows that share a VSS rail so that its routed DRC covers this case. The cells declare VDDR as a joined port. If signoff's abutment rows still report NW.b1, that item becomes a 'tool:' row with the kit deck run on two strapped rows standing in.

The Template probe of the same review records that in flat mode the unstrapped pair gave NW.b1 and the strapped pair was clean. In deep mode, which signoff uses for the front-end rules, an unstrapped pair of two instances of one cell was clean as well. An abutment pass of a cell with itself therefore says nothing about this case, and the strapped two-row run is still needed. ``ovrgen rows CELL`` builds it. It places the cell and a copy mirrored about its VSS rail, joins the two VDDR tracks with Via2 and Metal3 straps as a block would, and runs the kit's deck in flat mode on the pair, which must give no error. On the skeleton VDDR cell of tests/rows.test the strapped pair is clean and the unstrapped pair gives one NW.b1 error across the shared rail.

Layout of ovr_srdff_1
---------------------

The cell is drawn by layout/srdff.tcl, with the rail section in layout/srdff_rail.tcl. Its floorplan keeps the slave nodes short: the A devices and the save stacks, which write and read s1 and s2, sit next to the rail section, whose slave is at its left end. The latch nodes r and r_n and the write nodes w1 and w2 run further, because they load only the latch, the saved-bit devices and the write stacks, never the clock-to-Q path. From left to right (x in um of the 58-site layout; the 57-site one moved the s2 A device into the restore strip and the rail section 0.51 to the left):

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - x
     - Group
   * - 0.65 to 3.49
     - RESTORE inverter and the two SI inverters, on the rail, with the VDDV band up to 3.80.
   * - 4.11 to 6.69
     - Scan paths in the NMOS row above the island's clearance: [w2] restore_n·si_p [VSS] si_n·restore_n [w1], with the series node between each pair uncontacted.
   * - 6.59 to 10.99
     - The VDDR island, 1.80 from the VDDV band on its left, with the SO PMOS, the island tap and the latch PMOS from left to right. The SO and latch NMOS sit above them at y 1.90.
   * - 10.89 to 13.69
     - Restore paths: [w1] RESTORE·r_n [VSS] r·RESTORE [w2], and the s2 A device A [s2] on the same w2 contact. The s1 A device [w1] A [s1] sits below it in the NMOS row at y 0.48, where no island lies, and shares its gate.
   * - 13.90 to 17.97
     - Save stacks [r] B·s2 [VSS] s1·B [r_n].
   * - 18.59 to 27.09
     - Rail section, one diffusion chain from left to right: Q driver, slave, master, D inverter and clock inverters, with CLK outermost. The clock pairs of opposite polarity on NMOS and PMOS (around s1 and m1) are crossed in poly.

The supplies of the latch and SO NMOS, which sit over VDDR contacts, climb to a VSS bar under the VDD rail that drops through the scan strip's VSS contact. Other upper-row VSS contacts drop straight to the rail. Five Metal2 tracks carry the nets between the groups, each net over the stretch that it spans. si_p runs on a Metal1 lane at y 0.60 under the scan strip, and r joins its column and the l1 gate on a Metal1 lane at y 1.30 over the island.

``make layout`` of 23 December 2026 draws the cell with no Magic DRC error, and ``signoff run signoff/ovrgen.toml`` of the same day passed drc, abutment, lvs (52 devices, 11 ports), pex, lef, original and rebuilt. ``ovrgen rows ovr_srdff_1`` found the strapped pair clean in the kit deck. ``make picture`` writes a PNG of the built GDS into build/picture.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Devices
     - Extracted wiring
     - Five largest nets
   * - ovr_srdff_1
     - 57 sites (27.36 um, 103.42 um2)
     - 52
     - 39.1 fF
     - VSS 11.7, VDDR 6.8, VDD 6.2, RESTORE 5.8, r_n 5.6 fF (the 58-site layout)
   * - sg13g2_sdfrbpq_1
     - 35 sites (63.50 um2)
     - 42
     - 20.1 fF
     - VSS 5.8, VDD 5.3, net4 4.6, RESET_B 3.1, dbbb 2.8 fF
   * - sg13g2_dfrbpq_1
     - 27 sites
     - 32
     -
     -

The width and wiring of ovr_srdff_1 are CELL.area_um2 and CELL.wiring_fF of that run. The widths of the kit cells are the SIZE of their LEF in the kit, and the wiring of sg13g2_sdfrbpq_1 is the sum of the coupling capacitors of its netlist that the same run extracted. Net sums are the extracted coupling capacitors of each net in build/signoff/ovrgen/netlists, where a capacitor counts on both of its nets. The slave nodes carry s1 3.8 fF and s2 3.4 fF, against 10.2 and 7.8 fF in the 68-site layout, and the clocks clkn 3.7 and clkp 3.8 fF. The device counts of the kit cells are those of their netlists in the kit's SPICE library.

The cell misses the 48-site and 30 fF goals. Most of the width is the NMOS row above the island and its clearances, which holds 16 of the 17 NMOS of the scan, latch, restore and save groups in about 13 um of strip. The lower halves of the clearance columns beside the island stay nearly empty, because the single channel between two rows of NMOS there takes one row of poly contacts, one Metal1 lane and the lowest Metal2 track, and the nets of a lower strip must leave it without crossing. Two trials were dropped: an island tap butted on the SO driver's source broke pSD.i, and plain contacts at the ends of the save stacks made the save of a 1 fail in the write_margin bench at slow_1p08V_125C, where r stayed at 0 V through the B pulse. Its cause was not found, and the 58-site layout saves both values there with B pulses down to 0.25 ns (the bench's deck run by hand with shorter B pulses). What the goals need is the scan, restore and save strips in two rows with their nets routed over poly and a second channel, about 5 um of strip, and with it shorter RESTORE, r, r_n, w1 and w2.

ovr_hdr_4 header
----------------

ovr_hdr_4 is the power switch of a gated block. While SLEEP is low it connects the always-on supply VDDR to the row rail VDD, which is VDDV in a gated block. The switch is ten sg13_lv_pmos fingers of 0.58 um, 5.80 um in all, with their sources on VDDR and their drains on the rail. They sit in a VDDR island and not in the rail's own NWell, because a P+ source on VDDR in that well would forward-bias into the domain once it collapses. The topology is topologies/hdr.sch and the sizes are in cells/ovr_hdr_4.sch.

A weak sg13_lv_nmos from the rail to VSS shares the gate. While SLEEP is high it holds the collapsed rail at 0 V, so that the domain ends in a defined state whatever the balance of the switch's off current and the domain's leakage, and a latch wrongly left on the rail cannot keep its bit on a few percent of VDD (R13). In an operating point of the schematic netlist at each corner (a probe, not kept in the repository) it drew 35 uA from a full rail at typ_1p20V_25C and 18 uA at slow_1p08V_125C, so the crowbar current while SLEEP crosses mid-rail stays below these figures. It also gives VSS a device, which the netlister requires of every pin.

.. list-table::
   :header-rows: 1

   * - Device
     - Parameters
     - W (um)
     - L (um)
     - Fingers
   * - switch PMOS
     - wp_switch, nf_switch
     - 5.80
     - 0.13
     - 10
   * - discharge NMOS
     - wn_discharge, l_discharge
     - 0.15
     - 0.50
     - 1

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - SLEEP
     - input
     - switch off while high, driven from VDDR
   * - VDD
     - inout
     - the switched rail (VDDV), as in every row cell
   * - VDDR
     - inout
     - the always-on supply, on the Metal2 track
   * - VSS
     - inout
     - ground

Rated domain
~~~~~~~~~~~~

One ovr_hdr_4 is rated for a domain of 16 ovr_srdff_1 and 64 sg13g2_nand2_1 clocked at 125 MHz, with a data activity of 0.2 (a data net changes in one cycle in five). Every Q and nand output drives one A and one B input of a nand2_1 (2.886 and 2.978 fF) and 10 um of wire at 0.173 fF/um, 7.59 fF in all, and every CLK pin has 20 um of clock wire at 0.145 fF/um. The wire figures are those of set_wire_rc in the ihp-sg13g2 platform of OpenROAD-flow-scripts, and the rest come from the typical Liberty files, ours and the kit's. The energy per cycle is as follows:

.. list-table::
   :header-rows: 1

   * - Item
     - Energy per cycle
   * - 16 ovr_srdff_1: CLK internal energy (11.72 + 14.74 fJ), and 0.2 of a Q change (CLK to Q at 0.1 ns and 7.59 fF less the quiet CLK rise, the D energy with CLK low, and the Q net)
     - 537.8 fJ
   * - 16 clock nets of 6.15 fF (3.25 fF pin and the wire), charged from the rail
     - 141.6 fJ
   * - 64 sg13g2_nand2_1: 0.2 of an output change (2.42 fJ internal and 5.46 fJ into the net)
     - 101.0 fJ
   * - total
     - 780.4 fJ

At 125 MHz and 1.2 V this is 81.3 uA with the leakage, and the benches use 81 uA as the rated current. At 100 MHz it would be 65 uA. Glitches and the clock buffers' own energy are not counted. The domain's leakage is 16 x 588.03 + 64 x 81.25 pW, 12.2 nA at 1.2 V, which the benches put on VDDV as 98.6 Mohm at both corners. The slow Liberty files would give 17.5 Mohm, and the discharge device holds the collapsed rail at 0 V either way.

The domain's capacitance was estimated by hand at about 0.9 pF (the nand nets that end high, half the Q nets and about 30 fF of each flip-flop's internal nodes). One probe run at typ_1p20V_25C, not kept in the repository, woke the real domain (the extracted ovr_srdff_1, the nand2_1 in four layers of 16 and the wire capacitors) through the schematic ovr_hdr_4. It took 1.41 pF of charge and reached 95 % of VDD in 2.45 ns at typ_1p20V_25C and 3.88 ns at slow_1p08V_125C. A plain capacitor of 1.66 pF (typ) and 1.72 pF (slow) gives the same wake-up, because the cells go on drawing charge late in the ramp, and the benches use 1.8 pF. The NWell junction of the domain is in neither netlist.

Layout of ovr_hdr_4
~~~~~~~~~~~~~~~~~~~

layout/hdr.tcl draws the cell on the template of every VDDR cell. The island starts at the 2.10 edge clearance and holds the ten fingers in one diffusion strip at y 0.70 to 1.28, source first and last, with its N+ tap at the right end. Each source takes a Via1 to the VDDR track straight above it, and each drain a Metal1 column to the VDD rail. The gates are joined by a poly comb over the strip, which runs on into the left clearance to the discharge NMOS, where the one poly contact and the SLEEP pin sit. The cell has no rail PMOS, so its VDDV NWell is only the strip under the VDD rail that holds the well tie. The width is 23 sites (11.04 um, 41.73 um2), of which the island takes 6.46 um and the two clearances the rest.

In the two-core .ci/run of 23 December 2026 at commit e523158, ``signoff run signoff/ovrgen.toml`` passed drc, abutment (with ovr_srdff_1 and the five kit neighbours), lvs, pex, lef, original and rebuilt for the cell. Its extracted wiring is 4.8 fF in ``signoff run signoff/ovrgen.toml --only pex`` of the same day. ``ovrgen rows ovr_hdr_4`` and ``ovrgen rows --below ovr_srdff_1 ovr_hdr_4``, which puts the header over a flipped ovr_srdff_1 with the two tracks strapped, were clean in the kit's deck in flat mode in that run. Both are in ``make check``.

Note that the unstrapped pairs of both cells were clean in that deck as well (``ovrgen rows --unstrapped``, run by hand on 23 December 2026), although their islands face each other 0.78 um apart. The kit deck joins the two VDDR nets by their port labels, so on our cells the strap changes nothing in the result. The skeleton cells of tests/rows.test have no labels and show the strap's effect: one NW.b1 error unstrapped, none strapped, also for a skeleton over a second skeleton of another width.

Results of ovr_hdr_4
~~~~~~~~~~~~~~~~~~~~

The header bench (benches/header.sp) holds three headers, each with its own VDDR source: one on at the rated current, one off into a rail held at 0 V, and one woken from collapsed into the rated domain load. In ``signoff run signoff/ovrgen.toml`` of 23 December 2026, on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Drop at 81 uA
     - Off current
     - Wake-up to 95 %
     - Peak in-rush
   * - typ_1p20V_25C
     - 2.19 % of VDD
     - 0.265 nA
     - 2.65 ns
     - 1.26 mA
   * - slow_1p08V_125C
     - 3.64 % of VDD
     - 2.23 nA
     - 4.06 ns
     - 0.73 mA

The drop meets the header_drop row (at most 5 % of VDD) at both corners. The restore must wait for the wake-up time of the slow corner, 4.06 ns after SLEEP falls, at the rated load, and proportionally longer for a larger domain. ``signoff sim signoff/skewed.toml header --schematic`` gave drops of 2.34 and 2.68 % and off currents of 0.028 and 34.7 nA at mos_sf, 1.08 V, -40 and 125 C.

The characteriser (char/hdr.tcl) measures SLEEP's capacitance from one transient of two instances, with the rail held at VDD for the rising edge, as before sleep, and at 0 V for the falling edge, as after a collapse, and the leakage of VDDR at two operating points: on (SLEEP low, rail unloaded) and off (SLEEP high, rail at 0 V). Each corner takes 2 run-equivalents and 2 operating points, about 1 s. From the characterisation of 23 December 2026:

.. list-table::
   :header-rows: 1

   * - Corner
     - SLEEP rise
     - SLEEP fall
     - Leakage on
     - Leakage off
   * - typ_1p20V_25C
     - 7.57 fF
     - 7.21 fF
     - 125 pW
     - 317 pW
   * - slow_1p08V_125C
     - 7.23 fF
     - 6.95 fF
     - 300 pW
     - 2.40 nW

SLEEP's internal energy is -4.73 fJ rising and +4.72 fJ falling at typ_1p20V_25C, because the gate's charge returns through VDDR. The Liberty group is a coarse-grain switch with VDD as an internal_power pg_pin whose switch_function is SLEEP and whose pg_function is VDDR, and OpenSTA 3.1 and Yosys read both files with no warning. signoff's logic and arcs checks have no logic to judge in a switch, so the header bench stands in for them. tests/liberty.test compares SLEEP's capacitance and the off leakage of the typical Liberty with a second simulation at another SLEEP slew and ngspice's default integration, which agree within 0.1 %. The Verilog model (topologies/hdr.v) drives VDD from VDDR while SLEEP is low and VSS is 0, and to X otherwise, and tests/hdr_model.test runs it in Icarus.

Header insertion by pdngen
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make pdn_trial`` runs block/pdn_trial.tcl in OpenROAD. It places eight cells, two of them ovr_srdff_1, on six rows of 188 sites, puts VDDV on the Metal1 followpins and VDDR and VSS stripes on TopMetal1, defines ovr_hdr_4 with ``define_power_switch_cell -control SLEEP -power_switchable VDD -power VDDR -ground VSS`` and inserts it with a grid whose ``-power_switch_cell`` is ovr_hdr_4. It then reports every switch and every VDDV rail line. With our header pdngen placed no switch, and printed for every row and stripe:

    [WARNING PDN-0223] Unable to insert power switch (PSW_ROW_0_0) at (7.6800, 3.7800), due to lack of available rows.

pdngen keeps only a switch that spans at least two rows (``inst_rows.size() < 2`` in src/pdn/src/power_cells.cpp of OpenROAD), as its own test cell does, which is two rows high on a site of its own. With a double-height abstract of the same pins on a 0.48 by 7.56 site, the trial put one header at each VDDR stripe in every double row, so every VDDV rail line had two. pdngen also makes vias only between its own shapes and the switches' pins, so it never reaches the Metal2 VDDR track of ovr_srdff_1 from a Metal3 rail. The option of the installed OpenROAD is ``-power_switchable``, not ``-switched_power``.

The block therefore follows the second plan of the architecture (The block): VDDV gets stripes of its own that tie all rail lines, a placement script of ours puts ovr_hdr_4 on every rail line, and the Via2 into each VDDR cell's track is our own step. A double-height header would let pdngen insert it, at the cost of a second template for the cell.

ovr_aonbuf_1 always-on buffer
-----------------------------

ovr_aonbuf_1 drives B, RESTORE and SLEEP in a gated block, where they must stay driven from VDDR all the way from their ports through sleep (R6). It is two inverters in series, and every device runs from VDDR, with both PMOS in a VDDR island. The rail VDD crosses the cell on its Metal1 rail and reaches no device. The topology is topologies/aonbuf.sch and the sizes are in cells/ovr_aonbuf_1.sch.

.. list-table::
   :header-rows: 1

   * - Device
     - Parameter
     - W (um)
     - L (um)
   * - input inverter NMOS, PMOS
     - wn_in, wp_in
     - 0.30, 0.42
     - 0.13
   * - output inverter NMOS, PMOS
     - wn_out, wp_out
     - 0.42, 0.58
     - 0.13

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - A
     - input
     - from a port of the block, reaching MOS gates only
   * - X
     - output
     - driven from VDDR
   * - VDD
     - inout
     - the row rail (VDDV in a gated block), passing through
   * - VDDR
     - inout
     - the always-on supply, on the Metal2 track
   * - VSS
     - inout
     - ground

The symbol marks VDD with ``feedthrough=true``. ``ovrgen netlist`` fails when such a pin reaches a device, and when any other pin reaches none, so a device on the rail cannot creep into the cell. ``ovrgen check`` confirms that A reaches gates only.

Sizing
~~~~~~

The load is the B net of the block's eight-bit scan chain: eight B pins of ovr_srdff_1 (1.37 fF each in the typical Liberty) and 60 um of Metal2, which is 152 ohm and 10.1 fF with the Metal2 values of set_layer_rc in the ihp-sg13g2 platform of OpenROAD-flow-scripts, about 21 fF in all. Its output slew must stay under 0.5 ns at slow_1p08V_125C. In schematic probes into 21 fF (not kept in the repository), an output PMOS of one 0.58 um finger, the most that the island takes in one finger, gave a 20 to 80 % rise of 265 ps at slow_1p08V_125C, and two fingers of 0.56 um, as in sg13g2_buf_1, gave 142 ps. The single finger meets the slew with room, keeps the island short and leaks less, so it was kept. The input inverter's size moved the delay by under 10 ps.

The same buffer drives RESTORE, whose eight pins (about 8 fF each in the typical Liberty) and wire come to about 75 fF. There RESTORE reaches the far pin with a slew of 0.74 ns at typ_1p20V_25C and 1.11 ns at slow_1p08V_125C in the restore_net bench of ``signoff run signoff/ovrgen.toml --only spec`` of 24 December 2026, inside RESTORE's max_transition of 1.263 ns. RESTORE's setup to A is a table over that slew (Scan and retention constraints), so with the single finger the controller leads A by about 0.5 ns at typ_1p20V_25C and 0.7 ns at slow_1p08V_125C. In a restore that is paced in nanoseconds this costs nothing.

Layout
~~~~~~

layout/aonbuf.tcl draws the cell on the template of every VDDR cell. The island starts at the 2.10 um edge clearance and holds both PMOS in one strip with their shared VDDR source in the middle, which takes a Via1 to the VDDR track, and the N+ tap at its right end. Each NMOS sits in the clearance on its own side, near the VSS rail. A and A_N reach the PMOS gates along poly just above the island's diffusion, and X and A_N run in Metal1 above it. The cell has no rail PMOS, so its VDDV NWell is only the strip under the VDD rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Devices
     - Extracted wiring
   * - ovr_aonbuf_1
     - 14 sites (6.72 um, 25.40 um2)
     - 4
     - 3.1 fF
   * - sg13g2_buf_1
     - 4 sites (1.92 um, 7.26 um2)
     - 4
     - 1.5 fF

The two edge clearances take 4.20 um of the width, and the island 2.38 um. The wiring is the sum of the coupling capacitors of each cell's extracted netlist in ``signoff run signoff/ovrgen.toml --only pex,spec`` of 23 December 2026, in which the buffer bench extracted sg13g2_buf_1 as well. ``signoff run signoff/ovrgen.toml --only drc,abutment,lvs,pex,lef,original`` of the same day passed all six checks with the cell, abutment included with ovr_srdff_1, ovr_hdr_4 and the five named kit neighbours. LVS matches VDD as a pin with no device on both sides. ``ovrgen rows ovr_aonbuf_1`` and ``ovrgen rows --below ovr_srdff_1 ovr_aonbuf_1`` were clean in the kit's deck in flat mode, and both are in ``make check``.

Characterisation and views
~~~~~~~~~~~~~~~~~~~~~~~~~~

char/aonbuf.tcl (102 lines) measures A to X on the kit's 7 by 7 grid from one deck per input slew, with the seven loads as separate instances, and reads A's capacitance at 0.0966 ns and 1 fF. Leakage comes from one operating point per input state. An edge's window is 0.3 ns plus 16 ns per pF (1.7 times as long at slow_1p08V_125C), because a 0.58 um PMOS takes over 2 ns to slew into 0.3 pF. A corner takes 70 run-equivalents at typ_1p20V_25C and 105 at slow_1p08V_125C and 2 operating points, about 2 s with 6 workers on this machine and 3 to 4 s with 2 workers in the two-core .ci/run at commit 7eba8bd.

The Liberty cell has ``always_on : true``, pg_pin groups VDD (primary_power), VDDR (backup_power) and VSS (primary_ground), VDDR as related_power_pin of A and X, the function A and ``!VDDR + VSS`` as X's power_down_function. signoff's liberty check, which has OpenSTA and Yosys read both files, passed with no warning, and its arcs check passed every delay, slew, capacitance, leakage and energy item of the cell at both corners in ``signoff run signoff/arcs.toml --only liberty,arcs`` of 23 December 2026. Our leakage is the power of VDD and VDDR only. signoff also counts the gate current that A's source delivers, so with A high it gives 47.7 pW where the Liberty has 41.4 pW at typ_1p20V_25C, within its bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - A capacitance
     - Leakage, A low
     - Leakage, A high
   * - typ_1p20V_25C
     - 1.81 fF
     - 54.6 pW
     - 41.4 pW
   * - slow_1p08V_125C
     - 1.76 fF
     - 281 pW
     - 227 pW

The Verilog model (topologies/aonbuf.v) passes A to X while VDDR is 1 and VSS is 0, and gives X otherwise, whatever the rail does. Its specify delay is the typical Liberty's at the grid point nearest 0.1 ns and three sg13g2_inv_1. tests/aonbuf_model.test runs it in Icarus, and tests/aonbuf.test checks the program, the leakage states, the Liberty group and the specify line.

Results of ovr_aonbuf_1
~~~~~~~~~~~~~~~~~~~~~~~

The buffer bench (benches/buffer.sp) drives ovr_aonbuf_1 and sg13g2_buf_1 in the same deck at 0.1 ns input slew, each into the B pins of eight ovr_srdff_1 and 60 um of Metal2 in eight RC segments, and measures at the buffer's output pin. The slew rows bind at 0.5 ns and the delay rows are stretch rows. From ``signoff run signoff/ovrgen.toml --only pex,spec`` of 23 December 2026, on the extracted netlists:

.. list-table::
   :header-rows: 1

   * - Corner
     - ovr_aonbuf_1 delay, rise and fall
     - sg13g2_buf_1 delay, rise and fall
     - ovr_aonbuf_1 slew, rise and fall
   * - typ_1p20V_25C
     - 186, 172 ps
     - 126, 121 ps
     - 173, 127 ps
   * - slow_1p08V_125C
     - 278, 264 ps
     - 183, 179 ps
     - 269, 210 ps

Our buffer is 60 to 95 ps slower than the kit's, which has twice the output PMOS. In a sleep sequence that is paced in nanoseconds this costs nothing, and the slew meets its row at both corners.

The retention bench reads each buffer's VDDR current over the last microsecond of each sleep. The B and RESTORE buffers hold a low input and the SLEEP buffer a high one:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input low (B, RESTORE)
     - Input high (SLEEP)
   * - typ_1p20V_25C
     - 45.5 pA
     - 96.2 pA
   * - slow_1p08V_125C
     - 260 pA
     - 227 pA

The SLEEP figure includes the gate current of the header's SLEEP pin. Unloaded, the buffer with A high drew 34.5 pA at typ_1p20V_25C in a probe of the extracted netlist, in line with the Liberty's 41.4 pW. Every retention row, locked and our own, holds at both corners with the buffers in the sequence, with margins as before. In ``signoff run signoff/ovrgen.toml --only spec`` of 23 December 2026, with Gear integration, restored_one read 1.00003 and 0.99981 of VDD, restored_zero 2.7e-7 and 1.2e-6, and vddv_collapsed at most 3.0e-6 and 3.9e-5 at typ_1p20V_25C and slow_1p08V_125C. The standby figures of the bit moved by under 0.1 pA. The saved SO is now read 5 ns into the sequence, because a saved 0 reached 10 % of VDD only 1.2 ns after the buffered B rose at slow_1p08V_125C. ``signoff sim signoff/skewed.toml retention --schematic`` of the same day gave restored values within 1.2e-5 of the rail and vddv_min_frac at most 5.7e-4 at all four corners, mos_sf at -40 and 125 C included. With trapezoidal integration the same command had stopped at mos_sf, -40 C on a time step too small on VDDV at 40.07 us, the second wake-up.

The power-gated block
---------------------

block/ holds an eight-bit counter whose state sits in eight ovr_srdff_1, chained SI to SO from the port SI to the port SO. The increment and a synchronous CLEAR are kit cells instantiated in the RTL (block/gated_counter.v): one sg13g2_nor2_1 for bit 0, and per higher bit an sg13g2_xor2_1, an sg13g2_nor2b_1 and, for the carry, an sg13g2_and2_1. B, RESTORE and SLEEP each pass through an ovr_aonbuf_1 from their ports. ``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform from scratch, with the built LEF and GDS of our cells and the committed typical Liberty, into build/block. Its clock is CLK at 8 ns, and A, B, RESTORE and SLEEP are false paths because they are pulsed with CLK held low.

Three steps of ours run inside the flow:

- block/dont_touch.tcl, before floorplan, sets every ovr_aonbuf_1, both nets of each (port to buffer and buffer to loads) and the SO nets of the chain dont_touch, so that no port buffer, repair or buffer removal puts a rail-powered stage on them (R6). It fails unless the three buffers take B, RESTORE and SLEEP.
- block/headers.tcl, after floorplan, places one ovr_hdr_4 FIXED at the left end of each VDD rail line, joins its SLEEP to the SLEEP buffer's output and sets it dont_touch. The lines alternate between their upper and lower row, so the headers of lines 0 and 1 (rows 1 and 2) and of lines 2 and 3 (rows 5 and 6) face each other across a VSS rail (R1).
- block/vddr_vias.tcl, before detailed routing and so after the last detailed placement, drops two Via2 cuts from the Metal3 VDDR rail onto the VDDR track of every VDDR cell, at a third and two thirds of its width. It fails when a cell gets none, when no two VDDR cells face each other across a VSS rail, and when no sg13g2_and2_1 sits in a row that holds VDDR cells (R3).

tests/block_steps.test runs each step in OpenROAD on small floorplans, with cases just past each of its limits.

The power grid is block/pdn.tcl. The Metal1 followpins carry VDDV, which is the rail VDD of every cell. TopMetal1 carries VDDV, VSS and VDDR stripes, 1.80 wide, every 30 um. The VDDV stripes tie the four rail lines, which meet nowhere else (R5). VDDR also runs on 0.40 wide Metal3 rails over the track of every row, in R0 and MX rows alike, from die edge to die edge, tied to its stripes. Because those rails reach the die edge on the pins' Metal3 layer, the IO placer keeps the pins off the left and right sides. global_connect skips dont_touch instances (ODB-0383), so pdn.tcl releases them for the connection only. The fillers are sg13g2_fill_1 and fill_2: fill goes in after detailed routing, and in a first run a decap's Metal1 sat 0.145 from a router pad on its neighbour (M1.b). The final report's IR analysis is switched off, since VDDV is fed only through the headers and has no pin.

One ovr_hdr_4 is rated for 16 ovr_srdff_1 and 64 sg13g2_nand2_1 at 125 MHz (Rated domain). The block has half the flip-flops and about 40 small kit cells, so a single header would carry it, and every rail line has one header because each line needs its own.

Results
~~~~~~~

From ``make block`` and ``signoff run signoff/ovrgen.toml --only routed`` of 23 December 2026:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core
     - 91.20 by 30.24 um (190 sites, 8 rows), 2757.9 um2
   * - Utilisation
     - 52 % (1421 um2 of cells)
   * - ovrgen cells
     - 8 ovr_srdff_1, 4 ovr_hdr_4, 3 ovr_aonbuf_1
   * - Kit cells
     - 7 sg13g2_xor2_1, 7 sg13g2_nor2b_1, 6 sg13g2_and2_1, 1 sg13g2_nor2_1, 11 sg13g2_buf_1 (ports), 3 sg13g2_buf_4 (clock tree), and fillers
   * - Headers
     - u_header_0 to u_header_3 at x 9.60 in rows 1 (MX), 2 (R0), 5 (MX) and 6 (R0)
   * - Facing VDDR cells
     - both header pairs and four pairs of ovr_srdff_1
   * - sg13g2_and2_1 in rows with VDDR cells
     - four of six
   * - Detailed routing
     - 0 violations after the last iteration
   * - Routed check
     - the three row cells as drawn, kit DRC clean, LVS with 644 devices matched

The flow took 82 s on this machine's eight cores while the characteriser ran beside it, 38 s of it in detailed routing. In .ci/run on two cores (taskset) of a clean clone at commit df42426, it took about 2 min 30 s, 101 s of it in detailed routing, with the same cell counts, utilisation and a route with no violation, and the whole of .ci/run took 14 min 59 s, within the 60 minutes of the budget.

Routing first failed on pin access (Pin access). With the landing pads it reached every pin, but detailed routing then stalled at about 40 violations at B and CLK of every ovr_srdff_1, whose pads sat between two used tracks: the router stacked its default Via2, whose Metal2 pad is upright and 0.29 high, on the Via1 and met the tracks on both sides. The layout now lets both pins leave upwards. The s2 A device moved to the end of the restore strip, where it shares the w2 contact, so that w2 ends there and track 5 is free over the save stacks. A and B land on pads 0.02 above track 5. The clock inverters run inwards from the right edge with CLK outermost, so that no clock track passes over CLK. Dropping the break in the save strip took the cell to 57 sites. ``ovrgen pins`` still finds no valid access pattern for RESTORE in 20 of 224 placements (DRT-0085), although the block routes, so ``make pins`` stays outside ``make check``, with the row ``plan:block:pin_access``.
