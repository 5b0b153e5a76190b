# ovrgen

ovrgen generates scan and state-retention flip-flops for IHP SG13G2, together with the header switch, always-on buffer and isolation cell that a power-gated block needs around them. The cells sit in ordinary sg13g2_stdcell rows. The retention flip-flop keeps its bit in the LSSD scan latch, which runs from the always-on supply VDDR while the rest of the cell runs from the switched rail.

Release 0.1 is in progress. Three cells exist so far: ovr_srdff_1, the retention flip-flop, ovr_hdr_4, the header switch, and ovr_aonbuf_1, the always-on buffer for B, RESTORE and SLEEP. Each has a schematic, a layout with its LEF abstract, Liberty files at typ_1p20V_25C and slow_1p08V_125C and a Verilog model, which for ovr_srdff_1 and ovr_aonbuf_1 has specify delays. The other cells are listed in signoff/pending.

## Building

On a fresh machine, from the repository root:

```
make          # netlists, lays out and characterises every cell into build/ (GDS, LEF, Liberty, Verilog)
make check    # tests, structural checks and signoff run, on what make built
make views    # copies the built Liberty and Verilog over the committed ones in views/
make pins     # OpenROAD's detailed-router pin access on every signal pin of each cell (not in make check)
make block    # the power-gated counter, placed and routed by OpenROAD-flow-scripts into build/block (in make check)
make picture  # a PNG of each cell's layout and of the routed block in build/picture/, drawn by KLayout (not in make check)
make pdn_trial  # pdngen's power-switch insertion of ovr_hdr_4 on a few rows (not in make check)
```

Characterisation runs one ngspice per core and prints its run-equivalents (one instance simulated for up to 12 ns) for each corner. After a change to a cell, run `make views` and commit views/, because signoff's rebuilt check compares the committed views with the built ones.

`make CELLS=name` builds one cell. A new variant is a copy of a cell schematic in cells/ with other values.

The build needs these tools on PATH: tclsh (8.6, with tcllib), xschem, magic, netgen, klayout, ngspice, openroad, sta, yosys, iverilog and signoff, `PDK_ROOT` must hold ihp-sg13g2, `FLOW_HOME` must name the flow folder of OpenROAD-flow-scripts, whose ihp-sg13g2 platform `ovrgen pins` reads, and `PYTHON_EXE` must name a Python with the klayout module, which runs the kit's DRC deck for `ovrgen rows`. `.ci/run` checks for each of them, installs the Debian packages it uses, and runs both commands with an empty home folder.

## Sign-off

`signoff run signoff/ovrgen.toml` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end. That file also lists every cell, view, bench, fault and block check of the plan that is not built yet.

`make check` first runs `signoff run signoff/arcs.toml --only liberty,arcs`, the same library without the vector sequence of signoff/ovrgen.toml. With that sequence signoff simulates no constraints and skips some arcs, and this second run checks them against ngspice.

While designing, `signoff sim signoff/ovrgen.toml BENCH --schematic` runs one bench on the schematic netlist. signoff/skewed.toml adds the skewed corners (mos_sf at -40 and 125 C) for `signoff sim` only.

## Layout of the repository

| folder | contents |
|---|---|
| bin/ | the ovrgen command (netlist, layout, build, check, rows, pins) |
| lib/ovrgen/ | Tcl package: parameters, netlisting, input check, layout driver, the characteriser that every cell shares, ngspice runs, Liberty and Verilog writers |
| topologies/ | xschem schematics and symbols, and the Verilog model, one set per topology |
| cells/ | one xschem schematic per cell, holding its sizes |
| layout/ | Magic Tcl layout procedures, the physical template and the KLayout picture script |
| benches/ | ngspice benches that signoff runs, and restore_net.tcl, which writes and runs its own decks |
| char/ | each topology's characterisation programs, plan of points and Liberty function |
| block/ | the power-gated counter: RTL, constraints, the flow configuration and our flow steps, and the pdngen trial |
| views/ | committed LEF, Liberty and Verilog, all generated |
| doc/ | design notes and the design review table |
| signoff/ | configuration, the specification's limits, pending list |
| tests/ | tcltest files, their inputs in tests/cases |
