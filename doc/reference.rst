arquet reference manual
=======================

The design
----------

arquet draws the cells of a dual-rail adder for the IHP SG13G2 PDK with gdstk, taking every width, spacing and enclosure from a table of the kit's layout rule values, and characterises them with ngspice on the kit's sg13_lv models. It exists to measure whether the DCVSPG logic of Lai and Hwang still beats static DCVS and static CMOS at 1.2 V once parasitics are extracted, on cells that are clean in the kit's DRC and LVS, that abut in any flip and that route in a real block. Every row cell is drawn by one generator in one template, so that a comparison between cells measures their circuits and not their drawing.

The library holds the DCVSPG cells of the adder (arq_pg_dcvspg_1, arq_merge_dcvspg_1 and arq_sum_dcvspg_1), the static cells around them (arq_drbuf_1, arq_outinv_1, arq_buf_1, arq_split_1, arq_tiehi_1 and arq_tielo_1), and the tap and fill cells, characterised at typ and slow. The 8-bit demonstrator demo/cla8 uses each of them in a routed block beside the same adder built from the kit's cells. Everything else that the arquet architecture describes is on the pending list of the sign-off configuration.

This manual describes how the parts work. Every measured figure lives in a generated page, which the manual names: the datasheets in doc/datasheets, the library page doc/results/library.rst, the buffer depth study doc/results/drbuf_depth.rst and the demonstrator's results doc/results/cla8.rst. What was tried and changed on the way is in the design review table, doc/design_review.rst.

Data flow
---------

Every view of a cell comes from two sources, the rule table and the circuit description, and the flow runs in one direction. The schematic and the Verilog model are written from the circuit description and never from the layout. The LEF abstract is written from the drawn shapes, and the timing of the Liberty files and of the Verilog specify blocks from the netlist that ``signoff extract`` takes from the layout. Views are built under build/. ``arquet build --update`` also copies the CDL, the LEF and the Verilog models to their committed places in cells/, lef/ and verilog/, and ``arquet sim --update`` copies the Liberty files, the Verilog models and the datasheets to lib/, verilog/ and doc/datasheets/.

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
   * - extraction
     - layout and schematic
     - build/extracted/CELL.spice
     - ``signoff extract signoff/arquet.toml``
   * - characterisation
     - extracted netlist
     - build/lib/arquet_CORNER.lib, committed in lib/
     - arquet/sim and arquet/views/liberty.py, ``arquet sim``
   * - model
     - functions, devices and both Liberty files
     - build/v/CELL.v with its specify block, committed as verilog/CELL.v
     - arquet/views/verilog.py and arquet/views/specify.py, ``arquet sim``
   * - datasheet
     - Liberty results and layout
     - build/datasheets/CELL.md with CELL.svg and CELL_delay.svg, committed in doc/datasheets/
     - arquet/views/datasheet.py, ``arquet sim``
   * - sign-off
     - all of the above
     - verdict and build/signoff/arquet/report.json
     - ``signoff run``

Two modules sit below both the simulation and the views. arquet/functions.py parses, evaluates and writes the Boolean functions in their Liberty and Verilog forms, and arquet/liberty.py reads Liberty files, the library's own and the kit's. The simulation code in arquet/sim imports nothing from arquet/views and its modules import one another without a cycle, which tests/test_layering.py checks. The command ``arquet sim`` in arquet/characterisation.py runs the characterisation and then writes the views from its results.

The schematic uses the sg13_lv_nmos and sg13_lv_pmos models with each device's width given as its number of units times the unit width. The Verilog model computes each output from its function and gives X when the true and complement rails of any pair that drives the output are equal, so that a miswired complement rail shows up in simulation. The Liberty writer gives each cell its function, pins, supply pins and area, and marks a cell without signal pins dont_use and dont_touch. Characterisation adds the tables, pin capacitances and leakage.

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

The table holds 47 kit entries and 8 design values. Four design values size the devices, column_pitch in the example above, stack_pitch and the unit transistor in the table below. The other four, track_pitch, site_width, rail_width and tap_distance, belong to the template and appear in its table.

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
   * - stack_pitch
     - 0.31
     - stack_pitch == Gat.a + Gat.b, the distance between two gates in series whose shared node has no contact

``arquet rules check`` reads the table, prints one line for each fault it finds and ends with ``rules: PASS`` and exit 0, or with ``rules: FAIL`` and exit 1. It refuses a file that is missing or is not TOML, a table other than kit and design, and an entry with an unknown key, a duplicate name, or a value that is missing, not a number, not finite or negative. A kit entry fails without a valid rule name, a non-empty list of layers or a description. A design entry fails without a name, a reason, at least one cited rule or at least one expression. It also fails when it cites a rule that is not a kit entry of the table, when an expression does not parse, names an unknown entry or does not name the entry itself, when an expression names a kit rule that the entry does not cite, when a cited rule appears in no expression, and when its value breaks an expression. The check also fails when any kit rule or design value that the generators ask for is missing. Values are compared as exact fractions, so a value that sits exactly at its rule compares equal.

The check then holds every kit entry to the kit itself. It reads chapter 5 and section 7.2.2 of SG13G2 Layout Rules, Rev. 0.4, from the kit's folder through pdftotext, and the kit's KLayout layer map. A kit entry fails when those parts lack its rule name or hold it twice, when its value differs from theirs by any amount, and when the layer map lacks one of its layers. Other chapters are not read, because some of them give a name another value, as section 8.1.2 gives Cnt.c as 0.05 um inside DigiBnd. A missing, empty or unreadable document, a missing pdftotext, a document of another revision, a heading of those parts that is missing or doubled and a rule row that does not parse each fail the check, never pass it. ``--document FILE`` checks against another copy of the document. The generators load the table without this second check, so ``make`` runs ``arquet rules check`` ahead of every build.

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

arquet/layout/generator.py draws a row cell from its devices in four steps, each in a module of its own: placement in arquet/layout/placement.py, channel routing in arquet/layout/channel.py, pin access in arquet/layout/access.py and drawing in arquet/layout/drawing.py. The generator places the cell in the fewest sites that its rows and its pins allow, routes the six placements with the least estimated wiring, and draws the one whose routes cost least. When none of them routes, it tries again one site wider. After one extra site it folds the devices into narrower fingers, two units and then one, which widens the rows but leaves more of the channel free, and at one unit it goes up to three extra sites. At each width it routes in Metal1 and poly first and lets Metal2 run along the tracks only where that fails.

Placement
~~~~~~~~~

Each device folds into equal fingers no wider than the template's finger limit, with source and drain exchanged on every other finger. The fingers of a row form a diffusion graph whose nets are its nodes, and each row is split into Euler trails of that graph, so that devices which share a source or drain net sit side by side on one strip of Activ. Only decompositions with the fewest strips are taken, which is half the number of nets of odd degree in each connected part of the graph, and one for a part with none. The search for them is exhaustive within a step count, which is ample for the twelve nMOS of the merge. A strip may hold fingers of different widths, and where a wider finger meets a narrower one its Activ reaches Act.c past its gate.

Contacts and gates alternate along a strip at the table's column_pitch. A series node that joins only two finger ends and no gate or port, such as the node inside a stack, gets no contact, and the two gates beside it stand stack_pitch apart. Strips of a row lie Act.b apart. The nMOS row starts Act.b / 2 from the cell's side, because the nearest shape beside it is a neighbour's Activ, and the pMOS row starts NW.c from the side, because its own NWell ends at the cell edge.

A static CMOS cell, in which every gate net drives both rows, is also placed gate over gate. Its fingers are folded so that each gate net has as many nMOS as pMOS fingers, the nMOS strips are laid out as below, and the pMOS strips follow them finger for finger, so that each pair shares one poly column. These paired placements compete with the free ones below at each width, and the cheaper routing wins.

Every order and flip of the nMOS strips is laid out, and the narrowest are kept. Over the best of them the pMOS strips are placed in every order and flip, each strip at the starts that bring one of its nets over a terminal of the same net in the nMOS row, so that cross-coupled loads stand over the devices that drive their outputs. A placement's estimate is the half-perimeter of every net with more than one terminal, weighted by the net's kind, plus the height of the channel for every net that crosses it and for every net over the busiest column. A net that carries data through diffusion, such as a pass tree's inner node, a pass-data input or an output, weighs more than a net that only drives gates, and the supplies weigh least.

Channel routing
~~~~~~~~~~~~~~~

The channel is a graph over the signal tracks 2 to 10 and the columns of the placement, which are every contact, every gate and every Metal2 track. Metal1 runs along the tracks and between them at every column. GatPoly runs between the tracks at each gate column, for the nets of that column's gates only, so that a gate's contact may sit on any track over its gate and a gate shared by an nMOS and a pMOS may join across the channel in poly. Metal2 runs between the tracks at every contact and every Metal2 track, joined to Metal1 by a Via1 with its pads. Where a cell routes no other way, Metal2 may also run along a track between two Metal2 columns, at three times the cost of Metal1, because it takes that track from the block's router. A gate contact sits over its gate, or for a gate beside a stacked neighbour, pushed away from the neighbour until the neighbour's poly clears its pad by Gat.b. Each source or drain contact has a Metal1 stub over its contacts that reaches towards its rail as far as M1.e allows and up to its first track, and a contact of a row's own supply runs straight into the rail. Every wire reaches half its width past its column or track, so that corners are square.

Each piece of the graph carries the rectangles it would draw, and two pieces conflict where those rectangles, given to different nets, come closer than the layer's spacing rule (M1.b, M1.e to a rail, Mn.b, V1.b, Gat.b, Cnt.b), or where a contact or a poly wire comes closer to diffusion than Cnt.e or Gat.d. A piece that a fixed shape of another net conflicts with is barred to every net but that one, and the cell's sides bar every piece within half a spacing of the edge.

Each net is routed as a tree that starts from its first terminal, or from its rail for a supply, and reaches its other terminals in turn, nearest first, by the cheapest path. The cost of a piece is its length, with Metal2 cheaper and poly dearer than Metal1, and a fixed cost for each via and contact, times the weight of the net. The nets are routed again and again, up to 40 passes, with the cost of a piece that another net holds growing each pass and the pieces that clashed before dearer still, until no two nets clash. Nets are free to change track along their length, so a net takes a dogleg wherever its span would cross another's.

Pin access
~~~~~~~~~~

Every signal pin must reach a Via1 landing on a Metal2 track, and the router takes all pins of a cell at once. Each pin's route therefore ends at a landing of its own, a Via1 with its pads on one of the signal tracks where it crosses a Metal2 track. The landing also claims its Metal2 track, so that no Metal2 of another net lies over that track and no two pins share one, and its Metal2 pad keeps Mn.b from the Metal2 of every other net. The routed block reaches the pin on that track, along it in Metal2 or down to the landing's pad from Metal3.

arquet/layout/pins.py counts, for each signal pin of a LEF macro, the places where a Via1 with either of the kit's pad shapes could land on the pin at a crossing of a Metal1 track and a Metal2 track of the template while keeping M1.b, V1.b and Mn.b from every other net, and for each cell the Metal2 tracks that its own Metal2 comes within half of Mn.a plus Mn.b of. It reads the kit's cells from the kit's LEF in the same way, on the template's grid, which their pins were not drawn for. The library page gives both counts for every cell. The generator still gives each pin only the one landing described above, so each pin with fewer than two access points, and each pin whose Metal2 holds no track, stands as a row in the pending list with its count. On arq_sum_dcvspg_1, OpenROAD's pin_access finds the same on-grid points on every pin but S_N, where it refuses one point because the via's pad would leave a notch against the pin's own Metal1, a spacing within one net that the count does not check.

Drawing
~~~~~~~

The drawing takes the fixed shapes and every piece of every route, and of a pin's landing only the Metal1, since the block's router draws its own via. Where two shapes of one net leave a gap or notch narrower than the spacing of Metal1, Metal2 or GatPoly, the gap is filled, and where two of its corners face each other across a diagonal closer than the spacing, a patch as wide as a wire joins them. A fill that would come within spacing of another net drops the placement. A piece of Metal1 smaller than M1.d is lengthened along its own wire on a side where no other net comes within spacing, and a placement whose piece has no such room is dropped for the next. The shapes of each net on each layer are then merged and cut into the fewest rectangles. Every Metal1 and Metal2 shape of a signal net is drawn as pin as well, because the LEF would otherwise make the net's own wiring an obstruction of no net, which the router keeps its via on the pin clear of. The LEF also lists the cell's Via1 shapes as obstructions, so that the router's vias keep V1.b from them. Each pin of the LEF carries the antenna areas that arquet/layout/antenna.py takes from the drawn shapes, in the kit's form: ANTENNAGATEAREA for a pin whose net reaches GatPoly over Activ, the area of those gates, and ANTENNADIFFAREA for a pin whose net contacts an island of Activ outside the gates, the area of those islands, so a pass-data input carries only diffusion and an output that drives a load in its own cell carries both. The area is checked against the devices, a pin that reaches a gate or a diffusion in one but not in the other fails, and tests/test_antenna.py compares one pin of each kind with the widths and lengths of the schematic. ``arquet demo antenna`` runs OpenROAD's check_antennas on each routed block under the kit's technology LEF and fails on a violating net that the pending list does not hold. The library has no diode cell, so the platform sets SKIP_ANTENNA_REPAIR_POST_DRT, which keeps detailed routing from running again without a repair, and the check still runs. The label of each pin sits at its landing. The cell width is a whole number of sites, nothing is drawn past its side edges, and the rails, NWell, pSD and the prBoundary are drawn across it. arquet/layout/shapes.py refuses a shape off the 5 nm grid or with no area.

Tap cell
~~~~~~~~

arquet/layout/tap.py draws arq_tap_1 without devices, in the number of sites that the template gives the tap. Its substrate tie straddles the VSS edge inside pSD and its NWell tie straddles the VDD edge inside NWell, so the ties of a flipped neighbour row coincide with its own. The contacts of each tie stand one site apart about the cell's centre, one contact a tie in the two-site tap. A tap in the flipped row a whole number of sites along then either covers a contact exactly or keeps a site between contacts, so that no two contacts of neighbouring taps merge into a contact bar. arquet/layout/gds.py writes the GDS with the layer and datatype of each layer and purpose read by name from the kit's KLayout layer properties file. Metal1 pins go to 8/2 and Metal1 labels to 8/25.

Cells
-----

Every cell has the template's height. The library page doc/results/library.rst gives each cell's width and area, and its LEF the same. Every nMOS device of a DCVSPG cell is as many units wide as the deepest stack of pass devices through it, and every pMOS load is one unit.

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 34

   * - cell
     - function
     - pins
     - devices
   * - arq_pg_dcvspg_1
     - G = A B and P = A xor B, both rails
     - inputs A, A_N, B, B_N, outputs G, G_N, P, P_N
     - 8 nMOS and 4 pMOS, all of one unit
   * - arq_merge_dcvspg_1
     - GO = G + GI P and PO = P PI, both rails
     - inputs G, G_N, P, P_N, GI, GI_N, PI, PI_N, outputs GO, GO_N, PO, PO_N
     - 12 nMOS, 6 of them two units wide, and 4 pMOS
   * - arq_sum_dcvspg_1
     - S = A xor B xor C, both rails
     - inputs A, A_N, B, B_N, C, C_N, outputs S, S_N
     - 8 nMOS of two units and 2 pMOS
   * - arq_sum_dcvs_1
     - S = A xor B xor C, both rails, static DCVS
     - inputs A, A_N, B, B_N, C, C_N, outputs S, S_N
     - a tree of 10 nMOS of three units and a cross-coupled pair of pMOS of one unit
   * - arq_sum_cmos_1
     - S = (A + B + C) CO_N + A B C, the sum of a static CMOS mirror adder
     - inputs A, B, C, CO_N, output S
     - a mirror stage of 7 nMOS and 7 pMOS and an inverter, each pMOS twice its nMOS
   * - arq_drbuf_1
     - Q = !A_N and Q_N = !A, a static inverter on each rail, cross-wired
     - inputs A, A_N, outputs Q, Q_N
     - 2 nMOS of one unit and 2 pMOS of two
   * - arq_outinv_1
     - Y = !A, dual-rail to single-rail
     - inputs A, A_N, output Y
     - an inverter on A, and a dummy gate of the same size on A_N
   * - arq_buf_1
     - X = A, the resizer's buffer
     - input A, output X
     - two inverters
   * - arq_split_1
     - Q = A and Q_N = !A, single-rail to dual-rail
     - input A, outputs Q, Q_N
     - two inverters on Q, and on Q_N a transmission gate held on by gates at VDD and VSS followed by an inverter
   * - arq_tiehi_1
     - Y = 1
     - output Y
     - a pMOS to VDD whose gate a diode-connected nMOS holds low, one unit each
   * - arq_tielo_1
     - Y = 0
     - output Y
     - an nMOS to VSS whose gate a diode-connected pMOS holds high, one unit each
   * - arq_tap_1
     - NWell tie to VDD and substrate tie to VSS
     - none besides the supplies
     - none
   * - arq_fill_1, arq_fill_2, arq_fill_4, arq_fill_8
     - rails, NWell and pSD only
     - none besides the supplies
     - none

Each cell also has the supply pins VDD and VSS. The pass trees come from the dual-rail synthesis, with the true and complement trees sharing their pattern nodes. Each output is mapped over the inputs that its expression names, in the cell's input order, so the merge's GO tree never sees PI. In the tree notation, a selector followed by the value it passes in brackets, they read as follows, where n1 and n2 are the shared nodes inside each cell.

.. list-table::
   :header-rows: 1
   :widths: 22 12 40

   * - cell
     - net
     - tree
   * - arq_pg_dcvspg_1
     - G, G_N
     - A_N(0) + A(B), A_N(1) + A(B_N)
   * - arq_pg_dcvspg_1
     - P, P_N
     - A_N(B) + A(B_N), A_N(B_N) + A(B)
   * - arq_merge_dcvspg_1
     - GO, GO_N
     - G_N(n1) + G(1), G_N(n2) + G(0)
   * - arq_merge_dcvspg_1
     - n1, n2
     - P_N(0) + P(GI), P_N(1) + P(GI_N)
   * - arq_merge_dcvspg_1
     - PO, PO_N
     - P_N(0) + P(PI), P_N(1) + P(PI_N)
   * - arq_sum_dcvspg_1
     - S, S_N
     - A_N(n1) + A(n2), A_N(n2) + A(n1)
   * - arq_sum_dcvspg_1
     - n1, n2
     - B_N(C) + B(C_N), B_N(C_N) + B(C)

Both trees of the sum pass through the same two nodes, which gives the paper's 8 nMOS where a tree for each rail alone would take 12. The merge passes VDD through the nMOS on G to GO and through the nMOS on P_N to n2, and its cross-coupled pMOS restore the level that those devices lose. The datasheets give each cell's trees and device count, and the LEF gives the pin shapes.

The two rival sums answer the project's question beside arq_sum_dcvspg_1, drawn by the same generator in the same template. arq_sum_dcvs_1 is the static DCVS sum of the paper's Table I. One nMOS tree of depth 3 pulls S or S_N to VSS, its A level onto the nodes where B xor C is 1 and 0, its B level onto the nodes where C is 1 and 0, and its C level to VSS. Each tree device is three units wide, so each path conducts like one unit device, and the cross-coupled pMOS that hold the other output high are one unit each. The architecture gives them two units, but with two the extracted latch flipped 2.0 ns after C fell at A = 0 and B = 1 into 0.5 fF at typ and 9.6 ns after at slow, because the tree could not pull its side far enough below VDD against a pMOS held fully on. With one unit it flips in 0.45 ns and 0.80 ns in the same runs, which were ngspice runs of ``arquet sim`` on the two extracted layouts. The latch still flips only once the tree has won that fight, so ``arquet sim`` lets each of its runs settle for up to 4 ns instead of 0.4 ns and ends it once both outputs have reached their rails. Its datasheet gives its delays, which are several times those of arq_sum_dcvspg_1.

arq_sum_cmos_1 is the eight-and-eight sum stage of a static mirror adder with its output inverter. It takes the complement of its own carry out, CO_N, as the paper's circuit does, and its stage pulls low when (A + B + C) CO_N + A B C is true. Each nMOS path, A, B or C in series with CO_N at two units each and A, B and C in series at three units each, conducts like one unit device, each pMOS is twice its nMOS, and the inverter is of one and two units. The stage's pull-up mirrors the pull-down, so the cell is placed gate over gate.

The static cells use an nMOS of one unit and a pMOS of two in every inverter, but for arq_split_1. In arq_outinv_1 the dummy gate on A_N, an nMOS and a pMOS with source and drain on their own rail, loads A_N as the inverter loads A, so both rails of the pair that drives the output see the same capacitance. The rail skew of arq_split_1 is the difference between the delays from A to Q and from A to Q_N over the larger of the two, with 5 fF on each rail and A driven by the edge of the timing tables at a 0.05 ns input transition, and the specification bounds it at 10% at typ and slow on both edges of A. The bench does not drive A with a straight ramp, under which the path through the transmission gate described below looks faster than it is behind a real buffer. Q comes from two inverters, a first of one nMOS unit and two pMOS units and a second of two and three. Q_N comes from A through a transmission gate of one unit each, whose nMOS gate sits at VDD and whose pMOS gate at VSS so that it always conducts, and then an inverter of two and three units. The transmission gate stands in for the first inverter of Q and both rails end in inverters of the same size, so the skew stays within the limit from 0.5 fF to 20 fF on each rail at both corners, where a dummy gate on a single inverter would match the rails at one load only. A therefore reaches a source and drain as well as gates, and its datasheet lists it as a pin that passes data. arquet/sim/skew.py measures the skew on the extracted netlist at each corner during ``arquet sim``, and the datasheet doc/datasheets/arq_split_1.md gives both. tests/test_split_skew.py holds both corners to the limit at 5 fF and at the ends of that range of loads, and holds the limit at typ with A driven by two of the kit's sg13g2_buf_1 in a row and 5 fF on A. The tie cells drive Y through a device whose gate is an inner net, so that no gate that a block wires to a constant sits on a rail. Nothing in a tie cell conducts from VDD to VSS, so its leakage is the tunnelling current through the gate oxide of its output device, which barely grows with temperature. The ss models give that oxide 4% more thickness, and with the lower supply the tie cells leak about a third as much at slow as at typ, while every other cell's channel leakage rises several times at 125 C. tests/test_tie_leakage.py holds this against a hand-written deck that measures the current at every device terminal at both corners and against the same deck at tighter tolerances, which leave the figures unchanged. arq_tap_1 and the fill cells have no devices and are drawn by arquet/layout/tap.py and arquet/layout/fill.py.

The LEF class of the logic cells is CORE, that of arq_tap_1 is CORE WELLTAP, that of the fill cells is CORE SPACER and those of the tie cells are CORE TIEHIGH and CORE TIELOW. All use SITE arq_site.

Buffer depth
------------

``arquet study drbuf-depth`` times chains of 8 arq_merge_dcvspg_1 on the carry path, with an arq_drbuf_1 after every 1, 2, 3 or 4 merges, at typ and slow on the extracted netlists, and picks the depth that the demonstrator uses. doc/results/drbuf_depth.rst gives the bench, every chain's delays with the run that made them, and the choice. The run writes the depth to doc/results/drbuf_depth.toml as well, and the demonstrator's generator reads it from there through ``arquet.studies.drbuf_depth.chosen_depth``. A chain whose carry does not come within 2% of its rail is never chosen. tests/test_drbuf_depth.py checks the choice with unequal figures in both orders, the settling band just past its limit, and the delay of one merge between two buffers against a hand-written deck.

Comparison
----------

``arquet compare sum`` answers the project's question on the terms of Table I of Lai and Hwang's DCVSPG paper. arquet/studies/comparison.py sets each of arq_sum_cmos_1, arq_sum_dcvs_1 and arq_sum_dcvspg_1, and the kit's sg13g2_xor2_1 on a row of its own, in a chain of three like cells at typ and slow, every cell from the netlist of ``signoff extract``. Each cell's outputs drive the A pins of the next, because A reaches only gates in all three sums, so that each cell is loaded by the input of a like cell as in the paper. Every other input of every cell comes from arq_drbuf_1 for a dual-rail pair or arq_buf_1 for a single pin, driven by the sign-off's driver waveform at 0.05 ns. CO_N of each static CMOS sum comes from a mirror carry stage on the same A, B and C, written into the bench as the complement of the majority, with each nMOS path of one unit conductance and each pMOS twice its nMOS, so that the sum sees its carry arrive as in an adder. The middle cell has a supply of its own and a zero-volt source in series with every pin, and the deck writes their currents and the pins' voltages with ngspice's wrdata.

The middle cell's inputs step through every single-input transition once, in a closed walk from the all-zero state, 24 steps for a sum and 8 for the XOR2, one every 2 ns, which is 500 MHz. The first cell's A follows the middle cell's A, and the other inputs of the first and last cells stay at 0. Each step must leave every output within 2% of VDD of its new level by the end of its period, or the run fails. The figures are these.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - how it is taken
   * - gate input capacitance
     - the largest charge over VDD through a pin that reaches only gates, in any step where that pin switches
   * - pass input charge
     - the largest charge through a pin that passes data, in any step
   * - load capacitance
     - the largest charge over VDD that a switching output hands to the next cell
   * - P / N
     - the pMOS and nMOS count of the schematic
   * - area
     - LEF width times the template's height, or the kit's LEF size for the XOR2, and its ratio to arq_sum_cmos_1
   * - delay
     - the worst over all steps, pins that switch and outputs that switch, from the pin's 50% crossing to the output's last 50% crossing in the period
   * - power
     - the middle cell's supply energy, plus the energy delivered into its pass-data pins, less the energy that its outputs pass on to the next cell, over the whole walk, divided by its length
   * - power-delay product
     - delay times power, over that of arq_sum_cmos_1

The run writes build/compare/comparison.json and build/results/comparison.rst, and ``--update`` copies the page to doc/results/comparison.rst, which the rebuilt check compares. The page holds both corners, the transition that gives each worst delay, a paragraph that names the sum that wins on each figure and by how much over the next best, and the paper's own figures at 0.5 um as context, which are never pass marks.

tests/test_comparison.py sets the run against the characterisation and a second simulation. The worst delay of arq_sum_dcvs_1 at each corner must lie within 10% of its Liberty arc at the same input slew and load, the gate input capacitance of each sum within 15% of its Liberty pin capacitance, and the supply power and pass-pin energy of arq_sum_dcvspg_1 at typ within 1% of an integral that ngspice takes in a separate deck. The DCVSPG sum's own delay in the chain is not held to its Liberty arc, because its output is charged from the drivers of its pass pins, which the characterisation holds with ideal sources, as finding S1 of the design review table describes for blocks.

Pass-gate synthesis
-------------------

``arquet synth 'EXPR' --control a,b`` runs the recursive Karnaugh-map minimisation of section II(iii) of Lai and Hwang's DCVSPG paper on one expression. The cells are built through the same code, arquet/synth.py, so the command and the cells cannot drift apart.

An expression is written as the paper writes it. Juxtaposition and & are AND, + and | are OR, ^ is XOR, and ! or ~ complements the operand that follows. Round and square brackets group, and 0 and 1 are the constants. A name of two or more letters ending in n, such as an or cn, is the complement of the name without the n, in the expression, in the control list and in a tree, and a complement prints the same way. A single letter n is a variable of its own, and nn is its complement. The variables are the control variables followed by the other names in order of first appearance.

The control variables split the map into rows, and a control variable that the expression does not depend on splits it into equal rows, which fall into one group. Each row's sub-function over the remaining variables is a pattern, printed with its bits in Karnaugh (reflected Gray) order, so that over c, d the columns run 00, 01, 11, 10. Rows with equal patterns form a group, and each group's selector is the minimal sum of products of the control variables that is true on exactly those rows. Each product becomes a series chain of pass devices. A pattern that is constant or has one variable left is a leaf. Any other pattern drops the leading variables that it does not depend on and is split again on the next one, which is why the paper's [0011] over c, d becomes cn(0) + c(1).

The command prints the map row by row with each row's pattern name, then each pattern x1, x2 and so on with its bits and its selector, then each pattern's own tree, and last the whole tree with its count of pass devices. It checks the tree against the expression at every input before it prints anything, and fails on a mismatch. For the paper's worked example it prints the following.

.. code-block:: text

   $ arquet synth 'an bn (c d + cn dn) + (a + b) c' --control a,b
   expression an bn (c d + cn dn) + (a + b) c
   control a, b, data c, d

   map in Karnaugh order, rows a b, columns c d = 00 01 11 10
     00  [1010]  x1
     01  [0011]  x2
     11  [0011]  x2
     10  [0011]  x2

   x1 = [1010]  selector an bn
   x2 = [0011]  selector b + a

   x1 = cn(dn) + c(d)
   x2 = cn(0) + c(1)

   F = an bn[cn(dn) + c(d)] + b[cn(0) + c(1)] + a[cn(0) + c(1)]
   8 pass devices, equal to the expression at all 16 inputs

The paper prints this tree beside the expression an bn cn dn + a(b + c + d), which it does not implement. The tree differs from that expression at 6 of the 16 inputs, and that expression's map has four distinct row patterns, for which the command prints a 12-device tree. ``--tree 'TREE'`` compares a tree in the same notation, with or without a leading F =, against the expression at every input, and lists each input where they differ. A tree may name only the variables of the expression and of the control list.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - exit
     - meaning
   * - 0
     - the tree was printed, or the tree given with --tree equals the expression
   * - 1
     - the synthesised tree differs from the expression, or the tree given with --tree differs at the inputs listed
   * - 2
     - the input is malformed, with the reason in one line on standard error: an unbalanced bracket, an unknown token, an empty expression or tree, brackets or complements nested more than 100 deep, a complement of a complement such as ann, a control variable named twice (also as a and an), a control list none of whose variables the expression names, a control set that leaves no data variable, a tree variable that is neither in the expression nor in the control list, or more than 4 control variables or 10 variables in all

Over every function of three inputs the synthesis meets the 6 devices of a plain multiplexer tree with any one control variable. With any two control variables, 84 of the 256 functions take 8 devices, because chains share devices only when they pass the same pattern, and these stay as listed misses in tests/cases/synth/sweep.txt.

Demonstrator
------------

demo/cla8 is the 8-bit carry-look-ahead adder of equations (1) to (6) of Lai and Hwang's DCVSPG paper, section IV, on the project's own site and cells. It adds A[7:0], B[7:0] and CI into S[7:0] and CO, all single-rail ports. Beside its own sums it carries a bank of each rival sum, with the outputs S_DCVS[7:0] and S_CMOS[7:0], so that every row cell of the library is routed in one block. demo/cla8_dcvspg is the same adder without the banks, routed on its own as the block that is compared with the kit's adder, because the banks load its inputs and carries.

Netlist
~~~~~~~

``arquet demo cla8`` writes the structural Verilog demo/cla8/cla8.v, which is committed with a first line that names its generator. Each single-rail input enters through arq_split_1. Position -1 carries G = CI and P = 0, with P from arq_tielo_1 and its complement from arq_tiehi_1. An arq_pg_dcvspg_1 for each bit gives its generate and propagate, and a Brent-Kung tree of arq_merge_dcvspg_1 over positions -1 to 7 gives every carry. Each sum bit is an arq_sum_dcvspg_1 on the bit's A and B and the carry into it, and leaves through arq_outinv_1. CO leaves through arq_outinv_1 and arq_buf_1. In demo/cla8, each bit also has an arq_sum_dcvs_1 on the same rails, whose S drives S_DCVS of the bit, and an arq_sum_cmos_1 on the true rails of A, B and the carry into the bit, whose CO_N is the complement rail of G of the bit from the merge tree, the carry out's complement, and whose S drives S_CMOS. That rail reaches only gates in the CMOS sum, so it is taken as the tree leaves it. ``arquet demo cla8 --block cla8_dcvspg`` writes demo/cla8_dcvspg/cla8_dcvspg.v, the same netlist without the banks under the module name cla8_dcvspg.

A merge passes GI to GO and PI to PO, the sum passes its carry to S, and the PG cell passes B to its outputs, so each of these adds one pass level to what it passes. Before a pass input would receive a signal with as many pass levels as the buffer depth, the generator restores that signal with one arq_drbuf_1, which every later use shares. The depth is read from doc/results/drbuf_depth.toml through ``arquet.studies.drbuf_depth.chosen_depth``. The generator refuses any width but 8, and refuses a wire whose name equals a port's but for case, because LVS joins such a wire to the port.

.. list-table::
   :header-rows: 1
   :widths: 30 12

   * - cell
     - instances
   * - arq_split_1
     - 17
   * - arq_pg_dcvspg_1
     - 8
   * - arq_merge_dcvspg_1
     - 12
   * - arq_drbuf_1
     - 6
   * - arq_sum_dcvspg_1
     - 8
   * - arq_sum_dcvs_1, only in demo/cla8
     - 8
   * - arq_sum_cmos_1, only in demo/cla8
     - 8
   * - arq_outinv_1
     - 9
   * - arq_buf_1
     - 1
   * - arq_tiehi_1, arq_tielo_1
     - 1 each

The taps and fills that the flow adds come on top of these.

Platform and flow
~~~~~~~~~~~~~~~~~

``arquet demo platform`` assembles the ORFS platform in build/platform/arquet. It copies the kit's technology LEF, the project's LEF, the typ Liberty and the GDS of every cell, the files of demo/platform, the kit's typ Liberty, and the parasitics, KLayout technology and layer map files of the ORFS ihp-sg13g2 platform, and it writes make_tracks.tcl and pdn.tcl from the template, so that no pitch or rail width is typed twice. The kit's Liberty is there only to time the kit buffer that drives each port, and the platform makes every kit cell dont_use, so the flow places none of them. The command stops and names the view when a cell's LEF, GDS or Liberty cell is missing. ``make cla8`` runs ORFS with demo/cla8/config.mk in its own run folder, build/demo/cla8, after characterisation and with OR_SEED = 1, and prints its wall time. demo/cla8_dcvspg/config.mk and the kit baseline run at the same time in their own folders, each flow on a third of the cores. demo/cla8_dcvspg takes the settings below, but for its netlist, its constraints file, which is a copy of that of demo/cla8, and its floorplan of 12 rows of 125 sites in a die of 69.6 by 70.56 um.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - setting
     - value
   * - netlist
     - demo/cla8/cla8.v as SYNTH_NETLIST_FILES, so that Yosys does not remap it
   * - floorplan
     - 14 rows of 155 arq_site sites in a die of 84 by 80.64 um, which the rival banks leave about as full as demo/cla8_dcvspg
   * - tracks
     - make_tracks.tcl, Metal1, Metal3 and Metal5 on the template's track pitch from the core's edge, Metal2 and Metal4 on the site width through every site's centre, and the top metals as the kit's platform lays them
   * - constraints
     - demo/cla8/constraint.sdc, every input driven by the kit's sg13g2_buf_2 and every output loaded with 5 fF, as the block is timed
   * - fixed nets
     - every net of the netlist but the ports A, B, S, S_DCVS, S_CMOS, CI and CO is dont_touch (demo/platform/dont_touch.tcl), so the resizer can buffer only single-rail ports, with arq_buf_1
   * - taps
     - ``tapcell -distance 18`` with arq_tap_1 as tap and endcap
   * - supplies
     - pdn.tcl, Metal1 followpin rails of the template's rail width, joined by TopMetal1 stripes every fourth row
   * - routing
     - Metal2 to Metal5
   * - fill
     - arq_fill_8, _4, _2 and _1 in the gaps

The config names the kit's platform, ihp-sg13g2, because ORFS looks up the GDS layer map under that name, while PLATFORM_DIR points every other file at build/platform/arquet.

Checks of the block
~~~~~~~~~~~~~~~~~~~

The routed check of ``signoff run`` reads build/demo/cla8/results/ihp-sg13g2/cla8/base/6_final.odb and 6_final.gds. It requires every row cell with devices as now drawn in the block, and runs the kit's DRC and an LVS of the whole block. ``arquet demo icarus`` runs demo/cla8/cla8_tb.v in Icarus Verilog on the routed netlist with the cells' Verilog models from verilog/. The bench reads all 2^17 vectors from a file that arquet/demo/icarus.py writes with its count on the first line, compares {CO, S} with the 9-bit sum by !==, so that an X fails, and S_DCVS and S_CMOS with its low 8 bits, because the rival sums have no carry out. It stops at the first mismatch and prints the number of vectors checked. ``arquet demo icarus --block cla8_dcvspg`` runs the same bench without the macro BANKS on the routed demo/cla8_dcvspg, which it then instantiates instead, and compares {CO, S} alone. The check fails on a truncated or garbled vector file and on any output line that the bench does not print.

Block timing
~~~~~~~~~~~~

``arquet demo sta --block cla8_dcvspg`` times the routed comparison block in OpenSTA at typ and slow with the project's Liberty, the router's parasitics from 6_final.spef and the block's constraints. Every input is driven as by the kit's sg13g2_buf_2 and every output carries 5 fF, as in the kit baseline. A pass pin's Liberty capacitance is measured with the outputs unloaded, so before timing, arquet/demo/timing.py adds to each net that drives a pass pin the whole load of the output that the pin reaches. That load is the output's wiring, its pins and, in turn, what its own pass pins see, taken from the outputs back, and the largest output where a pin reaches several, since one path conducts at a time. OpenSTA takes these as ``set_load`` on top of the parasitics.

The slowest path at typ then runs once in ngspice on the whole routed block, every cell from its netlist by ``signoff extract`` and every wire from the SPEF, with the kit's sg13g2_buf_2 on each input. The input vector is the first, in a fixed pseudo-random order, whose switching moves the path's end as OpenSTA's path does and toggles every net of the path. OpenSTA's delay from port to port must lie between 0.95 and 1.20 times the ngspice delay, and the command fails otherwise or when either delay is missing. doc/results/cla8.rst gives the slowest path, both delays, their ratio and the largest load added, from the run ``arquet demo sta``. The make targets time demo/cla8_dcvspg and the kit baseline, and demo/cla8 with its banks is not timed.

Kit baseline
~~~~~~~~~~~~

demo/cla8_kit is the same adder, ``assign {CO, S} = A + B + CI``, through ORFS on the kit's own ihp-sg13g2 platform with the kit's standard cells, in its own run folder build/demo/cla8_kit with OR_SEED = 1. Its constraints drive every input as by sg13g2_buf_2 and load every output with 5 fF. Its core is 15 rows of 113 kit sites, 54.24 by 56.7 um, the smallest that the platform's supply grid accepts, inside a die of 96.48 by 102.06 um whose margins keep the output pins clear of the supply ring. Synthesis keeps ORFS's defaults, abc included. The baseline's slowest path goes through the same OpenSTA and ngspice steps as demo/cla8_dcvspg, with the kit's cell netlists in ngspice, which are schematics without the wiring inside each cell.

Density
~~~~~~~

The kit's global density minimums, such as 35% of Activ and of every metal and 15% of GatPoly, cannot be met inside a core of these cells. ``arquet demo density`` therefore places the routed block in a die frame with the kit's seal ring from sealring.py, fills the frame with the kit's filler.py (Activ and GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) while the block itself stays unfilled, so that its parasitics remain the router's, and runs the kit's density deck, run_drc.py with --density_only, on the whole die. Any violation fails the command, and so does a missing tool, a missing or garbled report, or a fill layer left empty.

The frame is 270 um on every side, the least whole margin that passes together with every larger one, set in arquet/demo/density.py. The seal ring leaves a wide band with little fill in it, which is why the frame is so wide. The command prints the core and die area.

Power
~~~~~

``arquet demo power`` runs a fixed random sequence of 1,000 input vectors, one every 10 ns, through the routed netlist in Icarus with the cells' Verilog models, and hands the activity to OpenSTA's report_power at typ with the router's parasitics. ``arquet demo results`` writes doc/results/cla8.rst from the timing and power runs of demo/cla8_dcvspg and of the kit baseline. tests/test_power.py checks the switching power against a sum of half C times VDD squared over every toggle of the same run, from the parasitics, the Liberty pin capacitance and the activity.

Characterisation
----------------

``arquet sim`` characterises each cell on the flat netlist that ``signoff extract signoff/arquet.toml`` writes to build/extracted/CELL.spice, because other extractions differ from the one that sign-off simulates by more than its arcs check allows. It uses ngspice 45 with the kit's sg13_lv models and reads the corners from the locked limits file signoff/arquet.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16 32

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - res and cap
     - Liberty file
   * - typ
     - tt
     - 1.20
     - 25
     - typ
     - lib/arquet_typ_1p20V_25C.lib
   * - slow
     - ss
     - 1.08
     - 125
     - wcs
     - lib/arquet_slow_1p08V_125C.lib

Sessions
~~~~~~~~

Each cell and corner takes one ngspice session, which loads the models once and runs all of its transients and operating points in turn from one control block. The session measures pin charge and leakage and then sweeps the full 7 by 7 grid in every side state that any group allows. Sessions of different cells and corners run in parallel, one ngspice thread each, up to ``--jobs`` at once, which defaults to the number of cores the process may use. The transient step is bounded at 5 ps, within the 10 ps of the architecture, because a 10 ps bound once moved a delay by more than the 1% that the step test in tests/test_sim_checks.py allows, as row R5 of the design review table records. The session, its deck and its log stay under build/sim/CELL/CORNER/session/, beside result.json, which holds the measured tables with the side state of each point, the SHA-256 of the netlist they came from and the session's CPU time.

Arcs and side states
~~~~~~~~~~~~~~~~~~~~

The two rails of a dual-rail pair switch together, so the pair is one input variable with two pins, and a single-rail input is a variable of its own. Each output has an arc from every input pin that reaches it through a gate or through a pass device's source or drain, also by way of the cell's inner nets, such as the node between the two inverters of arq_buf_1, so a complement pin has arcs of its own and a dummy gate has none. A side state holds every other variable at 0 or 1. An arc is timed in each side state in which switching its variable changes the output, and its sense there follows from the Liberty function. An arc whose states all have one sense is one timing group without a ``when``. An arc whose sense changes with the state, such as A to P, becomes one group for each sense, with a ``when`` that is the minimal sum of products of the states it covers, written over the true pins.

At each point of its tables, a group and output edge takes the slowest of the side states that its ``when`` allows, the state with the greatest delay there, and the first state listed wins a tie. The transition and the energy at that point come from the same state. OpenSTA uses a group in every state that it allows, so each point needs the slowest of them, and a table can follow one state at fast inputs and light loads and another elsewhere, as A, B and C to S falling of arq_sum_cmos_1 do. tests/test_side_states.py simulates every group with more than one allowed state again in each of its states, at 0.05 ns and 2 fF and at 0.01 ns and 0.5 fF at typ and at 0.05 ns and 2 fF at slow, and holds each table to the delay of the slowest state and to that state's transition within 5% or 2 ps. Where two states' delays lie within 2 ps of each other, either may stand as the slowest.

Stimulus and measurements
~~~~~~~~~~~~~~~~~~~~~~~~~

Every input edge follows the driver waveform of the sign-off configuration, the list under [models] waveform in signoff/arquet.toml, which the characteriser reads from there. The list is the rising output of an extracted sg13g2_buf_1 at typ driving one like input, itself driven by a like buffer so that its edge is a real one. Its time is in units of its 20% to 80% time, its early dip below the start is clipped to 0, and its tail is cut where it reaches 99.5% and closed at 1, so that it rises strictly. ``python3 -m arquet.sim.waveform`` derives it by simulation and prints it, and ``--write`` puts it into the configuration. A rising pin follows the list scaled so that its 20% to 80% time is the Liberty input transition, and a falling pin follows its mirror, VDD times 1 less the share of swing, as signoff does, so a pair is driven by one rising and one mirrored edge.

Each run starts from the operating point of its side state. The tree nodes of arq_sum_dcvs_1 and arq_sum_dcvspg_1 keep the charge of their last switching, so an edge soon after a switching of the same pin can take longer or shorter than the table by more than the sign-off's 5%.

Every output carries the same load capacitor. A run lasts 0.4 ns plus 0.06 ns for each fF of load after the edge has closed at the rail, and every output must then lie within 2% of VDD of its rail, or the run fails. arq_sum_dcvs_1 is given up to 4 ns in place of the 0.4 ns, for the reason given under Cells, but each of its runs ends at a breakpoint once the default length has passed and both outputs lie within 0.5% of VDD of their rails. A window source opens the breakpoint, because ngspice drops a breakpoint on the time itself when that time lies before the end of the previous run. ngspice then names the pause either by ``pause requested`` or by ``Too many iterations without convergence``, and the reader accepts those lines only in turn after the line of the breakpoint that was met. The run's energy is then taken up to the breakpoint, with the leakage subtracted over the same time. Each run in a deck opens with a blank line and a comment that names it, and its measures are named after their kind, arc and run, such as delay_a_g_rise_3.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - how it is measured
   * - delay
     - from the 50% crossing of the arc's own pin to the last 50% crossing of the output in its direction
   * - output transition
     - from the last 20% crossing to the last 80% crossing of the output in its direction, with slew_derate_from_library 1
   * - pin capacitance
     - the charge that the pin's source delivers over its swing, divided by VDD, at a 0.05 ns transition with the outputs unloaded, the largest over the side states, given as rise_capacitance and fall_capacitance for each edge and as capacitance for the larger of the two
   * - leakage
     - the power that every source, VDD and the inputs, delivers at the operating point of each legal input state, with cell_leakage_power the mean of the states
   * - internal energy
     - the energy that VDD delivers in one switching, less the leakage over the run and less C VDD\ :sup:`2` for each rising output that VDD charges, split evenly over the arcs that the switching times

A rising output counts as charged by an input when a chain of nMOS devices that are on joins it to an input pin at 1, as B charges G through the device gated by A, and as charged by VDD otherwise. Splitting the energy over the arcs of a switching keeps the sum that OpenSTA takes over the arcs of both rails equal to the simulated energy.

The index of every table is the same.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty item
     - value
   * - input transition index
     - 0.01, 0.02, 0.05, 0.1, 0.2, 0.5 and 1.0 ns
   * - output load index
     - 0.5, 1, 2, 5, 10, 20 and 50 fF
   * - delay thresholds
     - 50% in and 50% out
   * - slew thresholds
     - 20% and 80%
   * - tables
     - cell_rise, cell_fall, rise_transition, fall_transition, rise_power and fall_power in each group, in the templates delay_template_7x7 and energy_template_7x7
   * - limits
     - max_capacitance of 50 fF on every output and default_max_transition of 1 ns, the tops of the index

B and B_N of arq_pg_dcvspg_1 pass data, and so do the carry and data pins of the merge and sum and the input of arq_split_1. Their capacitance is measured with the outputs unloaded, so a driver of a pass pin also charges the load behind it, which that figure leaves out, and each datasheet says so. Static timing that does not add that load to the net driving a pass pin times paths through pass pins short.

A real buffer's falling edge is not the mirror of its rising edge, and a pass pin's driver sees the load behind the pin. tests/test_waveform.py therefore drives one gate pin, A of arq_pg_dcvspg_1, and one pass pin, its B, with a real extracted sg13g2_buf_1 and with the list scaled to that buffer's measured transition, and compares the delays to G on both edges. The rising edge must agree within 2%, and the falling edge's difference is reported. Each miss over 2% stays as a strict expected failure of that test and as a miss: row of the pending list, which gives its figures.

Failures
~~~~~~~~

The command stops with the cell, corner and session named when ngspice exits with an error, when its log holds an error or a warning (the notes of gmin or source stepping are not warnings, and a failed gmin stepping is none where a later method of the operating point completes), a failed measure or any line that the reader does not know, when a measure is missing or its number does not parse, or when an output does not settle. A Liberty file is written only when every characterised cell has a result for that corner from its current extracted netlist, and the Verilog models and the datasheets only when every cell has both. A result from another netlist is refused.

Verilog and datasheets
~~~~~~~~~~~~~~~~~~~~~~

The specify block of each Verilog model holds one module path for each timing group, conditional where the group has a ``when``. Its rise and fall delays are min:typ:max triples taken from the tables at 0.05 ns and 2 fF, with min and typ from the typ Liberty and max from the slow Liberty, so each lies within its corner's tables. Each condition is written as a sum of products without brackets, such as ``~B & C | B & ~C``, because Yosys refuses a bracket inside a specify condition, and every committed model reads in Icarus and in Yosys without options. ``arquet sim`` writes the models from its fresh results, and ``arquet build`` writes them from the committed Liberty files through a reader of their cell, pin and timing groups, which fails on a missing or garbled group or number. Both paths give the same text for the same Liberty. A cell that the committed Liberty does not hold yet gets a model without a specify block from ``arquet build``, which says so, until its first characterisation.

doc/datasheets/CELL.md gives the area, the device count, the pins with their capacitances, the delays, slews and energy of every group at 0.05 ns and 2 fF at each corner, and the leakage of every state, and for arq_split_1 the rail skew at both corners. Beside it, CELL.svg draws the layout in the kit's layer colours and fill patterns with the pins labelled, and CELL_delay.svg plots the delay of every arc at typ against load at input transitions of 0.01, 0.05 and 0.2 ns. arquet/views/svg.py writes both from the GDS and the typ Liberty with fixed number formats and sorted shapes, so that two runs give the same bytes, and the rebuilt check compares them.

Library page
~~~~~~~~~~~~

``arquet sim --all`` also characterises five kit cells, sg13g2_and2_1, sg13g2_xor2_1, sg13g2_a21o_1, sg13g2_buf_1 and sg13g2_inv_1, extracted from the kit's layout by ``signoff extract`` like the project's own, with the same code in the same run. arquet/cells/kit.py builds their descriptions from the kit's CDL and Liberty where they lie, and checks that the characteriser finds the same arcs as the kit's Liberty. They never enter the project's Liberty, models or datasheets. At the end of a run in which every cell and kit cell has results at both corners, arquet/views/library.py writes build/results/library.rst, and ``--update`` copies it to doc/results/library.rst. The page sets each of the project's cells beside the kit cells of like function with its width, area, wiring capacitance, pin capacitances, delay and slew at the nominal point, switching energy and leakage, and the kit's own Liberty figure beside the project's figure of each kit cell. The wiring capacitance is the sum of the wiring capacitors of the extracted netlist, which tests/test_library.py compares with the CELL.wiring_fF figure of the pex check of ``signoff run``.

Run size
~~~~~~~~

``arquet sim`` prints each session's count of transients and operating points, its CPU time and its wall time, and the wall time of the whole run. The groups of arq_pg_dcvspg_1 and of the static cells each allow one side state, while the merge and the three sums sweep the grid in every state that any of their groups allows. These four take the longest, arq_sum_dcvs_1 also because of its longer runs. The tie cells have no arc and take one operating point for their leakage, and the tap and fill cells take no run.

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
     - draws arq_pg_dcvspg_1 and writes its GDS, CDL, LEF and Verilog model under build/, with the site LEF
   * - ``arquet build merge --style dcvspg``, ``arquet build sum --style dcvspg``
     - the same for arq_merge_dcvspg_1 and arq_sum_dcvspg_1
   * - ``arquet build drbuf``, ``outinv``, ``buf``, ``split``
     - the same for arq_drbuf_1, arq_outinv_1, arq_buf_1 and arq_split_1
   * - ``arquet build tie``, ``arquet build fill``
     - the same for both tie cells and for the four fill cells
   * - ``arquet build tap``
     - the same for arq_tap_1
   * - ``arquet build --all``
     - the same for every cell of the library, printing each cell's width, height and shape count, and the library LEF build/lef/arquet.lef
   * - ``signoff extract signoff/arquet.toml``
     - writes the extracted netlist of every cell to build/extracted/, and with the names of kit cells after it, theirs
   * - ``python3 -m arquet.sim.waveform [--write]``
     - derives the driver waveform from the extracted sg13g2_buf_1 and prints it, with --write also into signoff/arquet.toml
   * - ``arquet sim CELL [CELL ...] [--corner typ,slow]``
     - characterises the cells named at the corners named, both by default, then writes the Liberty file of each corner named and, when every cell has results at both corners, the Verilog models and datasheets
   * - ``arquet sim --all``
     - the same for every cell of the library and the kit cells of the library page, and then the library page
   * - ``--jobs N``
     - with any build, runs at most N drawing processes at once, and with any sim, study or comparison, at most N ngspice sessions, by default one for each core the process may run on
   * - ``--update``
     - with any build, also copies the CDL, LEF and Verilog models to cells/, lef/ and verilog/, and with any sim, the Liberty files, Verilog models, datasheets and their pictures and the library page to lib/, verilog/, doc/datasheets/ and doc/results/
   * - ``--out DIR``
     - with any build or sim, works in DIR instead of build/
   * - ``arquet synth 'EXPR' --control a,b``
     - prints the map, the patterns with their selectors and the checked pass tree of one expression
   * - ``--tree 'TREE'``
     - with synth, compares the tree given with the expression instead and lists the inputs where they differ
   * - ``arquet study drbuf-depth [--jobs N] [--update]``
     - runs the buffer depth study and writes build/results/drbuf_depth.rst and .toml, with --update also to doc/results/
   * - ``arquet compare sum [--jobs N] [--out DIR] [--update]``
     - runs the comparison of the three sums and the kit's XOR2 at typ and slow, prints the table and writes build/results/comparison.rst, with --update also to doc/results/
   * - ``arquet demo cla8 [--block cla8|cla8_dcvspg] [--out FILE]``
     - writes the netlist of the demonstrator, demo/cla8/cla8.v, or of the comparison block, demo/cla8_dcvspg/cla8_dcvspg.v, unless another file is given
   * - ``arquet demo platform``
     - assembles the ORFS platform in build/platform/arquet
   * - ``arquet demo icarus [--block cla8|cla8_dcvspg] [--netlist FILE]``
     - checks the routed netlist of the block, or the netlist given as that block, over all 2^17 inputs
   * - ``arquet demo sta [--block cla8|cla8_dcvspg|cla8_kit]``
     - times the routed block at typ and slow, runs its slowest typ path in ngspice and checks the ratio
   * - ``arquet demo power [--block cla8|cla8_dcvspg|cla8_kit]``
     - the block's power at typ over the fixed random sequence
   * - ``arquet demo results [--out DIR]``
     - writes cla8.rst from the timing and power runs of demo/cla8_dcvspg and demo/cla8_kit, in build/results unless another folder is given
   * - ``arquet demo antenna [--block cla8|cla8_dcvspg|cla8_kit]``
     - runs OpenROAD's check_antennas on the routed block and prints its violating nets and pins
   * - ``arquet demo density``
     - frames, seals and fills the routed demo/cla8 and runs the kit's density deck on the die
   * - ``make blocks``, ``make icarus``, ``make results``, ``make density``, ``make antenna``
     - builds, characterises and routes demo/cla8, demo/cla8_dcvspg and demo/cla8_kit at once in build/demo, and then checks both own blocks in Icarus, measures demo/cla8_dcvspg and the baseline, checks the density of demo/cla8, or checks the antennas of all three
   * - ``make compare``
     - extracts every cell and the kit cells and runs ``arquet compare sum``
   * - ``make JOBS=N ...``
     - runs every parallel step of the target with at most N drawing processes or ngspice sessions, and each block flow with its share of N threads
   * - ``make views``
     - builds every cell, extracts it and the kit cells, characterises them, runs the buffer depth study and the comparison, and updates every committed view
   * - ``make pex``
     - runs the pex check of ``signoff run`` alone, whose wiring figures the tests compare with the library page
   * - ``python -m pytest``
     - runs the tests in tests/
   * - ``signoff run signoff/arquet.toml``
     - signs the library off, from the project's root

Every command works on the project tree in which it is run, the nearest folder at or above the current one that holds rules/sg13g2.toml, and never on the folder that the package was installed from, so two clones never write each other's views. ``python3 -m arquet`` runs the same commands, and a plain install carries every subpackage. Only ``arquet synth`` runs outside a project. A bad input, such as a malformed rule table, template, expression, netlist or option, or a routed block that is not there yet, ends the command in one line that starts with ``arquet:`` and names the input, with a nonzero exit and no traceback. A command holds the views it makes in a folder of its own until the whole command has succeeded, and only then writes each one to its place under build/, or under ``--out``, and with ``--update`` to its committed place, every file through a temporary file and a rename. A command that fails therefore leaves no view of its own behind, in a fresh folder or an old one, and no reader ever finds half a file. ``arquet build`` first runs the same check of the rule table as ``arquet rules check`` and stops with that check's first fault. It also bounds every length of the rule table and the template at 2147483.647 um, the largest coordinate that GDS and LEF hold as a 32-bit count of nanometres, and every count of the template so that the cell stays inside that range. ``arquet sim`` of some cells alone characterises them and writes their results, and then names each view that waits for the other cells and that ``arquet sim --all`` would write. Ctrl-C ends any command within a few seconds with the line ``arquet: interrupted`` and exit 130. Every ngspice, OpenROAD, OpenSTA, Yosys, Icarus and KLayout run of a command starts in a process group of its own, which the interrupt ends by its id, queued runs never start, and the drawing processes of a build are terminated, so nothing runs on and no view is written.

``arquet synth`` exits as the table under Pass-gate synthesis gives. ``arquet build`` exits with 2 for a cell kind or style that is not in the library and with 1 when a cell does not fit the template or its inputs are bad. ``arquet sim`` exits with 2 when it is given no cell, no corner or a number of jobs below one, and with 1 for an unknown cell or corner, a missing or unreadable extracted netlist and any failed run. Every GDS carries the timestamp of SOURCE_DATE_EPOCH, or of the start of 1970 where it is unset, so that two builds of a cell give the same bytes. ``arquet build --all`` also writes the library LEF lef/arquet.lef, which holds the site ahead of every macro for a tool that reads one file, while the LEF of each cell stays for the sign-off.

Sign-off
--------

signoff/arquet.toml configures ``signoff run`` for kind cells. It includes the locked limits file signoff/arquet.limits.toml, which sets the kit ihp-sg13g2, the two corners in the table under Characterisation and the limits of the current-mode XOR2. The project's own file lists the cells, the paths of their layout, schematic, LEF and Verilog, arq_tap_1 as the tap, VDD and VSS as ports that the level above joins, the legal inputs of each cell with a dual-rail input as the exclusive OR of every input pair, such as (A ^ A_N) & (B ^ B_N), the committed Liberty file of each corner, the driver waveform under [models], the routed block demo/cla8 under [routed], the carry bench, and the rebuilt pairs that compare the committed CDL, LEF, Verilog, Liberty files, datasheets and their pictures, library page, study results, comparison page and both demonstrator netlists with the ones just built. The Makefile builds, extracts and characterises every cell, runs the buffer depth study and the comparison and routes the blocks before ``signoff run``, so the rebuilt and routed checks judge fresh views.

The last line that ``signoff run`` prints is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, SIGNOFF PARTIAL means that ``--only`` or ``--early`` left checks out, and SIGNOFF FAIL and SIGNOFF ERROR end with a non-zero exit.

signoff/pending holds one row for each item that is not met yet, with its key and its reason. Keys of the form arquet:CHECK or arquet:CHECK:ITEM name sign-off checks, such as arquet:routed and the four arquet:spec rows of the current-mode XOR2. A reason that starts with tool: marks an item where signoff itself is wrong or cannot serve the design, and names the project's own check that stands in for it. The other keys are the project's own. They list cells not drawn yet (cell:), faults not planted (fault:), commands not built (command:), studies not run (study:), parts of the demonstrator (demo:), known misses that stay as failing test cases (miss:) and cases that the demonstrator and the current-mode benches must cover (case:). A row under which nothing fails any more is removed, and no release is cut while the list holds a row.

Planted faults
~~~~~~~~~~~~~~

Each [[fault]] entry of signoff/arquet.toml names a patch in tests/faults whose first lines say that it is a deliberate test bug. The faults check of ``signoff run`` applies each patch to a copy of the project, runs the entry's build there and requires the named check to fail where it passes on the project itself.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - fault
     - what the patch does
     - check that must fail
   * - merge_g_swap
     - exchanges G and GI in the devices of arq_merge_dcvspg_1, so that its schematic and layout both follow while its function, Verilog model and Liberty stay as they are
     - logic
   * - sum_node_cut
     - leaves the Metal1, Via1 and Metal2 of the pass-tree node n1 out of the layout of arq_sum_dcvspg_1, but for the pieces over its contacts
     - lvs
   * - sum_q_swap
     - exchanges S and S_N in the device lines of the committed schematic of arq_sum_dcvspg_1
     - lvs
   * - dcvs_c_swap
     - exchanges C and C_N in the devices of arq_sum_dcvs_1, so that its schematic and layout both follow while its function, Verilog model and Liberty stay as they are
     - logic
   * - drbuf_q_swap
     - exchanges Q and Q_N in the devices of arq_drbuf_1, so that its schematic and layout both follow while its function, Verilog model and Liberty stay as they are
     - logic

Rules for parts not built yet
-----------------------------

The parts below are not built. Each carries a rule that its first version must keep, and each rule has its row in the pending list until a run shows it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - rule
   * - current-mode XOR2 benches
     - Swing, delay and rate are each the worst result over switching A and switching B, in both states of the other input and for both output edges, with every input pair driven by a like gate.
