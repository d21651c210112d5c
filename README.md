# arquet

arquet draws dual-rail adder cells for IHP SG13G2 with gdstk, straight from a table of the kit's layout rule values. It asks whether the DCVSPG logic of Lai and Hwang still beats static DCVS and static CMOS at 1.2 V on sg13_lv devices once parasitics are extracted, and it answers on cells that are clean in the kit's DRC and LVS, that abut, and that route in a real block.

The cells so far are the DCVSPG logic cells of the adder, arq_pg_dcvspg_1 (G = A B and P = A xor B), arq_merge_dcvspg_1 (GO = G + GI P and PO = P PI) and arq_sum_dcvspg_1 (S = A xor B xor C), each on both rails, the two rival sums arq_sum_dcvs_1 (static DCVS) and arq_sum_cmos_1 (static CMOS mirror sum), the static cells around them (arq_drbuf_1, arq_outinv_1, arq_buf_1, arq_split_1, arq_tiehi_1 and arq_tielo_1), and the tap and fill cells, characterised at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C) into lib/arquet_typ_1p20V_25C.lib and lib/arquet_slow_1p08V_125C.lib. Their pass trees come from `arquet synth`, the recursive Karnaugh-map minimisation of the paper, which also runs on its own as `arquet synth 'EXPR' --control a,b`. The reference manual is doc/reference.rst and the design review table is doc/design_review.rst.

## Commands

Both commands do all set-up on a fresh machine. They install the package and its Python dependencies with pip, so run them as a user who may install packages.

| command | what it does | wall time on 2 cores |
|---|---|---|
| `make all` | the main job: checks the rule table, builds, extracts and characterises every cell, routes the demonstrator demo/cla8, the comparison block demo/cla8_dcvspg and the kit baseline demo/cla8_kit, checks both own blocks in Icarus and cla8 for density, measures the comparison block and the baseline, compares the three sums in chains of like cells and signs the library off | about 63 minutes |
| `make test` | the tests: the same build, extraction, characterisation, routing and measurements, then pytest, the Icarus, density and antenna checks and the sign-off | about 75 minutes |

The times come from the steps that .ci/run printed on a fresh clone of the change that takes each table point from its slowest side state, pinned to two cores with taskset while a second clean run used the machine's other six cores for its first 40 minutes, which took 4523 s in all: apt 5 s, set-up 9 s, the rule check 2 s, cell build 221 s, extraction 11 s, characterisation with the kit cells of the library page 1986 s, the three block flows at once 988 s, the comparison of the sums 98 s, pytest 717 s, the Icarus check 30 s, block timing 56 s, fill and density 16 s, the buffer depth study 37 s and `signoff run` 329 s. On two cores `make test` therefore runs past the 60 minutes of CI, and characterisation, the flows and pytest each take longer than their lines of the CI budget, as signoff/pending records under miss:ci_budget. The second run, on six cores beside it, took 2514 s.

Every step runs as many drawing processes, ngspice sessions or flow threads at once as there are cores that the process may use, so `taskset -c 0,1 make test` keeps the whole run on two cores. `make test JOBS=2` gives the same limit on a shared machine without pinning, and `--jobs N` does it for a single `arquet build`, `sim`, `study` or `compare`. Ctrl-C stops any `arquet` command within a few seconds, with exit 130, its ngspice and OpenROAD processes ended and no view half written.

Every `arquet` command, also as `python3 -m arquet`, works on the project tree it is run in, the nearest folder at or above the current one that holds rules/sg13g2.toml.

`make views` rebuilds the committed CDL, LEF, Liberty, Verilog, datasheets and results pages in cells/, lef/, lib/, verilog/, doc/datasheets/ and doc/results/ after a change to a cell, the rules, the generator or the characterisation. GDS, extracted netlists, simulation decks and logs, the flow's run folder build/demo/cla8 and all other build products stay in build/.

## Results so far

Every measured figure lives in a generated page, each naming the run that made it.

| page | what it holds |
|---|---|
| doc/datasheets/CELL.md, with CELL.svg and CELL_delay.svg | each cell's pins, timing, energy and leakage at both corners, its layout and its delay against load |
| doc/results/library.rst | every cell beside the kit cells of like function, characterised by the same code in the same run, with the kit's own Liberty figures |
| doc/results/drbuf_depth.rst | the buffer depth of the carry chain that the demonstrator uses |
| doc/results/comparison.rst | the three sums and the kit's XOR2 in chains of like cells, in the columns of the paper's Table I, with the answer to the project's question |
| doc/results/cla8.rst | the routed DCVSPG adder without the rival banks, demo/cla8_dcvspg, against the same adder from the kit's cells: area, delay and power |

So far they say this. The DCVSPG cells are clean in the kit's DRC and LVS, abut and route, and the compact generator brings the merge to 17 sites and the carry stage under its 190 ps row at typ. In a routed 8-bit adder, though, the DCVSPG cells lose to the kit's cells: the block is several times slower, with nearly twice the cell area and more power, mostly because every pass pin hands the load behind it back to its driver, and the complement rails are made and paid for inside the block. The kit cells of like function are smaller and carry less wiring than the DCVSPG cells on the library page. The two rival sums are clean in DRC and LVS as well and route in demo/cla8 beside the DCVSPG sums. In chains of like cells, as in the paper's Table I, the static DCVSPG sum beats both static rivals on delay, power, power-delay product and area at both corners, so the paper's answer holds for the sum cell itself after extraction. The block-level comparison above shows how much of that advantage a routed adder loses.

## What the project cannot answer yet

The current-mode XOR2 and its bias cell, the critical charge study and the DCVS sum at the pMOS width of its own least delay are not built. OpenSTA's timing of the DCVSPG block, with the load behind each pass pin added to the net that drives it as `arquet demo sta` does, also lies more than 20% above ngspice's with the shaped driver edge of the characterisation. The generator gives each pin one landing on the Metal2 track grid, so 22 pins have fewer than two on-grid access points and 11 pins have Metal2 between tracks, which the library page counts beside the kit's cells. Each of these stands as a row in signoff/pending.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off, run as `signoff run signoff/arquet.toml` |
| the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | layer map, rules document, DRC and models, read by signoff |
| Python 3.11 with pip | the package, gdstk, the KLayout module (for the layout generator's gap filling and the density check) and pytest |
| ngspice 45 | characterisation, with the kit's sg13_lv models and their PSP 103 OSDI modules |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and KLayout | placing and routing demo/cla8 |
| Icarus Verilog, OpenSTA, Yosys | the view tests and the Icarus check of demo/cla8 |
| pdftotext (poppler-utils) | `arquet rules check`, which compares the rule table with the kit's layout rules document |

## Sign-off

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which holds every figure not met and every cell, fault, command and study of the architecture not built yet. No release is cut while that list holds a row.
