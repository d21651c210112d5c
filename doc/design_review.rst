Design review table
===================

Findings R1 to R15 come from the design review of the architecture, where each one was shown by a failing case taken from the plan, a small OpenROAD probe or an ngspice run at schematic level. S1 to S4 are the four cases of a second reading of the plan, which were found by reading alone and not simulated, because every part they concern is not built yet. R16 to R20 come from the review of the demonstrator and its block-level measurement that took in S1 to S4, where the reviewer worked cases by reading, with an ngspice run on the extracted PG cell and an OpenSTA run on a two-inverter netlist. R21 to R25 come from the third review, of layout quality, the driver waveform and the views, where the reviewer worked cases by calculation from the rule table and with ngspice runs on the extracted netlists of the cells of that time. R26 and R27 come from runs made after the third review of two parts that nobody had simulated since the first, the current-mode stack at schematic level and the critical charge study on the extracted sum. R28 to R31 come from the fourth review's runs on the landed work, the probe rows P1 to P13 further down from the same review's trial of the commands as a new user, and the rows V1 to V4 from its reading of the views beside the kit's.
The last column names the test that covers a finding now, or else the key of the row that holds it in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 17 27 9 27 15

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The routed block leaves row cells out.
     - The routed check fails every row cell that has devices and no instance in the block, and the 8-bit adder used neither rival sum.
     - blocks release
     - The demonstrator carries a bank of DCVS sums and a bank of CMOS sums with outputs S_DCVS and S_CMOS, which the Icarus check compares like S.
     - the routed check of ``signoff run``, which finds every row cell of the library, the rival sums included, in demo/cla8, tests/test_cla8.py test_netlist_uses_every_row_cell_with_devices, and tests/test_cla8_icarus.py test_wrong_rival_sum_fails, whose wrong input, wrong CO_N and swapped rails in one rival sum each fail the Icarus check
   * - R2
     - Taps placed at the template's tap distance break LU.a and LU.b.
     - ``tapcell -distance 36`` on seven rows of arq_site put four taps, all near x = 38 um and none in rows 1, 3 and 5, so Activ at the start of a row lay up to 35.5 um from a tie.
     - blocks release
     - The block flow runs ``tapcell -distance 18`` with arq_tap_1 as the endcap, which puts a tap at both ends of every row and at most 35.5 um apart.
     - demo/platform/tapcell.tcl in the flow of demo/cla8, whose routed GDS passes the kit's DRC deck in the routed check of ``signoff run``
   * - R3
     - The routed block cannot meet the kit's density rules, and signoff does not judge density there.
     - The kit's density deck on a 40 by 38 um array of kit cells reported GFil.g at 14.6%, M2.j to M5.j at 0% and TM1.c and TM2.c at 0%, and arquet cells are sparser.
     - blocks release
     - The routed GDS gets metal, Activ and GatPoly fill from the kit's fill generator, and the project runs the kit's density deck as its own check.
     - ``arquet demo density`` in ``make test``, which frames, seals and fills the routed block and fails on any violation of the kit's density deck, and tests/test_density.py, whose unfilled die and one-um-smaller frame both fail
   * - R4
     - Metal1 tracks 1 and 11 cannot be used beside a 0.44 um rail.
     - A 0.16 um wire on track 1 is 0.12 um from the rail, where M1.b needs 0.18 um and M1.e needs 0.22 um, and a Via1 landing there leaves 0.095 um.
     - blocks cell DRC
     - Signal tracks are 2 to 10, several pins may share a track, and the rail width entry cites M1.e as well as M1.a.
     - tests/test_template.py test_signal_track_beside_rail_fails, which refuses a template whose lowest signal track lies closer than M1.e to the rail, and tests/test_layout.py test_pins_on_signal_tracks, which finds every pin label of every row cell on tracks 2 to 10
   * - R5
     - CI overruns 60 minutes on 2 cores.
     - 118 side-state runs at each of 49 grid points in two corners make 11,564 transients of 0.15 s (10 ps step) to 1.16 s (1 ps step) each, about 29 CPU-minutes at best.
     - blocks CI on 2 cores
     - The 10 ps step is checked against 1 ps, and the budgets are stated for 2 cores. The 1 ps check found that a 10 ps bound moved the A to G rise delay of arq_pg_dcvspg_1 by 1.09%, so ``arquet sim`` bounds the step at 5 ps, which moves it by 0.27%.
     - tests/test_sim_checks.py test_one_ps_step_moves_a_to_g_delay_under_one_percent, the run of ``arquet sim --all`` with 400 transients a corner for arq_pg_dcvspg_1, and the miss:ci_budget row of the pending list
   * - R6
     - OpenROAD stops before routing without a single-input buffer.
     - ``repair_design`` and ``repair_timing`` on a library of dual-rail cells stopped with RSZ-0022 (no buffers found), also when a dont_use buffer was present.
     - blocks release
     - arq_buf_1 joins the library, dual-rail nets are dont_touch, and the block drives CO through arq_buf_1.
     - arq_buf_1 passes drc, lvs, logic, liberty and arcs in ``signoff run``, and demo/cla8 drives CO through it in the block that the routed check passes
   * - R7
     - Arcs timed from a pair ramped together miss the skew between its rails.
     - A DCVSPG sum driving arq_drbuf_1 at slow gave S falling at 42 ps, S_N rising at 87 ps and Q falling at 173 ps in ngspice, while Liberty timed from A puts Q at 91 ps.
     - wrong result
     - Every pin that drives an output gets its own arc, the function of arq_drbuf_1 reads Q = !A_N, and one ngspice run of the block's critical path checks the timing.
     - tests/test_sim_units.py test_pg_timing_groups and test_drbuf_arcs_follow_the_driving_pin, tests/test_views.py test_drbuf_arcs_follow_the_cross_wiring on the library's arq_drbuf_1, the arcs check of ``signoff run``, which passes every delay and slew of the logic cells at typ and slow, and ``arquet demo sta``, whose ngspice run of the routed block's slowest path at typ lies within 0.95 to 1.20 of OpenSTA
   * - R8
     - Charge over swing on a pass-data pin measures the output load.
     - C of the DCVSPG sum drew 3.9 fF at a 0.5 fF load and 26.4 fF at 50 fF while A stayed at 1.8 fF, and the C sources delivered a third of the energy.
     - wrong result
     - Gate pins and pass-data pins get separate columns in the comparison, pass pins are measured unloaded for Liberty, and power counts the energy through pass pins.
     - tests/test_sim_units.py test_pin_charge_runs_leave_the_outputs_unloaded for the Liberty capacitance, and for the comparison ``arquet compare sum``, whose page doc/results/comparison.rst gives gate input capacitance and pass input charge in columns of their own, and tests/test_comparison.py test_power_matches_the_supply_integral_of_a_separate_deck, which checks the supply power and the energy through the pass pins of arq_sum_dcvspg_1 against a second ngspice run
   * - R9
     - A replica of one load and the tail mis-biases the current-mode XOR2.
     - With the replica at 50 uA and 0.4 V the XOR2's tail node sat at 0.22 to 0.37 V and its swing at 0.17 to 0.27 V, below the 0.30 V row, so the tail fault could not be shown.
     - blocks release
     - The replica is a half circuit of load, A device, B device with its gate at VDD, and tail, probed at 0.37 V at tt and 0.35 V at ss.
     - cell:arq_mcml_bias_1 and fault:mcml_tail_half
   * - R10
     - A three-level current-mode stack cannot meet swing and rate at ss, 1.08 V and 125 C.
     - With the half-circuit replica the B device sat at a Vds of 0.10 V against a Vdsat of 0.33 V, and a chain gave 0.294 V at a 2 GHz toggle.
     - blocks release
     - The B inputs are level-shifted or the gate takes a two-level form, rate is a bit rate with its row at 2 Gb/s, and 5 Gb/s stays a goal. A later change to the plan, which is not part of the design review of the architecture, carries VBN alone on the one bias track, puts the load gates at VSS and lets the replica hold the swing while the tail current follows the loads, so the tail row spans 20 to 80 uA and the delay row is 100 ps.
     - study:mcml_stack and arquet:spec:mcml_rate
   * - R11
     - A tree synthesised product by product duplicates devices.
     - One chain a product with no shared nodes gives the DCVSPG sum 12 or 16 nMOS instead of the 8 of Lai and Hwang's DCVSPG paper.
     - wrong result
     - The true and complement trees are synthesised together and share every pattern node.
     - tests/test_synth.py test_sum_shares_pattern_nodes and tests/test_layout.py test_device_counts_of_the_dcvspg_cells, which finds 8 nMOS and 2 pMOS in arq_sum_dcvspg_1, and the lvs check of ``signoff run`` on that cell
   * - R12
     - Ideal input sources overstate the critical charge of pass nodes.
     - With ideal sources a pass node needed 30 to 100 fC at tt, against 10 to 30 fC at S.
     - wrong result
     - The injection bench drives its inputs from arq_drbuf_1 cells.
     - study:critical_charge
   * - R13
     - Verilog models built from the true rails alone cannot see complement wiring faults.
     - A swapped A_N in the generated adder would pass the Icarus check.
     - wrong result
     - Each output is computed from the pins that drive it, and an equal pair gives X.
     - tests/test_views.py test_verilog_bench_fails_a_model_of_true_rails and test_verilog_drbuf_bench_fails_a_model_without_the_pair, with test_verilog_pg_model_in_icarus and test_verilog_drbuf_model_in_icarus for the models as generated
   * - R14
     - A fault planted in a cell's function cannot fail the logic check.
     - Swapping G and GI in the description changes schematic, layout and model together.
     - wrong result
     - The patch exchanges the pins in the transistor netlist and leaves the function alone.
     - the fault merge_g_swap in signoff/arquet.toml, whose patch tests/faults/merge_g_swap.patch exchanges G and GI in the devices of arq_merge_dcvspg_1, so that schematic and layout follow and LVS passes, and which the logic check of ``signoff run`` catches
   * - R15
     - The worked synthesis example of Lai and Hwang's DCVSPG paper, section II(iii), is inconsistent.
     - The printed tree implements an bn (c d + cn dn) + (a + b) c, which differs from the printed an bn cn dn + a(b + c + d) at 6 of the 16 inputs, and the latter has four row patterns.
     - wrong result
     - arquet reports what the algorithm gives, the printed example stays in as a test case, and the gap is a listed miss.
     - tests/test_synth.py test_paper_printed_tree_implements_expression (a strict expected failure on the printed case) and test_printed_expression_misses_at_listed_inputs, tests/test_synth_command.py test_printed_expression_gives_four_patterns and test_tree_option_lists_the_differing_inputs, listed as miss:synth_paper_example
   * - S1
     - Liberty hides the output load that a driver sees through a pass pin.
     - When a buffer drives the C pin of the DCVSPG sum, the 20 fF on S is charged through the pass tree, and neither the buffer's table nor the C-to-S arc holds that load, so block timing is optimistic.
     - wrong result
     - Before STA, each pass cell's output load is added to the net that drives its pass pin, the datasheet states that load, and STA is bounded against the ngspice run of the path.
     - arquet/demo/timing.py pass_pin_loads in ``arquet demo sta``, and tests/test_timing.py test_added_load_equals_the_pass_cells_output_load_in_opensta, test_pass_pin_takes_the_larger_output_in_either_order and test_ratio_limits
   * - S2
     - The current-mode rows can pass without exercising the slower B input.
     - Swing, delay and rate measured while only A switches leave the B input untried.
     - wrong result
     - Swing, delay and rate are the worst over switching A and switching B, in both states of the other input and on both edges, with every input pair driven by a like gate.
     - case:mcml_both_inputs
   * - S3
     - The block comparison loads the DCVSPG adder with its rivals and leaves out the pg cells.
     - The rival sum banks hang on the same inputs and carries, and the count takes in only the carry tree, the DCVSPG sum bank and the output cells.
     - wrong result
     - A second cla8 without the rival banks is routed for the comparison, and every cell in it is counted.
     - demo/cla8_dcvspg, timed and measured by ``arquet demo sta`` and ``arquet demo power`` with ``--block cla8_dcvspg`` for doc/results/cla8.rst, tests/test_cla8.py test_comparison_block_has_no_rival_sum, and tests/test_results.py, which reads that block's runs
   * - S4
     - Carry-out is never checked against integer addition.
     - The Icarus check compares S, S_DCVS and S_CMOS only, so a wrong CO passes.
     - wrong result
     - {CO, S} is compared with the full 9-bit sum over all 2^17 inputs.
     - tests/test_cla8_icarus.py test_co_swap_fails_on_the_carry_out, whose planted inverted carry out fails the check
   * - R16
     - The kit's global density minimums cannot be met inside the block's core.
     - The density deck requires Activ at 35%, GatPoly at 15% and TopMetal1 and TopMetal2 at 25% over the whole layout, the PG cell holds 7.6% Activ and 11.9% GatPoly, and the kit's Activ filler needs about 5.6 um of empty sites in two rows, so almost no Activ fill lands in the core.
     - blocks release
     - A die frame around the core is sized so that fill lifts each global density to its minimum, TopMetal fill runs too, density is checked on the whole die, and core and die area are both reported.
     - ``arquet demo density`` in ``make test``, which frames, seals and fills the routed block and fails on any violation of the kit's density deck, and tests/test_density.py, whose unfilled die and one-um-smaller frame both fail
   * - R17
     - The CI budget on 2 cores had no margin and left steps out.
     - The 2-core lines summed to exactly 60 minutes without set-up, the Icarus check, the path runs, the comparison block or the kit baseline, while characterisation, routing and sign-off must run in sequence.
     - blocks CI
     - Every step has a line, the lines sum to 45 minutes on 2 cores and 20 on 8, and the sequence is stated.
     - the wall time that .ci/run prints for each step
   * - R18
     - The work items could not close in the order drafted.
     - The demonstrator needs Liberty, because ORFS reads it, and a rival sum listed in the sign-off configuration without an instance in the routed block fails the routed check.
     - blocks release
     - Cells are characterised before any block, and each rival sum adds its bank to demo/cla8 in the change that adds it.
     - the Makefile, which characterises every cell before the flows of the blocks and before sign-off, and the routed check of ``signoff run`` on demo/cla8, which carries both rival banks from the change that added the rival sums
   * - R19
     - The block comparison gave the DCVSPG adder its complement rails for free.
     - cla8 took 34 rails from the bench against the baseline's 17, and B is a pass pin, so the B to G rise took 168 ps from sg13g2_inv_1 against 116 ps from an ideal source, while 17 inverters would add about 92 um2.
     - wrong result
     - The ports are single-rail through arq_split_1, both blocks are driven by the same kit buffer into the same load, and both get the same ngspice path check.
     - tests/test_split_skew.py test_extracted_split_skew_within_limit_at_typ for the input stage, demo/cla8_kit and ``arquet demo sta``, which times both blocks driven by sg13g2_buf_2 into 5 fF in OpenSTA and in the same ngspice path run, doc/results/cla8.rst, which compares demo/cla8_dcvspg, the block without rival banks, with the baseline
   * - R20
     - The planted carry-out fault could not show what it was meant to show.
     - Joining arq_outinv_1's A to G(7), with A_N already on G(7), makes CO X on every vector, which a != comparison never reports.
     - weak test
     - The patch exchanges A and A_N, and the bench compares with !== and fails on any X.
     - tests/test_cla8_icarus.py test_co_swap_fails_on_the_carry_out and test_unknown_output_never_passes, and the strict expected failure test_co_swap_first_failure_has_a_carry_out, listed as miss:cla8_co_swap_first_vector
   * - R21
     - The merge width row could not be met in one row of strips.
     - The merge's nMOS network has eight diffusion nets of odd degree (n1, n2, VDD, VSS, GI, GI_N, PI and PI_N), so it needs 4 strips and 16 contacted diffusions at 0.51 um each, at least 8.16 um or 17 sites, against the 15 sites drafted.
     - blocks release
     - The merge is bound at 17 sites and 15 sites is a stretch row, the nMOS row's side margin is Act.b / 2, and the PG and sum stretch rows are 10 sites.
     - tests/test_placement.py test_odd_nets_of_the_merge_set_its_strips and test_merge_row_is_at_least_seventeen_sites, and the merge_width row of ``signoff run``
   * - R22
     - The split width row could be met only by giving up the rail match.
     - Eight sites leave room for half of the six-unit dummy gate, and with its pMOS halved the extracted split gave 15.1% skew on A falling, against the 10% limit.
     - wrong result
     - The split is bound at 10 sites and 8 is a stretch row, with the 10% match required at both widths. The split now drives Q_N through an always-on transmission gate and an inverter in place of the dummy gate, so its width no longer trades against its skew.
     - tests/test_split_skew.py test_extracted_split_skew_within_limit_at_typ on the extracted cell, and the split_width row of ``signoff run``
   * - R23
     - The driver waveform was read one way by signoff and another by a characteriser following the plan.
     - signoff takes one strictly rising list and mirrors it for falls, while a real sg13g2_buf_1 dips 8% the wrong way first and falls with a different shape, and the sum's C to S fall at 0.2 ns and 5 fF gave 182.8 ps with the real edge and 194.6 ps with the mirrored list.
     - wrong result
     - The list is defined exactly, the rising edge at typ with its dip clipped and its tail cut at 99.5%, written once under [models] in the sign-off configuration, read from there by the characteriser and mirrored as signoff mirrors it, with a comparison against a real buffer on both edges.
     - the arcs check of ``signoff run``, which simulates every table with the same list, and tests/test_waveform.py, whose comparison with a real sg13g2_buf_1 on a gate pin and a pass pin of arq_pg_dcvspg_1 holds two listed misses, miss:waveform_gate_rise and miss:waveform_pass_fall
   * - R24
     - The models could not meet the Yosys rule.
     - Yosys 0.69 stops at any bracket inside a specify condition, and the model of arq_sum_dcvspg_1 held 24 such conditions.
     - blocks a view
     - Conditions are written as sums of products without brackets, and every model is read in Yosys in a test.
     - tests/test_views.py test_committed_model_reads_in_icarus_and_yosys on every committed model, test_conditions_of_every_arc_have_no_brackets and test_model_reading_reports_a_bracket_in_a_condition
   * - R25
     - A rule check against the whole rules document has no single value for some names.
     - Cnt.c is 0.07 um in chapter 5 and 0.05 um inside DigiBnd in section 8.1.2, so a map from name to value passes or fails the right entry depending on which occurrence wins.
     - wrong result
     - The check reads chapter 5 and section 7.2.2 only, and a name that appears twice there is an error.
     - tests/test_rules.py test_kit_value with Cnt.c at 0.05, which fails against section 5.14 although chapter 8 of the same text gives 0.05, and test_document_fault_named with a name held twice in one section and in both parts
   * - R26
     - The plan ruled out the plain three-level current-mode stack on the case of R10, which a resized stack does not share.
     - With loads of 0.45 um, A devices of 1.2 um, B devices of 2.0 um and a tail of 1.5 um and a replica target of 0.45 V, a chain of like gates gave a swing of 0.42 V, a tail of 43 to 70 uA, 91 ps and 3.5 Gb/s at slow at schematic level, every row met, while the two-level form gave 0.20 V of swing.
     - wrong plan choice
     - The plain stack is the first choice, with the replica target at 0.45 V, the tail row a gate, and the fault halving the tail device.
     - signoff/pending rows cell:arq_mcml_xor2_1, cell:arq_mcml_bias_1, study:mcml_stack and the spec rows mcml_*, since the current-mode cells are not built
   * - R27
     - The critical charge study's definitions left its verdicts to the reader.
     - On the extracted sum at typ every node and state bisected and confirmed, but mirrored states, the 10% margin, the load, the stop time and the step were not defined, and the margin passed or failed depending on which states were taken as mirrored.
     - wrong result
     - Every term is defined before the runs, with mirrored states those that differ in A and the larger of a pair at most 1.1 times the smaller.
     - signoff/pending rows command:inject and study:critical_charge, since the study is not built
   * - R28
     - The plan sized the static DCVS pMOS at two units, which the extracted DCVS sum cannot flip in time.
     - With two-unit pMOS the extracted latch flipped 2.0 ns after C fell at A = 0 and B = 1 into 0.5 fF at typ and 9.6 ns after at slow, against 0.45 and 0.80 ns with one unit.
     - wrong result
     - The pMOS are one unit, as F8 records, and the comparison is to show the DCVS sum also at the pMOS width of its own least delay.
     - F8 for the sizing, and the signoff/pending row study:dcvs_pmos_width for the second width, which the comparison does not show yet
   * - R29
     - A build takes a rule table that the rule check refuses.
     - M1.b = 0.17, 0 or 0.19, an added rule M1.zz or layers = ["Metall1"] made ``arquet rules check`` exit 1 and ``arquet build`` exit 0 with GDS and LEF drawn from the bad table.
     - wrong result
     - ``arquet build`` runs the same check first and stops with its one line.
     - tests/test_commands.py test_build_refuses_a_table_that_the_rule_check_refuses
   * - R30
     - Nothing in the flow sees antennas.
     - No LEF carries ANTENNAGATEAREA or ANTENNADIFFAREA, and ``signoff run`` notes that it runs no antenna rule on the cells or the blocks.
     - blocks a view
     - Antenna data from the drawn layout in every LEF, and check_antennas on the routed blocks.
     - V1 below
   * - R31
     - The CI run grew past its budget.
     - One CI run took 63 min 44 s of CPU and 24 min 22 s of wall time on 8 shared cores, with characterisation at 603 s and pytest at 286 s of wall time, and ``arquet sim`` ran two ngspice sessions a cell and corner where the architecture asks for one.
     - weak budget
     - One session a cell and corner, DCVS runs that end once settled, Boolean functions parsed once, layouts that pytest takes from the build, and a JOBS variable for small machines.
     - the signoff/pending row miss:ci_budget with the figures of the run on 2 cores, and tests/test_sim_units.py test_each_cell_and_corner_runs_in_one_session

Findings of the project's own runs
----------------------------------

The runs below found faults in the project's own work after the reviews. Each changed the design as the fifth column says, and the manual describes only the result.

.. list-table::
   :header-rows: 1
   :widths: 5 17 27 9 27 15

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The ties of two taps merged into a contact bar.
     - Tie contacts 0.34 um apart in a tap met those of a tap one site along in the flipped row, and broke CntB.a1 and CntB.b2 in the abutment check.
     - blocks cell DRC
     - The contacts of each tie stand one site apart about the cell's centre.
     - tests/test_layout.py test_tap_contacts_meet_a_shifted_tap_cleanly and the abutment check of ``signoff run``
   * - F2
     - The router found no access to a pin whose own stub was an obstruction.
     - In the first routed block the router found no access point to G of arq_pg_dcvspg_1, whose only free Metal2 track ran beside G's own stub, which the LEF made an obstruction.
     - blocks release
     - Every Metal1 shape of a signal net is drawn as pin.
     - tests/test_layout.py test_signal_metal_is_pin_throughout and the routed check of ``signoff run``
   * - F3
     - A pin's own Metal2 and vias kept the router away from the pin.
     - With the compact cells the router found no access point to ten pins, among them A_N of arq_drbuf_1, while a pin's own Metal2 was an obstruction of no net beside its landing, and with that Metal2 drawn as pin but the cell's vias left out of the LEF, the routed block broke V1.a, V1.b and M2.b beside the cells' vias.
     - blocks release
     - Every Metal2 shape of a signal net is drawn as pin too, and the LEF lists the cell's Via1 shapes as obstructions.
     - tests/test_layout.py test_signal_metal_is_pin_throughout with Metal2 and the routed check of ``signoff run``
   * - F4
     - The dummy gate of the input stage matched its rails at one load only.
     - A dummy of one inverter on Q_N gave 28.8% skew, and the dummy six inverters wide that met the 10% limit at 5 fF on the extracted cell gave 20.3% at schematic level and 10% to 48% at other loads.
     - wrong result
     - Q_N passes through an always-on transmission gate and an inverter, so that both rails end in inverters of nearly one strength.
     - tests/test_split_skew.py test_extracted_split_skew_within_limit_at_the_ends_of_the_load_range and the rail skew at both corners on the datasheet of arq_split_1
   * - F5
     - The carry bench and the buffer depth study disagreed by the drive of their side inputs.
     - The bench holds each merge's side inputs with tie cells and gave 177.4 ps a stage at typ, against 168.6 ps from the study's chain with ideal sources, 5.2% apart, because the ties' weak outputs droop under coupling from the carry.
     - weak test
     - The comparison runs the study's chain with a pair of ties for each merge, as the bench does.
     - tests/test_carry.py test_stage_delay_matches_the_buffer_depth_study
   * - F6
     - The ngspice run of the whole block found its operating point only by source stepping.
     - With the compact cells, the run of the slowest path of demo/cla8 printed that dynamic and true gmin stepping failed and that source stepping completed, which the log reader refused.
     - blocks a check
     - The reader accepts a failed gmin stepping where a later method completes, and still refuses one that none completes.
     - tests/test_sim_units.py test_failed_gmin_stepping_that_source_stepping_completes_is_read and test_failed_gmin_stepping_with_no_later_method_completed_fails
   * - F7
     - The density frame passes only from a margin on.
     - The fill grids make the metal densities swing by about 0.4% with the margin, so a few margins below the chosen one pass on a crest of that swing while their neighbours fail Metal3 to Metal5.
     - blocks release
     - The frame is the least margin that passes together with every larger one tried, 269 um for the block of that time and 270 um since the rival banks widened its die.
     - tests/test_density.py test_margin_below_the_chosen_one_fails and ``arquet demo density``
   * - F8
     - The static DCVS sum at the architecture's sizing flipped nanoseconds late.
     - With pMOS of two units, the extracted arq_sum_dcvs_1 in the screening deck of ``arquet sim`` left S_N at 0.8 V for most of 2 ns after C fell at A = 0 and B = 1 into 0.5 fF at typ, and S crossed half of VDD 2.0 ns after C, and 9.6 ns after at slow, while the tree fought a pMOS held fully on by an S that C's edge had kicked to -0.2 V.
     - wrong result
     - The DCVS pMOS are one unit, which flipped in 0.45 ns and 0.80 ns in the same runs, and the cell's runs settle for 4 ns.
     - the arcs check of ``signoff run``, which passes every item of arq_sum_dcvs_1 that it simulates at typ and slow, and tests/test_layout.py test_device_counts_and_sizes_of_the_rival_sums
   * - F9
     - Behind a buffer's edge the input stage's rails were 11.9% and 12.8% apart at typ and slow.
     - The bench's straight ramp gave 7.2% and 9.0%.
     - wrong result
     - The bench takes the driver edge and both rails end in equal inverters.
     - tests/test_split_skew.py
   * - F10
     - The CMOS sum's S fall tables followed the faster side state at fast, light points.
     - B to S fall at slow took 303.3 ps against the table's 286.5 ps.
     - wrong result
     - Each point takes its slowest state from a full grid in every state.
     - tests/test_side_states.py
   * - F11
     - Two timing statements lacked their conditions.
     - Without pass-pin loads OpenSTA gave 0.875 of ngspice, and a DCVS edge 6 ns after a switching took 82.5 ps against 69.8 ps from rest.
     - wrong document
     - Both conditions are stated.
     - README.md and doc/reference.rst

Findings of the fourth review's probe
-------------------------------------

The fourth review tried the commands as a new user would, on a fresh clone of the change that added the rival sums, with about 80 bad inputs. The rows below are those that did not end in one ``arquet:`` line or that left files behind.

.. list-table::
   :header-rows: 1
   :widths: 5 27 27 15 26

   * - id
     - input
     - what happened
     - severity
     - covered by
   * - P1
     - a template with ``tracks = 1000000000000``
     - exit 0 with a LEF 420,000,000,000 um tall and a GDS whose coordinates overflow
     - wrong result
     - tests/test_commands.py test_build_refuses_a_template_taller_than_gds_can_hold and test_template_numbers_stop_where_gds_or_the_rows_stop
   * - P2
     - a garbled Liberty file with ``--out`` to a fresh folder
     - exit 1 with GDS, CDL and LEF left in the folder without their Verilog
     - wrong result
     - tests/test_commands.py test_build_with_a_garbled_liberty_leaves_no_view_in_a_fresh_folder
   * - P3
     - SIGINT to ``arquet build --all --update`` after 25 s
     - a KeyboardInterrupt traceback
     - usability
     - tests/test_interrupt.py test_interrupted_build_ends_its_workers_and_writes_no_view
   * - P4
     - SIGINT to ``arquet sim arq_merge_dcvspg_1`` after 10 s
     - it ran on for 117 s through every queued ngspice run and then printed a traceback
     - wrong result
     - tests/test_interrupt.py test_interrupted_sim_stops_its_ngspice_and_writes_no_view
   * - P5
     - ``arquet sim arq_pg_dcvspg_1`` alone on a fresh clone
     - exit 1 naming another cell's missing result.json, with no hint that ``--all`` makes it
     - usability
     - tests/test_commands.py test_sim_of_one_cell_on_a_fresh_clone_names_the_views_that_wait_for_the_rest
   * - P6
     - a rule value of 1e308
     - one line holding a 309-digit number
     - usability
     - tests/test_commands.py test_rule_value_past_the_gds_grid_is_given_in_short_form and test_rule_value_bound_sits_at_the_last_coordinate_of_the_gds_grid
   * - P7
     - rules/sg13g2.toml replaced by a folder
     - "no arquet project here"
     - usability
     - tests/test_commands.py test_rule_table_that_is_a_folder_is_named
   * - P8
     - ``--out`` under a file, ``demo platform --out`` naming a file, and ``demo icarus --netlist`` naming a missing file
     - "[Errno 17] File exists", a Python path object, and "route the block first" for a file that was named
     - usability
     - tests/test_commands.py test_out_under_a_file_names_the_file_in_the_way, test_demo_platform_into_a_file_says_it_needs_a_folder and test_demo_icarus_names_the_netlist_it_was_given
   * - P9
     - a Liberty file holding one 0xE9 byte
     - a message that names no file
     - usability
     - tests/test_commands.py test_liberty_that_is_not_utf8_is_named
   * - P10
     - a template without [rows]
     - "[rows] gives no reason"
     - usability
     - tests/test_commands.py test_template_without_a_table_names_the_table_and_the_file
   * - P11
     - ``arquet build`` and the Makefile on a small machine
     - no ``--jobs`` on the build, which drew one process a core, and no way to narrow ``make sim`` or the flows
     - weak budget
     - tests/test_commands.py test_build_jobs_out_of_range_fail_in_one_line and test_build_draws_alike_on_one_process_or_several, and the JOBS variable of the Makefile
   * - P12
     - ``arquet sim`` on any cell with more than one side state
     - two ngspice sessions a cell and corner, screening and table, where the architecture asks for one
     - weak budget
     - tests/test_sim_units.py test_each_cell_and_corner_runs_in_one_session and test_every_allowed_state_of_the_merge_runs_the_full_grid
   * - P13
     - ``arquet sim arq_sum_dcvs_1``
     - every transient ran for its full 4 ns of settling whether or not the outputs had settled
     - weak budget
     - tests/test_sim_units.py test_dcvs_runs_end_at_their_breakpoint_once_settled

Findings of the fourth review's reading of the views
----------------------------------------------------

The same review read the views as a library designer would, beside the kit's sg13g2_stdcell views, on a fresh build of the change that added the rival sums.

.. list-table::
   :header-rows: 1
   :widths: 5 27 27 15 26

   * - id
     - finding
     - evidence
     - severity
     - covered by
   * - V1
     - No LEF carries antenna data, so nothing in the flow sees antennas.
     - The kit's LEF has 285 ANTENNAGATEAREA and ANTENNADIFFAREA lines and arquet's none, and ``signoff run`` notes that the routed check does not judge the blocks' antennas.
     - blocks a view
     - tests/test_antenna.py test_gate_only_input_matches_the_cdl, test_output_matches_the_cdl, test_pass_pin_matches_the_cdl and test_wire_just_past_the_ratio_violates, and ``arquet demo antenna`` on the three routed blocks under ``make test``
   * - V2
     - The cells' own Metal2 covers most of their vertical tracks, and many pins have one on-grid access point or none.
     - Counted by arquet/layout/pins.py from the LEF, the PG cell covers 8 of its 11 tracks and G has no access point, and X of arq_buf_1 lies at x 1.38 to 1.58 um between tracks, while the kit's cells cover none of theirs.
     - blocks release
     - tests/test_pin_access.py test_openroad_finds_the_same_on_grid_points and test_every_pin_under_two_points_stands_on_the_pending_list_with_its_count, the library page, and the miss:pin_access rows of the pending list
   * - V3
     - The tie cells leak less at slow than at typ, and their Liberty gives an empty condition.
     - tiehi gave 1.0 pW at slow against 3.1 pW at typ and tielo 1.1 against 5.3 pW, while every other cell leaks 4 to 5 times more at slow, and both held ``when : ""``.
     - wrong result, as suspected, and a view fault
     - tests/test_tie_leakage.py, which finds the figures real, the oxide tunnelling of the output device measured terminal by terminal in a hand-written deck, and tests/test_views.py test_leakage_of_a_cell_without_inputs_has_no_empty_condition
   * - V4
     - sim and views import each other, and three modules of sim import one another in a circle.
     - arquet/sim/arcs.py took function_tree from arquet/views/verilog.py, arquet/sim/library.py the Liberty writer, and the views took from sim, while deck, measure and waveform imported each other.
     - maintenance
     - tests/test_layering.py, with arquet/functions.py and arquet/liberty.py below both

