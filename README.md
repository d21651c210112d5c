# arquet

arquet draws dual-rail adder cells for IHP SG13G2 with gdstk, straight from a table of the kit's layout rule values. It asks whether the DCVSPG logic of Lai and Hwang still beats static DCVS and static CMOS at 1.2 V on sg13_lv devices once parasitics are extracted, and it answers on cells that are clean in the kit's DRC and LVS, that abut, and that route in a real block.

The first cells are arq_pg_dcvspg_1 (G = A B and P = A xor B on both rails) and the tap cell arq_tap_1. The reference manual is doc/reference.rst and the design review table is doc/design_review.rst.

## Commands

Both commands do all set-up on a fresh machine. They install the package and its Python dependencies with pip, so run them as a user who may install packages.

| command | what it does |
|---|---|
| `make all` | the main job: checks the rule table, builds every cell that exists and signs the library off |
| `make test` | the tests: builds every cell, runs pytest and signs the library off |

`make views` rebuilds the committed CDL, LEF and Verilog in cells/, lef/ and verilog/ after a change to a cell, the rules or the generator. GDS and all other build products stay in build/.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off, run as `signoff run signoff/arquet.toml` |
| the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | layer map, rules document, DRC and models, read by signoff |
| Python 3.11 with pip | the package, gdstk and pytest |
| Icarus Verilog, OpenSTA, Yosys | the view tests |
| pdftotext (poppler-utils) | the test that compares the rule table with the kit's rules document |

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which holds every figure not met and every cell, fault, command and study of the architecture not built yet. No release is cut while that list holds a row.
