Design review
=============

Before design work, reviewers who had no part in the plan worked concrete cases through it. Each finding below came with a failing case, was checked before the plan changed, and is fixed in the plan. The last column names the test or run that covers it. Where that test comes with a later part, the row says so and the part stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - el_bbl_buf_x1 in standby (PC = PC_b = 0) with A held at VDD: the true pull-up lifts Y to about 0.55 V and the true boost PMOS conducts from Y into PC, 1.6 uA at ss and 125 C and 20 uA at ff and 125 C.
     - serious
     - A header NMOS from VDD to both pull-ups and a footer NMOS from both pull-downs to VSS, gated by PC_b and shared by both halves.
     - benches/study/standby.cir on the sized schematic: leakage only in every input state. With the equaliser and the gate driver it is at most 14.4 pA at tt, 0.89 nA at ss and 7.9 nA at ff and 125 C (Sizing of el_bbl_buf_x1, section Standby). The signoff standby_leakage bench on extracted cells is not built yet (brief:proof:standby_leakage).
   * - R2
     - Swapping every true and false pin maps the mux2 pull-up S D1 + S_N D0 onto S_N D1_N + S D0_N, which is not the false pull-up, so the mirror step rejects a correct el_bbl_mux2_x1.
     - serious
     - The mirror is found as a netlist automorphism that swaps some pin pairs and keeps the rest. For the mux2 it swaps D0, D1 and Y and keeps S and S_N.
     - tests/mirror.test: the buffer swaps A and Y, the fully connected mux2 swaps D0, D1 and Y and keeps S and S_N, swapping S as well has no map, and netlists with no mirror are refused. el_bbl_buf_x1 and el_bbl_mux2_x1 are drawn on that mirror and pass signoff's lvs and logic (tests/bbl.test checks the mux2's planned half against its image).
   * - R3
     - The mux needs more Metal1 crossings of the axis than a 3.78 um cell leaves, and kit-width rails leave the first track 0.12 um from the rail, below M1.b.
     - serious
     - Cell template counts the crossings of every cell and sets the height to 4.62 um. The rail is 0.30 um, so the first track clears it by 0.19 um. PC and PC_b are Metal2 pins on the axis.
     - Cell template; tests/template.test; tests/mirror.test counts 4, 8 and 16 crossings for buf, mux2 and mux4; signoff drc and abutment of every drawn cell (pass). The drawn mux2 needs eleven crossings, routes them on Metal3 rows at 4.62 um and has PC and PC_b as Metal2 pins on the axis (Cell template, section Crossings of the drawn mux2). The buffer's clock pins are still Metal1 (template:el_bbl_buf_x1:clock_pins). el_bbl_mux4_x1 does not fit and is pending.
   * - R4
     - The rule reader stops on the kit as shipped, because Magic and the KLayout values disagree on AFil.b, MFil.a1, MFil.b and Seal.f, Magic gives PWB.f twice and some messages lack a closing quote.
     - serious
     - Only the rules in rules::used are cross-checked. Known disagreements are listed in tech/rule_exceptions.tcl with the chosen source and a reason, and a listed disagreement that has left the kit is an error too.
     - tests/rules.test on the kit's files and on garbled and truncated copies.
   * - R5
     - A spacing planted 10% low is caught by the reader's own cross-check, synthesis stops and signoff counts the crash as no catch.
     - moderate
     - The planted patch lowers the merged value after the cross-check. el_tap draws no two Metal1 shapes at M1.b, so the patch lowers Cnt.b (0.162 um), which el_tap draws at exactly its minimum between tap contacts.
     - signoff fault rule_spacing_low, caught by drc on el_tap (Cnt.b).
   * - R6
     - The signed integral of a supply current over a period cancels the charge that PC recovers, and the kit mux has no PC, so its spread is zero and the ratio divides by zero.
     - serious
     - Charge drawn is the integral of the positive part of each supply's current. The kit mux's spread is taken from VDD, and a second locked row bounds PC, PC_b and VDD together.
     - benches/pc_charge.sp meters the positive part of each supply's current per cycle and prints the four locked ratios; signoff runs it on the el_bbl_mux2_x1 schematic at tt and ss (``signoff run signoff/el_cells.toml``, items ``*/schematic``). The charge check (``tclsh benches/pc_charge.tcl check``, tests/pc_charge.test) matches Q = C V on 10 fF and the hand charge of three resistors within 0.005%.
   * - R7
     - A converter that samples while PC is high and closes on the falling PC meets inputs that follow PC down, so its hold margin is zero at every corner.
     - serious
     - The converter resolves on the difference of A and A_N while they are boosted and holds while both are low. It never closes on the falling PC.
     - el_cvt_tbuf_x1 has no clock. Sense inverters whose NMOS source is the other rail fire only on a split of well over a threshold, and a latch holds while the pair is low or evaluating. benches/bbl_chain.sp reads the ring's last stage with it and checks Z from the driver's falling PC to its next rising one: no wrong Z in the nominal runs and seeds 1 to 20 at tt, ss and ff at both temperatures, where a trip-point latch failed at ff (Converter study, section Comparison with trip points). signoff rows chain_z_wrong_bits, chain_z_hold_margin and chain_z_setup_margin hold the extracted cell at tt and ss with 40 mismatch samples, and logic checks it at tt and ss. Its Liberty arcs come with the characterisation issue (el_cells:arcs).
   * - R8
     - Liberty as planned has no setup and hold of the data pins against PC and no converter data arcs, and signoff's liberty check fails a cell with a missing constraint.
     - serious
     - Constraints against the rising PC for BBL cells, and the converter's A, A_N and EN arcs with their constraints, are in the characterisation plan.
     - signoff liberty and arcs; pending until the characterisation issue.
   * - R9
     - About 9,100 transient runs at 1 s each exceed the CI budget, and a pool as wide as the core count takes four times as long on two cores as on eight.
     - serious
     - One ngspice process per table, side states searched once, two-core total held to 45 minutes.
     - CI budget, timed on this machine and on two cores at each landing.
   * - R10
     - ``[[rebuilt]]`` compared each committed view with itself because the build wrote into the committed folders.
     - moderate
     - The build writes under build/, and ``make views`` updates the committed copies.
     - signoff rebuilt on lef/ and tech/el_site.lef (pass). A planted stale view is not added yet.
   * - R11
     - OpenROAD's ``tapcell -distance`` places taps twice the distance apart, so every 30 um leaves diffusion up to 30 um from a tie, beyond LU.a and LU.b.
     - moderate
     - The template's tap reach is 20 um, and the flow passes it as the distance.
     - block drc; not built yet (el_cells:routed).
   * - R12
     - Separate evaluation networks keep the internal nodes of the series pairs charged from earlier cycles. The sixteen-device el_bbl_mux2_x1 spread 3.7 fC of PC charge against 17.6 fC for sg13g2_mux2_1 (ratio 0.21).
     - serious
     - Fully connected networks with twelve devices, in which every internal node conducts to an output in every evaluation (probe: 0.003 fC).
     - pc_charge on the extracted el_bbl_mux2_x1 at tt and ss in signoff, and on its schematic before it was drawn (Sizing of el_bbl_buf_x1, sections History independence and Mux2 layout). The extracted cell misses all four rows, mostly through the wiring of its internal nodes, so the rows and the faults bridge_removed and false_rail_load, which signoff runs, stand on signoff/pending.

Second review
-------------

These cases were found by reading the plan. Each was tried with the shortest simulation that shows it, on a schematic-level netlist or a behavioural model with untuned widths. The decks, models and figures are in Probes for the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - el_bbl_mux2_x1 boosted at ss with Y high while its drivers evaluate, so every data pair sits between the rails. Current flows from PC through the boost PMOS, Y, the data devices and Y_N into PC_b, past the header and footer. The probe drew 0.34 uA with every data input at 0.38 V and 8.05 uA at 0.58 V. With selects between the rails too, the current depends on the data by 0.15 uA, about 0.36 fC in a 1 ns boost. Ideal full-swing inputs show 0.6 nA, so a pc_charge bench with ideal drivers misses the path.
     - serious
     - The pc_charge bench must drive every input from an extracted opposite-phase BBL gate on its own metered supplies. PC_b-gated isolation devices at each output cut the probe's current to 0.3 nA in every case. The sizing study decides on them, with their cost in evaluated difference (55 mV to 42 mV in the probe) and in crossings (Cell template).
     - pc_charge drives every input of the cell under test from an extracted opposite-phase gate fed by another, and signoff runs it at tt and ss. In the eleven-device buffer the path drew at most 0.94 uA at ss and 0.19 fC a boost. With the gate driver the driver's evaluated levels are higher and the path draws up to 8.2 uA at ss and 1.96 fC a boost at tt, with 0.2 to 0.5 fC of data dependence, which the buffer's cycle spreads include (Sizing of el_bbl_buf_x1, section Boost path and isolation devices). The drawn mux2 keeps no isolation either, and pc_charge runs on it with the same drivers in signoff. Its boost-path current was not measured apart (brief:proof:boost_path).
   * - S2
     - After standby, the clock that rises first boosts gates that never evaluated, so they latch a value set by mismatch. It passes down the pipeline and the converter stores it as valid, so Z changes at random.
     - serious
     - The restart sequence, the number of cycles to discard for a pipeline depth and the cycle from which converter data is valid must be stated in the datasheet. The converter must keep its held value until valid data arrives. We expect, without having simulated it, that raising PC_b first does not cure it alone, because a gate whose driver has not boosted yet still sees both input rails low.
     - benches/study/restart.cir in the sized ring: with an ideal source in front, every stage carries input-defined data within 3 periods of a restart with either clock first, and the ring keeps its pattern through 1 us of standby at ss (Sizing of el_bbl_buf_x1, section Restart from standby). The converter's datasheet states that Z is undefined for n - 1 periods after the first clock restarts behind n stages and holds through standby, and benches/bbl_restart.sp checks it for four stages with either clock first (Converter study, section Restart; signoff row restart_z_wrong_bits at tt and ss with 10 mismatch samples). Probe of an untuned buffer at tt: restarted with PC first and A = A_N = 0, a symmetric cell stays at 0.585 V on both outputs, 1 fF on one output or a 2% wider boost PMOS decides the value, and a 1 mV input offset does not.
   * - S3
     - An N gate drives a P gate. In the register model the driver's outputs return to zero on the same event at which the P gate samples, so a legal event order samples 0. The Icarus probe latched 0 in every cycle whenever the driver's clock moved first. Output delays hide it only while the driver's fall delay exceeds the clock skew.
     - serious
     - Model each BBL gate as a latch that follows its inputs during evaluation (PC pin low, PC_b pin high) while every input pair is complementary and holds otherwise, with outputs PC & q and PC & !q. In the probe this passed a pattern through four stages at every skew tried.
     - cells/el_bbl_buf_x1.v is the evaluation latch; signoff's logic check agrees with the extracted cell at tt and ss on the configured vectors. The Liberty latch and a simulated cascade with skew are not written yet (brief:proof:model_race).
   * - S4
     - bbl_chain, the only multi-gate functional bench, has no pass limits, so sign-off passes with a chain that carries wrong bits at ss.
     - serious
     - bbl_chain gets binding rows at tt and ss at 500 MHz: zero wrong bits at every stage and at Z, an evaluated difference of at least 200 mV, and a minimum boosted swing that the sizing study states.
     - signoff rows chain_wrong_bits (at most 0), chain_eval_diff (at least 210 mV, 1.3 times the six-sigma offset of the whole gate) and chain_swing (at least 0.9 V) on the extracted buffer at tt and ss with 40 mismatch samples each, and the rows chain_z_wrong_bits, chain_z_hold_margin and chain_z_setup_margin on the converter that reads its last stage.

Review of the equaliser change
------------------------------

The drawn buffer showed a history leak that its schematic had hidden, and the plan added a PC-gated PMOS equaliser between Y and Y_N. One reviewer ran the study decks with the equaliser added, and each finding was checked against the probe's own runs before the plan changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The equaliser acts after the header has opened, so the leak moves into VDD. With 2.0 um of equaliser the schematic buffer drew 8.8 fC from VDD on a repeat and 10.8 to 11.1 fC on a change at tt, and the sum of the three supplies spread 1.73 fC at tt and 1.72 fC at ss.
     - serious
     - The header and footer gates moved from PC_b to a net driven by a clocked inverter (GATEP, GATEN) that is powered from PC_b and switched by PC, so the header opens only once PC is low and the equaliser has acted (Sizing of el_bbl_buf_x1, section History independence). PC_b and VDD have locked rows of their own.
     - benches/study/cycle.cir on the extracted buffer at tt, ss and ff 125 C, and pc_charge on the mux2 schematic at tt and ss with every supply (signoff items ``*_ratio/schematic``). The mux2 still misses at ss and stands on signoff/pending with its figures.
   * - E2
     - With the equaliser kept and the bridge deleted, the PC spread improves and the leak moves into PC_b (5.67 fC at tt), so a fault held only to spread_ratio escapes.
     - serious
     - A locked pcb_ratio row at 0.1, to which the bridge-removed fault is held. The design is not changed to make the fault visible.
     - the bridge_removed fault with fails = the pcb row, planted with the mux2 layout (brief:fault:bridge_removed).
   * - E3
     - After a repeat the old high output stops at about 0.3 V, above the 20% slew point, and its 50% delay depends on history (312 against 406 ps at tt), so the arc from PC falling cannot be characterised as written.
     - serious
     - That arc is measured only down to a level that every history reaches, with the repeat history as its side state.
     - the characterisation issue (el_cells:arcs, el_cells:liberty).
   * - E4
     - After 20 ns of standby at tt the fourth stage of the chain boosts a full-swing wrong value, which a sense stage takes for data.
     - moderate
     - EN low also freezes q, or the datasheet states for how many periods after a restart q is undefined. The converter's study chooses.
     - The converter's study chose the datasheet statement, because freezing q with EN puts an enable device in every sense path. benches/bbl_restart.sp stops two chains of four stages in standby and restarts them with either clock first; Z is right in every window before the stop, through standby and from three periods after the restart at tt and ss, also after 1 us of standby at ss, and a check from two periods fails (Converter study, section Restart). signoff row restart_z_wrong_bits.

Review of the header gate driver
--------------------------------

The gate driver of the header and footer (GATEP and GATEN, Sizing of el_bbl_buf_x1, section History independence) is not in the plan, so it went to one reviewer who had no part in it and got only the specification and the plan with the change. The reviewer built the buffer from the plan's table and ran it in a chain of five stages, each stage carrying the change. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - At ss, 1.08 V and 125 C, HG rises through GATEP's resistance and peaks 0.19 V below PC_b (0.09 V at tt), so the opening point depends on GATEP's strength and HG's capacitance as well as on the threshold. Sampled when PC rises through VDD/4, the evaluated difference falls to 69 mV with GATEP at l = 0.7 um, and to 226 mV and 100 mV with 2 fF and 3 fF of wiring on HG. The usable factor in GATEP's strength is about 1.5, not 1.75.
     - moderate
     - No change to the sizes yet. The study states the dependence and the measured margins (evaluated difference where PC crosses PC_b, 392 mV at ss on the extracted variant, 416 mV with 2 fF more on HG). GATEP and HG are sized again on the extracted mux2 at ss with its HG capacitance and 1 fF more, against the six-sigma offset, when the mux2 is drawn.
     - chain_eval_diff at tt and ss with mismatch on the drawn buffer (at least 270 mV). On the drawn mux2 HG carries about 10 fF of wiring and rose to 0.19 to 0.34 V at ss with the old GATEP, so the mux failed every ss run. GATEP is now 1.0 um by 0.13 um in the mux2 and HG reaches about 1.0 V (Sizing of el_bbl_buf_x1, section Mux2 layout). The 1 fF sensitivity run and the buffer's GATEP were not redone.
   * - G2
     - At ss and -40 C the header opens earlier while the equaliser is slower, and the change-or-repeat term returns: VDD spread 1.22 fC at 1.2 V in the reviewer's chain. Our cycle.cir at ss, -40 C and 1.08 V gave a sum spread of 1.65 fC on the study copy (0.14 of sg13g2_buf_1) and 0.81 fC on the extracted variant. The signed-off corners do not include it.
     - moderate
     - ss at -40 C is a reported corner of the study (run.sh corner ss_cold). The GATEP length is chosen against both ends of the temperature range with the mux2.
     - benches/study/cycle.cir at ss_cold (Sizing of el_bbl_buf_x1, section History independence). The drawn mux2 was not run at ss and -40 C.
   * - G3
     - If standby is entered with PC_b falling last, GATEP discharges HG only to about its threshold and HG decays by leakage: at tt the VDD current is 66 nA 2 ns after entry and 0.21 nA after 1 us, against 15 pA at DC.
     - minor
     - The datasheet's standby state names the entry order (PC_b stopped low first, PC falling last), and the leakage bench enters standby by a transient in that order.
     - the standby_leakage bench and datasheet (brief:proof:standby_leakage).

What held up under the reviewer's runs: the spreads at tt (0.58 fC for the sum), at ss, 125 C and at ff, both temperatures, all at most 0.81 fC; the change-or-repeat gap in VDD at tt falling from 2.17 to 0.35 fC; HG at 0.034 V in standby at ss; standby leakage with a held input of 0.92 nA at ss against 0.84 nA without the change; 1 fF on HG moving the worst spread by at most 0.11 fC; and with three mismatch seeds at ss and 1 fF on HG an evaluated difference of 300 to 333 mV. The reviewer also noted that the first probe drove the buffer from stages without the change. The study tables now drive it from stages that carry it.

