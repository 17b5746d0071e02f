Design review
=============

This is the record of the design reviews: every finding, its failing case and severity, the fix that the plan took, whether that fix is in the product yet and which test or run covers it. Before design work, reviewers who had no part in the plan worked concrete cases through it, and each finding was checked before the plan changed. A row whose fix or cover is still missing says so and names its signoff/pending key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - R1
     - el_bbl_buf_x1 in standby (PC = PC_b = 0) with A held at VDD: the true pull-up lifts Y to about 0.55 V and the true boost PMOS conducts from Y into PC, 1.6 uA at ss and 125 C and 20 uA at ff and 125 C.
     - serious
     - A header NMOS from VDD to both pull-ups and a footer NMOS from both pull-downs to VSS, gated by PC_b and shared by both halves.
     - Yes. cells/el_bbl_buf_x1.sch gates the header and footer by PC_b, and cells/el_bbl_mux2_x1.sch by HG.
     - benches/study/standby.cir on the buffer's study copy, leakage only in every input state (Sizing of el_bbl_buf_x1, section Standby). No signoff bench on extracted cells yet (brief:proof:standby_leakage).
   * - R2
     - Swapping every true and false pin maps the mux2 pull-up S D1 + S_N D0 onto S_N D1_N + S D0_N, which is not the false pull-up, so the mirror step rejects a correct el_bbl_mux2_x1.
     - serious
     - The mirror is found as a netlist automorphism that swaps some pin pairs and keeps the rest. For the mux2 it swaps D0, D1 and Y and keeps S and S_N.
     - Yes, synth/mirror.tcl.
     - tests/mirror.test: the buffer swaps A and Y, the fully connected mux2 swaps D0, D1 and Y and keeps S and S_N, swapping S as well has no map, and netlists with no mirror are refused. tests/bbl.test checks the mux2's planned half against its image. signoff lvs and logic pass on the drawn buffer and mux2 in the full sign-off run of b62dc2d.
   * - R3
     - The mux needs more Metal1 crossings of the axis than a 3.78 um cell leaves, and kit-width rails leave the first track 0.12 um from the rail, below M1.b.
     - serious
     - Cell template counts the crossings of every cell and sets the height to 4.62 um. The rail is 0.30 um, so the first track clears it by 0.19 um. PC and PC_b are Metal2 pins on the axis.
     - Partly. tech/template.tcl sets the 4.62 um height and the 0.30 um rails. Only el_bbl_mux2_x1 has the Metal2 clock pins on the axis, and el_bbl_buf_x1 still has Metal1 pins (template:el_bbl_buf_x1:clock_pins).
     - tests/template.test. tests/mirror.test counts 4, 8 and 16 crossings on the architecture's netlists of buf, mux2 and mux4 in tests/cases/mirror. signoff drc and abutment pass on every drawn cell in the full sign-off run of b62dc2d. The drawn mux2 crosses more nets on Metal3 rows (Cell template, section Crossings of the drawn mux2). el_bbl_mux4_x1 is not drawn and its frame is open (brief:cell:el_bbl_mux4_x1).
   * - R4
     - The rule reader stops on the kit as shipped, because Magic and the KLayout values disagree on AFil.b, MFil.a1, MFil.b and Seal.f, Magic gives PWB.f twice and some messages lack a closing quote.
     - serious
     - Only the rules in rules::used are cross-checked. Known disagreements are listed in tech/rule_exceptions.tcl with the chosen source and a reason, and a listed disagreement that has left the kit is an error too.
     - Yes, tech/rules.tcl and tech/rule_exceptions.tcl.
     - tests/rules.test on the kit's files and on garbled and truncated copies.
   * - R5
     - A spacing planted 10% low is caught by the reader's own cross-check, synthesis stops and signoff counts the crash as no catch.
     - moderate
     - The planted patch lowers the merged Cnt.b (0.162 um) after the cross-check. Contact rows are drawn at exactly Cnt.b, so DRC must find them.
     - Not a product change. The fix is in the fault's patch, tests/faults/rule_spacing_low.patch.
     - signoff fault rule_spacing_low, caught by drc (Cnt.b, 19 markers in el_bbl_buf_x1) in the full sign-off run of b62dc2d.
   * - R6
     - The signed integral of a supply current over a period cancels the charge that PC recovers, and the kit mux has no PC, so its spread is zero and the ratio divides by zero.
     - serious
     - Charge drawn is the integral of the positive part of each supply's current. The kit mux's spread is taken from VDD, and a second locked row bounds PC, PC_b and VDD together.
     - Yes. benches/pc_charge.tcl writes benches/pc_charge.sp, and benches/pc_charge_post.tcl prints the four ratios that the locked rows bound.
     - tests/pc_charge.test. The charge check (``tclsh benches/pc_charge.tcl check``) matches Q = C V on 10 fF and the hand charge of three resistors within 0.005%. signoff runs pc_charge on the extracted el_bbl_mux2_x1 at tt and ss, and all four rows miss (Study of el_bbl_mux2_x1, section Data independence).
   * - R7
     - A converter that samples while PC is high and closes on the falling PC meets inputs that follow PC down, so its hold margin is zero at every corner.
     - serious
     - The converter resolves on the difference of A and A_N while they are boosted and holds while both are low. It never closes on the falling PC.
     - Yes, cells/el_cvt_tbuf_x1.sch. It has no clock, and its sense inverters, whose NMOS source is the other rail, fire only on a split of well over a threshold.
     - signoff rows chain_z_wrong_bits, chain_z_hold_margin and chain_z_setup_margin on the ring's last stage, 40 mismatch samples at tt and ss, and logic at tt and ss, all met in the full sign-off run of b62dc2d. Study runs and tests/converter.test show a trip-point latch failing at ff (Converter study, section Comparison with trip points). No Liberty arcs yet (el_cells:arcs).
   * - R8
     - Liberty as planned has no setup and hold of the data pins against PC and no converter data arcs, and signoff's liberty check fails a cell with a missing constraint.
     - serious
     - Constraints against the rising PC for BBL cells, and the converter's A, A_N and EN arcs with their constraints, are in the characterisation plan.
     - No. There is no characteriser yet.
     - None yet. signoff liberty and arcs are open (el_cells:liberty, el_cells:arcs).
   * - R9
     - About 9,100 transient runs at 1 s each exceed the CI budget, and a pool as wide as the core count takes four times as long on two cores as on eight.
     - serious
     - One ngspice process per table, side states searched once, two-core total held to 45 minutes.
     - No. The characterisation that the fix shapes is not written yet.
     - CI is timed on two cores at each landing (CI budget, section Measured). The characterisation stages have no run yet.
   * - R10
     - ``[[rebuilt]]`` compared each committed view with itself because the build wrote into the committed folders.
     - moderate
     - The build writes under build/, and ``make views`` updates the committed copies.
     - Yes, the Makefile. The build writes under build/, and ``make views`` copies the views.
     - signoff rebuilt on lef/, verilog/ and tech/el_site.lef, passed in the full sign-off run of b62dc2d. No planted stale view yet.
   * - R11
     - OpenROAD's ``tapcell -distance`` places taps twice the distance apart, so every 30 um leaves diffusion up to 30 um from a tie, beyond LU.a and LU.b.
     - moderate
     - The template's tap reach is 20 um, and the flow passes it as the distance.
     - Partly. tech/template.tcl derives the 20 um tap reach. There is no block flow yet to pass it on.
     - None yet. Block drc comes with the block (el_cells:routed).
   * - R12
     - Separate evaluation networks keep the internal nodes of the series pairs charged from earlier cycles. The sixteen-device el_bbl_mux2_x1 spread 3.7 fC of PC charge against 17.6 fC for sg13g2_mux2_1 (ratio 0.21).
     - serious
     - Fully connected networks with twelve devices, in which every internal node conducts to an output in every evaluation (probe: 0.003 fC).
     - Yes, cells/el_bbl_mux2_x1.sch.
     - pc_charge on the extracted el_bbl_mux2_x1 at tt and ss in signoff misses all four rows, mostly through the wiring of its internal nodes (Study of el_bbl_mux2_x1, section Data independence). The rows and the faults bridge_removed and false_rail_load, which signoff runs, stand on signoff/pending.

Second review
-------------

These cases were found by reading the plan. Each was tried with the shortest simulation that shows it, on a schematic-level netlist or a behavioural model with untuned widths. The decks, models and figures are in Probes for the second review.


.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - S1
     - el_bbl_mux2_x1 boosted at ss with Y high while its drivers evaluate, so every data pair sits between the rails. Current flows from PC through the boost PMOS, Y, the data devices and Y_N into PC_b, past the header and footer. The probe drew 0.34 uA with every data input at 0.38 V and 8.05 uA at 0.58 V. With selects between the rails too, the current depends on the data by 0.15 uA, about 0.36 fC in a 1 ns boost. Ideal full-swing inputs show 0.6 nA, so a pc_charge bench with ideal drivers misses the path.
     - serious
     - The pc_charge bench must drive every input from an extracted opposite-phase BBL gate on its own metered supplies. PC_b-gated isolation devices at each output cut the probe's current to 0.3 nA in every case. The sizing study decides on them, with their cost in evaluated difference (55 mV to 42 mV in the probe) and in crossings (Cell template).
     - Partly. benches/pc_charge.tcl drives every input of the cell under test from an extracted opposite-phase gate fed by another. Neither drawn cell has isolation devices.
     - pc_charge in signoff at tt and ss. The buffer's path was measured in the study (Sizing of el_bbl_buf_x1, section Boost path and isolation devices). The mux2's path was not measured apart (brief:proof:boost_path).
   * - S2
     - After standby, the clock that rises first boosts gates that never evaluated, so they latch a value set by mismatch. It passes down the pipeline and the converter stores it as valid, so Z changes at random.
     - serious
     - The restart sequence, the number of cycles to discard for a pipeline depth and the cycle from which converter data is valid must be stated in the datasheet. The converter must keep its held value until valid data arrives. We expect, without having simulated it, that raising PC_b first does not cure it alone, because a gate whose driver has not boosted yet still sees both input rails low.
     - Yes. The datasheet of el_cvt_tbuf_x1 states the restart (section Restart from standby), and the converter holds its value through standby.
     - benches/bbl_restart.sp with signoff row restart_z_wrong_bits, 10 mismatch samples at tt and ss, met in the full sign-off run of b62dc2d (Converter study, section Restart). tests/converter.test. benches/study/restart.cir on the buffer's ring (Sizing of el_bbl_buf_x1, section Restart from standby). The untuned probe is in Probes for the second review, case 2.
   * - S3
     - An N gate drives a P gate. In the register model the driver's outputs return to zero on the same event at which the P gate samples, so a legal event order samples 0. The Icarus probe latched 0 in every cycle whenever the driver's clock moved first. Output delays hide it only while the driver's fall delay exceeds the clock skew.
     - serious
     - Model each BBL gate as a latch that follows its inputs during evaluation (PC pin low, PC_b pin high) while every input pair is complementary and holds otherwise, with outputs PC & q and PC & !q. In the probe this passed a pattern through four stages at every skew tried.
     - Yes, cells/el_bbl_buf_x1.v and cells/el_bbl_mux2_x1.v are evaluation latches.
     - signoff logic agrees with the extracted cells at tt and ss on the configured vectors in the full sign-off run of b62dc2d. benches/probes/model_race.sh (Probes for the second review, case 3). The Liberty latch and a simulated cascade with skew are not written yet (brief:proof:model_race).
   * - S4
     - bbl_chain, the only multi-gate functional bench, has no pass limits, so sign-off passes with a chain that carries wrong bits at ss.
     - serious
     - bbl_chain gets binding rows at tt and ss at 500 MHz: zero wrong bits at every stage and at Z, an evaluated difference of at least 1.3 times the six-sigma offset of the whole gate, and a minimum boosted swing, both stated by the sizing study.
     - Yes, the rows chain_wrong_bits, chain_eval_diff and chain_swing in signoff/el_cells.toml, with the target of Sizing of el_bbl_buf_x1, section Offset with mismatch, and the rows chain_z_wrong_bits, chain_z_hold_margin and chain_z_setup_margin for Z.
     - The rows run in benches/bbl_ring.sp on the extracted cells at tt and ss with 40 mismatch samples each. chain_eval_diff and chain_swing miss on the drawn eleven-device buffer (el_cells:spec:chain_eval_diff, el_cells:spec:chain_swing).

Review of the equaliser change
------------------------------

The drawn buffer showed a history leak that its schematic had hidden, and the plan added a PC-gated PMOS equaliser between Y and Y_N. One reviewer ran the study decks with the equaliser added, and each finding was checked against the probe's own runs before the plan changed.


.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - E1
     - The equaliser acts after the header has opened, so the leak moves into VDD. With 2.0 um of equaliser the schematic buffer drew 8.8 fC from VDD on a repeat and 10.8 to 11.1 fC on a change at tt, and the sum of the three supplies spread 1.73 fC at tt and 1.72 fC at ss.
     - serious
     - The header and footer gates moved from PC_b to a net driven by a clocked inverter (GATEP, GATEN) that is powered from PC_b and switched by PC, so the header opens only once PC is low and the equaliser has acted (Sizing of el_bbl_buf_x1, section History independence). PC_b and VDD have locked rows of their own.
     - Partly. cells/el_bbl_mux2_x1.sch has the gate driver. The drawn buffer keeps eleven devices, and only its study copy has it (synth:miss:buf_gated).
     - benches/study/cycle.cir on the extracted buffer with the devices added, at tt, ss and ff 125 C (Sizing of el_bbl_buf_x1, section History independence). pc_charge on the extracted mux2 at tt and ss misses every row (el_cells:spec rows on signoff/pending).
   * - E2
     - With the equaliser kept and the bridge deleted, the PC spread improves and the leak moves into PC_b (5.67 fC at tt), so a fault held only to spread_ratio escapes.
     - serious
     - A locked pcb_ratio row at 0.1, to which the bridge-removed fault is held. The design is not changed to make the fault visible.
     - Yes. The pcb row is a locked limit, and signoff/el_cells.toml holds the fault bridge_removed to it.
     - signoff runs bridge_removed in every full run and counts no catch, because the row fails on the intact mux2. On the extracted cell the fault lowers the PC_b ratio (el_cells:faults:bridge_removed, Study of el_bbl_mux2_x1, section Planted faults).
   * - E3
     - After a repeat the old high output stops at about 0.3 V, above the 20% slew point, and its 50% delay depends on history (312 against 406 ps at tt), so the arc from PC falling cannot be characterised as written.
     - serious
     - That arc is measured only down to a level that every history reaches, with the repeat history as its side state.
     - No. There is no characteriser yet.
     - None yet (el_cells:arcs, el_cells:liberty).
   * - E4
     - After 20 ns of standby at tt the fourth stage of the chain boosts a full-swing wrong value, which a sense stage takes for data.
     - moderate
     - EN low also freezes q, or the datasheet states for how many periods after a restart q is undefined. The converter's study chooses.
     - Yes, the datasheet of el_cvt_tbuf_x1, section Restart from standby.
     - benches/bbl_restart.sp and signoff row restart_z_wrong_bits at tt and ss. A check from two periods after the restart fails, so the bench catches a promise one period too short (Converter study, section Restart, and tests/converter.test).

Review of the header gate driver
--------------------------------

The gate driver of the header and footer (GATEP and GATEN, Sizing of el_bbl_buf_x1, section History independence) is not in the plan, so it went to one reviewer who had no part in it and got only the specification and the plan with the change. The reviewer built the buffer from the plan's table and ran it in a chain of five stages, each stage carrying the change. The findings and what was done:


.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - G1
     - At ss, 1.08 V and 125 C, HG rises through GATEP's resistance and peaks 0.19 V below PC_b (0.09 V at tt), so the opening point depends on GATEP's strength and HG's capacitance as well as on the threshold. Sampled when PC rises through VDD/4, the evaluated difference falls to 69 mV with GATEP at l = 0.7 um, and to 226 mV and 100 mV with 2 fF and 3 fF of wiring on HG. The usable factor in GATEP's strength is about 1.5, not 1.75.
     - moderate
     - No change to the sizes at first. The study states the dependence and the margins (Sizing of el_bbl_buf_x1, section History independence). GATEP and HG are sized again on the extracted mux2 at ss with its HG capacitance and 1 fF more, against the six-sigma offset, when the mux2 is drawn.
     - Partly. cells/el_bbl_mux2_x1.sch has GATEP at 1.0 um by 0.13 um for its HG wiring. The buffer's study copy keeps the old size, and the drawn buffer has no gate driver.
     - The HG runs on the drawn mux2 (Study of el_bbl_mux2_x1, section Changes to the schematic). chain_mux_eval_diff with mismatch on the drawn mux2 in benches/bbl_ring.sp, met (Study of el_bbl_mux2_x1, section Drawn mux); the 1 fF on HG was not added there. chain_eval_diff runs on the drawn eleven-device buffer, which has no gate driver, so it does not cover this row. The 1 fF sensitivity run was not redone.
   * - G2
     - At ss and -40 C the header opens earlier while the equaliser is slower, and the change-or-repeat term returns: VDD spread 1.22 fC at 1.2 V in the reviewer's chain. The signed-off corners do not include it.
     - moderate
     - ss at -40 C is a reported corner of the study (run.sh corner ss_cold). The GATEP length is chosen against both ends of the temperature range with the mux2.
     - Partly. benches/study/run.sh has the corner ss_cold. The GATEP length has not been chosen against both ends of the temperature range.
     - benches/study/cycle.cir at ss_cold on the buffer (Sizing of el_bbl_buf_x1, section History independence). The drawn mux2 was not run at ss and -40 C.
   * - G3
     - If standby is entered with PC_b falling last, GATEP discharges HG only to about its threshold and HG decays by leakage: at tt the VDD current is 66 nA 2 ns after entry and 0.21 nA after 1 us, against 15 pA at DC.
     - minor
     - The datasheet's standby state names the entry order (PC_b stopped low first, PC falling last), and the leakage bench enters standby by a transient in that order.
     - No. The BBL cells have no datasheet and there is no standby_leakage bench yet.
     - None yet (brief:proof:standby_leakage).

What held up under the reviewer's runs: the spreads at tt (0.58 fC for the sum), at ss, 125 C and at ff, both temperatures, all at most 0.81 fC; the change-or-repeat gap in VDD at tt falling from 2.17 to 0.35 fC; HG at 0.034 V in standby at ss; standby leakage with a held input of 0.92 nA at ss against 0.84 nA without the change; 1 fF on HG moving the worst spread by at most 0.11 fC; and with three mismatch seeds at ss and 1 fF on HG an evaluated difference of 300 to 333 mV. The reviewer also noted that the first probe drove the buffer from stages without the change. The study tables now drive it from stages that carry it.


Review of the select-exchange change
------------------------------------

The drawn mux2 missed every charge row, and the plan was changed to require symmetry under every automorphism of a cell's netlist. One reviewer reran the probe's decks at tt and ss. The plan's record numbers these findings S1 to S5 (Design review of the architecture, section Review of the select-exchange change). They are X1 to X5 here, because S1 to S4 name the second review above.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - X1
     - Padding the extracted mux with capacitance to VSS so that every net matches its image's total makes tools/symmetry.tcl report SYMMETRY PASS, while S still couples 4.31 fF to HG against 0.02 fF for S_N, and pc_charge gives 15.2 fC at tt.
     - serious
     - The symmetry check compares every coupling with a moved net with its image under every automorphism, within 0.1 fF, beside the 2% on totals. The padded netlist is a case that must fail.
     - No. tools/symmetry.tcl still compares totals only.
     - Nothing yet. It is the next issue's (the compact mux2 layout).
   * - X2
     - The mirror and the select exchange leave the D0 = D1 and D0 != D1 orbits apart. On the netlist with every capacitance averaged over both, the repeat cycles alone spread 3.7 fC (sum) at tt, and a previous D0 = D1 lowers the next VDD charge by 1.3 fC.
     - serious
     - The decomposition reports the internal nodes' history with the output change held fixed. Its answer is in the circuit or in much shorter internal nodes.
     - Partly. benches/pc_charge_post.tcl prints the history figures in every sign-off run. No circuit was adopted (Study of el_bbl_mux2_x1, section History independence), and the layout is unchanged.
     - tests/pc_charge.test (hand check on synthetic lines). The pc_charge rows stay on signoff/pending.
   * - X3
     - At ss the Hamming-distance term of the drawn mux is 3.57 fC in PC and 2.14 fC in VDD, and PC's spread is the specification's own row.
     - serious
     - Every decision is made per supply at tt and ss.
     - Yes for the study. Every candidate of the circuit study was judged per supply at tt and ss.
     - Study of el_bbl_mux2_x1, section History independence, and the decomposition figures of every sign-off run.
   * - X4
     - A single-height cell keeps only the vertical reflection, so the select exchange of the mux2 cannot be geometric.
     - serious
     - The mirror stays geometric, the other automorphisms are matched to the X1 limit, and the frame is decided with figures.
     - No.
     - Nothing yet. It is the next issue's.
   * - X5
     - tools/pairs.tcl finds only swaps that include the outputs, so the select exchange of the mux2 is never judged.
     - serious
     - One automorphism search for the synthesiser and the check, with drain and source interchangeable and device sizes as colours.
     - No. benches/study/average.tcl takes the two symmetries of the mux as given swaps.
     - Nothing yet. It is the next issue's.

Review of the reset proposal
----------------------------

The circuit study of the mux2 (Study of el_bbl_mux2_x1, section History independence) proposed a reset of both outputs to VSS late in the recover: RGP (2 um, from PC_b, gate HG) and RGN (0.3 um, gate HG) drive RG, RESET and RESET_N (2 um each) pull Y and Y_N to VSS, and GATEP is 0.40 um long instead of 0.13 um. It is candidate C of that section. One reviewer who had no part in it got the specification, the plan and the proposal, and ran the study's benches (benches/study/charge.tcl, ring.tcl and mux_standby.cir) on the extracted cell of 36ac669 with the devices added. The reviewer added two 0 V current sensors to the proposal's netlist, and with them the tt, ss and averaged runs gave the same figures as the study's runs. Times are from the PC trough, and the header is taken to open when HG is 0.3 V above VE.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - T1
     - The reset never ends before the header opens. RG falls only once HG is within about a PMOS threshold of PC_b, because RGP holds it up against RGN, while the header conducts once HG is above VE by an NMOS threshold. The longer GATEP delays both. The header opens at -121 to -93 ps and RG falls below 0.3 V at +103 to +161 ps at tt, an overlap of 207 to 273 ps (334 to 458 ps at ss), and the reset pair carries 9.7 to 12.5 fC a cycle after the header opens at tt.
     - serious
     - None while RG is driven from HG. The header gate would have to rise only after RG falls, or at a clock level. The study tried both (candidates D and H) and neither let the reset finish.
     - Not applicable. The proposal was not adopted.
     - Study of el_bbl_mux2_x1, section History independence, candidates C, D and H.
   * - T2
     - The low change-minus-repeat terms depend on that overlap, and at ss it eats the evaluation. In the mux ring with mismatch at ss the evaluated difference is 128.7 mV (sample 39, limit 270 mV, cell as drawn 278.5 mV) and the swing 0.839 V (sample 17, limit 0.9 V), and 83.1 mV and 0.757 V with 1 fF more on HG and on RG. Shortening the overlap brings the leak back (RGN at 2 um: VDD change-minus-repeat 0.63 fC at tt and 0.96 fC at ss).
     - serious
     - None found. The target of the study and the ring's row need the overlap to move in opposite directions.
     - Not applicable. The proposal was not adopted, and this is the main reason.
     - The study's ring run of candidate C, all 40 samples at tt and ss.
   * - T3
     - The internal-node term moves into the current state. On the averaged netlist at tt the sum's current-state range rises from 0.22 to 1.92 fC while the history falls from -1.41 to 0.31 fC, so the averaged netlist misses the sum (3.35 fC at tt, 4.48 fC at ss), PC_b and, at ss, PC rows. Removing the couplings between the internal nodes lowered the term; padding each internal node with 2 fF to VSS did not.
     - serious
     - Nothing in the reset fixes it. The couplings between VE0, VE1, VF0 and VF1 cross the two orbits, which no automorphism joins, so they need a matching limit of their own in the next layout.
     - No.
     - Study of el_bbl_mux2_x1, section History independence, What is left (the same netlist without the internal nodes' wiring meets all four rows at tt).
   * - T4
     - The PC_b history is above the 0.5 fC target: 0.57 fC at tt, 0.57 fC with 1 fF more on HG and RG, 0.62 fC on the averaged netlist. At ff and 125 C the change-minus-repeat term stays in PC_b at -2.03 fC (cell as drawn -2.40 fC).
     - moderate
     - None shown.
     - No. The decomposition prints the PC_b history of the drawn cell in every sign-off run.
     - signoff/pending, study:el_bbl_mux2_x1:history.
   * - T5
     - S couples 4.31 fF into HG and S_N 0.02 fF, and the reset's end follows HG. S = 1 ends the reset earlier than S = 0 by 56 ps at tt, 95 ps at ss and 101 ps at ss and -40 C, where the sum spread rises to 13.58 fC (cell as drawn 11.36 fC).
     - moderate
     - The S to HG matching of the next layout also bounds any reset, and RG joins the matched nets.
     - No.
     - Nothing yet. It is the next issue's (X1).
   * - T6
     - Charge cost. The mean charge per cycle rises from 104.1 to 157.6 fC at tt, 85.3 to 130.3 fC at ss, 83.5 to 124.3 fC at ss and -40 C and 129.3 to 194.1 fC at ff and 125 C. At tt the reset pair sends 59 to 64 fC a cycle into VSS.
     - moderate
     - Ending the overlap removes the through current (about 11 fC at tt). The rest is the old high output's charge, which any reset to VSS throws away.
     - Not applicable.
     - Study of el_bbl_mux2_x1, section History independence, Outcome.

What held up under the reviewer's runs: no reset pulse during the boost at tt (RG at or below 0 V); the VDD change-minus-repeat term at 0.35 fC at tt and 0.47 fC at ss, and 0.32 and 0.43 fC with 1 fF more on HG and RG, against 5.02 and 2.14 fC for the cell as drawn; PC's at ss from 3.57 to -0.07 fC; the reset at 250 MHz (tt), where RG peaks at 1.08 to 1.12 V and the VDD term is 0.07 fC; RG defined in standby (0.6 mV at tt, 15 mV at ff and 125 C), with a worst-state VDD current of 11.3 pA at tt and 10.7 nA at ff and 125 C against 9.4 pA and 7.4 nA; and no wrong bit in the ring. The reviewer did not run all 40 ring samples (the study did), a restart after standby, a time-step check on the new circuit, mismatch in pc_charge, or ss at -40 C and ff at 125 C with 1 fF more on HG and RG. The proposal was not adopted (T1, T2). Candidate G of the study came after this review and was not reviewed. It costs less evaluated difference (263.7 mV at worst over 40 samples at ss, against 270 mV), and its PC spread at ff and 125 C is 13.65 fC against 5.23 fC for the cell as drawn.

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - in the product
     - covered by
   * - F1
     - el_cvt_tbuf_x1 at ss and 25 C or below, with mismatch: the ratioed latch write stalls and Z misses values.
     - serious
     - Series NMOS, gated by the sense node, in each latch pull-down.
     - Yes.
     - The cvt_chain rows at ss.
