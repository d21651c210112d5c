arquet reference manual
=======================

The design
----------

arquet is a Python package that draws dual-rail adder cells for the IHP SG13G2 PDK with gdstk, taking every width, spacing, enclosure and extension from a table of the kit's layout rule values. It exists to measure whether the differential cascode voltage switch with pass-gate tree of Lai and Hwang's DCVSPG paper still beats static DCVS and static CMOS on sg13_lv devices once parasitics are extracted. That answer is to be measured on cells that are clean in the kit's DRC and LVS, that abut in any flip and that route in a real block, which is why every cell is drawn in one shared template from the rule table rather than by hand. The pass trees of a DCVSPG cell are built by the pass-gate synthesis in arquet/synth.py, the recursive Karnaugh-map method of Lai and Hwang's DCVSPG paper, section II(iii). The library so far holds the generate and propagate cell arq_pg_dcvspg_1 and the tap cell arq_tap_1. Everything else that the arquet architecture describes is on the pending list of the sign-off configuration.

Data flow
---------

Every view of a cell comes from two sources, the rule table and the circuit description, and the flow runs in one direction. The schematic and the Verilog model are written from the circuit description and never from the layout. The LEF abstract is written from the drawn shapes. Views are built under build/, and ``arquet build --update`` also copies the CDL, LEF and Verilog to their committed places in cells/, lef/ and verilog/.

.. list-table::
   :header-rows: 1
   :widths: 12 28 32 28

   * - step
     - input
     - output
     - code or tool
   * - rules
     - rules/sg13g2.toml
     - checked rule table
     - arquet/rules.py, ``arquet rules check``
   * - template
     - template/arquet12t.toml and the rule table
     - checked template
     - arquet/template.py
   * - circuit
     - cell description and pass-gate synthesis
     - devices, ports, functions and dual-rail pairs
     - arquet/cells, arquet/synth.py
   * - layout
     - devices, rule table and template
     - build/gds/CELL.gds
     - arquet/layout
   * - schematic
     - circuit description
     - build/cdl/CELL.cdl, committed as cells/CELL.cdl
     - arquet/views/cdl.py
   * - abstract
     - drawn shapes
     - build/lef/CELL.lef and build/lef/arq_site.lef, committed in lef/
     - arquet/views/lef.py
   * - model
     - functions and devices
     - build/v/CELL.v, committed as verilog/CELL.v
     - arquet/views/verilog.py
   * - Liberty
     - functions, pins and area
     - a library without timing, which no command writes to a file yet
     - arquet/views/liberty.py
   * - sign-off
     - all of the above
     - verdict and build/signoff/arquet/report.json
     - ``signoff run``

The schematic uses the sg13_lv_nmos and sg13_lv_pmos models with each device's width given as its number of units times the unit width. The Verilog model computes each output from its function and gives X when the true and complement rails of any pair that drives the output are equal, so that a miswired complement rail shows up in simulation. The Liberty writer gives each cell its function, pins, supply pins and area, and marks a cell without signal pins dont_use and dont_touch. Its tables, pin capacitances and leakage wait for characterisation.

Rule table
----------

rules/sg13g2.toml holds every value that the generators use, in um, or in um2 for an area. The generators never hold a geometric literal. They ask the table by name, and a name that is not in it raises an error. The table has two kinds of entry.

A kit entry copies one rule from SG13G2 Layout Rules, Rev. 0.4, with its rule name, its value, the layers it binds and the rule's own description. The test test_kit_value_matches_document in tests/test_rules.py compares each value and description with the layout rules document in the PDK.

.. code-block:: toml

   [[kit]]
   rule = "M1.b"
   value = 0.18
   layers = ["Metal1"]
   text = "Min. Metal1 space or notch"

A design entry is a value that the project chooses. It cites the kit rules it depends on, gives the relations it must hold as expressions over entries of the table, and states its reason.

.. code-block:: toml

   [[design]]
   name = "column_pitch"
   value = 0.255
   cites = ["Gat.a", "Cnt.f", "Cnt.a"]
   holds = ["column_pitch == Gat.a / 2 + Cnt.f + Cnt.a / 2"]
   reason = "distance from a gate centre to the next contact centre on a shared strip of Activ"

The table holds 46 kit entries and 7 design values. Three design values size the devices, column_pitch in the example above and the unit transistor in the table below. The other four, track_pitch, site_width, rail_width and tap_distance, belong to the template and appear in its table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - design value
     - value (um)
     - relation it holds
   * - unit_width
     - 0.30
     - unit_width == Cnt.a + 2 * Cnt.c, the narrowest sg13_lv device that takes a contact on a straight strip of Activ
   * - unit_length
     - 0.13
     - unit_length == Gat.a

``arquet rules check`` reads the table, prints one line for each fault it finds and ends with ``rules: PASS`` and exit 0, or with ``rules: FAIL`` and exit 1. It refuses a file that is missing or is not TOML, a table other than kit and design, and an entry with an unknown key, a duplicate name, or a value that is missing, not a number, not finite or negative. A kit entry fails without a valid rule name, a non-empty list of layers or a description. A design entry fails without a name, a reason, at least one cited rule or at least one expression. It also fails when it cites a rule that is not a kit entry of the table, when an expression does not parse, names an unknown entry or does not name the entry itself, when an expression names a kit rule that the entry does not cite, when a cited rule appears in no expression, and when its value breaks an expression. The check also fails when any kit rule or design value that the generators ask for is missing. Values are compared as exact fractions, so a value that sits exactly at its rule compares equal.

Template
--------

template/arquet12t.toml fixes the geometry that every row cell shares, so that any two cells abut in any flip. Each section of the file states its reason, and each value is either a number in um or the name of a rule table entry. The loader checks the template against the rule table and refuses it when a signal track lies closer than M1.e to a rail, when the track below the lowest signal track would also clear the rail, or when the bias track lies outside the cell. It also refuses an nMOS row whose source stubs come closer than M1.e to the VSS rail or closer than pSD.j to the tap's substrate tie, and an NWell or pSD edge that breaks NW.c, NW.d, pSD.i or pSD.j for the widest finger. The upper pSD edge must keep pSD.i above the pMOS row, at least half of pSD.b from the VDD edge, and pSD.d1 from the tap's NWell tie.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - item
     - value
     - source
   * - site
     - arq_site, 0.48 um wide, symmetry Y
     - site_width, which holds site_width >= Mn.a + Mn.b
   * - height
     - 12 track pitches, 5.04 um
     - template
   * - Metal1 tracks
     - horizontal at a 0.42 um pitch, track 0 on the VSS edge
     - track_pitch, which holds against M1.a, M1.b, V1.a and V1.c
   * - Metal2 tracks
     - vertical, one through the centre of every site
     - site_width
   * - rails
     - VDD on the top edge and VSS on the bottom edge, Metal1, 0.44 um wide and centred on the edge
     - rail_width, which cites M1.a and M1.e
   * - signal tracks
     - Metal1 tracks 2 to 10
     - template
   * - bias track
     - Metal3 track 6, kept free in every row cell
     - template
   * - nMOS row
     - Activ starts 0.48 um above the cell bottom
     - template
   * - pMOS row
     - Activ ends 4.56 um above the cell bottom
     - template
   * - finger width
     - at most 3 units
     - template
   * - NWell
     - from 3.35 um to the VDD edge
     - template
   * - pSD
     - from the NWell edge to 4.86 um
     - template
   * - pin width
     - M1.a
     - rule table
   * - tap policy
     - a tap at both ends of every row and at most 36 um apart between them
     - tap_distance, which holds tap_distance / 2 <= LU.a and LU.b

Row generator
-------------

arquet/layout/generator.py draws a row cell from its devices. The steps below run in order for each candidate placement, and the generator takes the first placement that routes.

Each device folds into equal fingers no wider than the template's finger limit, with source and drain swapped on every other finger. The fingers of each width are chained into diffusion strips along Euler trails of the diffusion graph, so that fingers that share a source or drain net sit on one strip of Activ, and decompositions with the fewest strips come first. The nMOS strips lie near VSS from the template's nMOS row edge, and the pMOS strips lie near VDD up to its pMOS row edge. Strips are placed in turn in their orders and flips, with the shorter row shifted along the longer one, and at most 20,000 placements are tried.

Columns run at the table's column_pitch from the first column, which leaves NW.c between the cell's left edge and its Activ. Contacts stand in every other column and gates in the columns between them, each gate a vertical GatPoly column that extends Gat.c past its Activ and reaches its channel track. Between the two rows lies a channel of Metal1 tracks. It holds every signal track above the nMOS landings and below the pMOS landings with M1.b to spare, and each net takes one channel track. A source or drain contact climbs to its net's track in Metal1 where no other net's wire runs across or beside its path between the row and that track, and in Metal2 with a Via1 at each end elsewhere. Gate contacts sit on the channel tracks. A supply contact in the opposite row, such as the VDD source of an nMOS pass device, is joined by a Metal2 strap straight through to a rail contact that stands above or below it in the same column.

The track assignment is a depth-first search within a step count. It takes first the nets that meet the most other nets in a shared column, lets two nets share a track only where their spans leave a column between them, and keeps a net that meets another in a column from below at least two tracks under it. A placement that fails this search or any later step is dropped, and the next one is tried.

Each signal pin then needs a Metal2 track with a legal Via1 landing on its Metal1 wire. The generator tries the Metal2 tracks over the wire first and the nearest ones beside it next, and takes the first where the Via1 pad keeps M1.b from other Metal1 and the Metal2 pad keeps Mn.b from other Metal2. Where the landing lies beside the wire, the pin is stretched along its track to reach it. The cell width is rounded up to whole sites, and the rails, NWell, pSD and the prBoundary are drawn across it. place_pin draws each pin on the Metal1 pin purpose with a label of the pin's name on Metal1 text purpose, and it refuses a pin off the signal tracks. Every shape is checked in arquet/layout/shapes.py, which refuses a shape off the 5 nm grid or with no area.

arquet/layout/tap.py draws arq_tap_1 without devices, in the number of sites that the template gives the tap. Its substrate tie straddles the VSS edge inside pSD and its NWell tie straddles the VDD edge inside NWell, so the ties of a flipped neighbour row coincide with its own. arquet/layout/gds.py writes the GDS with the layer and datatype of each layer and purpose read by name from the kit's KLayout layer properties file. Metal1 pins go to 8/2 and Metal1 labels to 8/25.

Cells built so far
------------------

The widths below are those that ``arquet build --all`` prints. Both cells have the template's height.

.. list-table::
   :header-rows: 1
   :widths: 17 20 20 28 15

   * - cell
     - function
     - pins
     - devices and sizing
     - width
   * - arq_pg_dcvspg_1
     - G = A B and P = A xor B, both rails
     - inputs A, A_N, B, B_N, outputs G, G_N, P, P_N, supplies VDD, VSS
     - 8 nMOS pass devices and 4 cross-coupled pMOS loads, all of one unit
     - 12 sites, 5.76 um
   * - arq_tap_1
     - NWell tie to VDD and substrate tie to VSS
     - VDD, VSS
     - none
     - 2 sites, 0.96 um

The pass trees of arq_pg_dcvspg_1 come from the dual-rail synthesis with the true and complement trees sharing their pattern nodes. In the tree notation, a selector followed by the value it passes in brackets, they read as follows.

.. list-table::
   :header-rows: 1
   :widths: 15 35

   * - output
     - tree
   * - G
     - A_N(0) + A(B)
   * - G_N
     - A_N(1) + A(B_N)
   * - P
     - A_N(B) + A(B_N)
   * - P_N
     - A_N(B_N) + A(B)

The signal pins of arq_pg_dcvspg_1 lie on these Metal1 tracks, where G and P_N share a track at different x.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15

   * - pin
     - direction
     - track
   * - A_N
     - input
     - 3
   * - B_N
     - input
     - 4
   * - A
     - input
     - 5
   * - G_N
     - output
     - 6
   * - B
     - input
     - 7
   * - P
     - output
     - 8
   * - G
     - output
     - 9
   * - P_N
     - output
     - 9

The LEF class of arq_pg_dcvspg_1 is CORE and that of arq_tap_1 is CORE WELLTAP. Both use SITE arq_site.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - command
     - what it does
   * - ``arquet rules check [--table FILE]``
     - checks the rule table, rules/sg13g2.toml unless another file is given
   * - ``arquet build pg --style dcvspg``
     - draws arq_pg_dcvspg_1 and writes its GDS, CDL, LEF and Verilog under build/, with the site LEF
   * - ``arquet build tap``
     - the same for arq_tap_1
   * - ``arquet build --all``
     - the same for every cell of the library, printing each cell's width, height and shape count
   * - ``--update``
     - with any build, also copies the CDL, LEF and Verilog to cells/, lef/ and verilog/
   * - ``--out DIR``
     - with any build, writes to DIR instead of build/
   * - ``python -m pytest``
     - runs the tests in tests/
   * - ``signoff run signoff/arquet.toml``
     - signs the library off, from the project's root

``arquet build`` exits with 2 for a cell kind or style that is not in the library and with 1 when a cell does not fit the template.

Sign-off
--------

signoff/arquet.toml configures ``signoff run`` for kind cells. It includes the locked limits file signoff/arquet.limits.toml, which sets the kit ihp-sg13g2, the two corners below and the limits of the current-mode XOR2. The project's own file lists the cells, the paths of their layout, schematic, LEF and Verilog, arq_tap_1 as the tap, VDD and VSS as ports that the level above joins, the legal inputs of arq_pg_dcvspg_1 as (A ^ A_N) & (B ^ B_N), and the rebuilt pairs that compare the committed CDL, LEF and Verilog with the ones just built.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 25

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - res and cap
   * - typ
     - tt
     - 1.2
     - 25
     - not set
   * - slow
     - ss
     - 1.08
     - 125
     - wcs

The last line that ``signoff run`` prints is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, SIGNOFF PARTIAL means that ``--only`` or ``--early`` left checks out, and SIGNOFF FAIL and SIGNOFF ERROR end with a non-zero exit.

signoff/pending holds one row for each item that is not met yet, with its key and its reason. Keys of the form arquet:CHECK or arquet:CHECK:ITEM name sign-off checks, such as arquet:liberty, arquet:arcs, arquet:routed and the four arquet:spec rows of the current-mode XOR2. The other keys are the project's own. They list cells not drawn yet (cell:), faults not planted (fault:), commands not built (command:), views not written (view:), studies not run (study:), parts of the demonstrator (demo:), known misses that stay as failing test cases (miss:) and cases that the demonstrator and the current-mode benches must cover (case:). A row under which nothing fails any more is removed, and no release is cut while the list holds a row.

Rules for parts not built yet
-----------------------------

The parts below are not built. Each carries a rule that its first version must keep, and each rule has its row in the pending list until a run shows it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - rule
   * - block timing of the demonstrator
     - A pass pin carries the charge of the load behind it, and its Liberty capacitance is measured with the outputs unloaded. Before OpenSTA times the block, each pass cell's output load is added to the net that drives its pass pin, working back through the chain, and the datasheet of each such cell states this. OpenSTA's delay of the critical path is bounded against the ngspice run of the same extracted path.
   * - current-mode XOR2 benches
     - Swing, delay and rate are each the worst result over switching A and switching B, in both states of the other input and for both output edges, with every input pair driven by a like gate.
   * - block comparison with the kit's adder
     - A second cla8 without the DCVS and CMOS sum banks is routed for the comparison, and every cell in it counts, the pg cells and buffers included.
   * - Icarus check of the demonstrator
     - The check compares {CO, S} with the full 9-bit sum of A, B and CI over all 2^17 inputs, alongside S_DCVS and S_CMOS.
