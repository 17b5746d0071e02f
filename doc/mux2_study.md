# Study of el_bbl_mux2_x1

el_bbl_mux2_x1 is the BBL two-way multiplexer. While S is high it evaluates D1 onto Y and Y_N, and while S_N is high it evaluates D0. Its evaluation networks are the fully connected ones of design review R12, so each internal node (VE0 and VE1 below the pull-up selects, VF0 and VF1 above the pull-down selects) conducts to both outputs in every evaluation. Around the networks it has the buffer's header, footer, bridge, boost pairs, equaliser and gate driver (Sizing of el_bbl_buf_x1, section History independence). The schematic is cells/el_bbl_mux2_x1.sch, and the study copy benches/study/el_bbl_mux2_x1.sp carries the same sizes as `.param` lines.

| device | type | w total (um) | l (um) | ng |
|---|---|---|---|---|
| header | sg13_lv_nmos | 2.80 | 0.13 | 4 |
| footer | sg13_lv_nmos | 1.10 | 0.13 | 2 |
| pull-up select, S and S_N | sg13_lv_nmos | 2.40 | 0.13 | 2 |
| pull-up data, D1, D1_N, D0 and D0_N | sg13_lv_nmos | 1.00 | 0.13 | 1 |
| pull-down data, the same four | sg13_lv_nmos | 0.80 | 0.13 | 1 |
| pull-down select, S and S_N | sg13_lv_nmos | 1.90 | 0.13 | 2 |
| bridge | sg13_lv_nmos | 0.30 | 1.00 | 2 |
| equaliser | sg13_lv_pmos | 2.00 | 0.13 | 2 |
| boost p, true and false | sg13_lv_pmos | 1.60 | 0.13 | 2 |
| boost n, true and false | sg13_lv_nmos | 1.00 | 0.13 | 2 |
| gate driver, GATEP | sg13_lv_pmos | 1.00 | 0.13 | 2 |
| gate driver, GATEN | sg13_lv_nmos | 1.00 | 0.13 | 2 |

The cell is drawn from its plan (Synthesiser, section Planned cells). LVS, DRC, abutment, LEF and the logic check at tt and ss pass. Its extracted netlist misses the four data-independence rows (section Data independence) and the ring's evaluated difference and swing (section Ring), and every one of these rows stands on signoff/pending.

## Schematic

Before the mux was drawn, `signoff run signoff/el_cells.toml` of commit 455775e ran pc_charge (the specification's bench, every one of the 64 transitions, drivers of the extracted buffer) on the schematic (items `*_ratio/schematic`). The schematic then still had the buffer's GATEP, HEADER and BOOSTN (section Changes to the schematic).

| corner | PC (fC) | PC_b (fC) | VDD (fC) | sum (fC) | sg13g2_mux2_1 (fC) | ratios PC, PC_b, VDD, sum |
|---|---|---|---|---|---|---|
| tt | 1.47 | 2.02 | 2.58 | 3.39 | 21.55 | 0.068, 0.094, 0.120, 0.157 |
| ss | 3.07 | 2.78 | 0.42 | 3.75 | 19.28 | 0.159, 0.144, 0.022, 0.194 |

Most of the remainder is still a change-or-repeat term in VDD and a term in PC_b that follows the next value. The schematic writes the bridge and the equaliser with ng=2, which gives Y their inner diffusion. Written as opposed fingers, as they are drawn, the PC spread in mux_cycle.cir falls from 1.07 to 0.79 fC at tt and from 1.30 to 1.20 fC at ss, and the other spreads move by less than 0.25 fC. A probe of the schematic (benches/study/mux_cycle.cir with a variant in a scratch folder, not committed) traced the PC_b term to VE and VF, which the last evaluation leaves at different levels and which meet the old low output through the half-evaluated inputs of the next value. It found the outputs still 0.13 to 0.18 V apart when HG opens, because between the two clock thresholds neither the PMOS equaliser nor the boost devices conduct well. A variant that links VE to VF with an NMOS gated by PC, resets both outputs to VSS with an NMOS pair gated by a second clocked inverter (on from about PC_b = 0.55 V until HG rises) and drops the PMOS equaliser met about 0.7 of the limits:

| variant, mux2 schematic, mux_cycle.cir | corner | PC (fC) | PC_b (fC) | VDD (fC) | sum (fC) | evaluated difference (mV) |
|---|---|---|---|---|---|---|
| equaliser and gate driver, as committed then | tt | 1.07 | 1.28 | 2.08 | 3.30 | 312 |
| equaliser and gate driver, as committed then | ss | 1.30 | 1.48 | 0.84 | 2.86 | 286 |
| link, reset pair and its driver, no equaliser, l_gatep 0.35 um | tt | 0.81 | 0.35 | 0.41 | 0.78 | 295 |
| the same | ss | 0.51 | 0.41 | 0.52 | 1.03 | 233 |
| the same | ff, 125 C | 2.26 | 0.70 | 0.43 | 1.64 | 323 |
| the same, 1 fF more on the reset gate net | ss | 0.51 | 0.48 | 0.99 | 1.62 | 233 |
| the same, 1 fF more on HG | ss | 0.58 | 0.30 | 0.33 | 0.81 | 202 |

We have not adopted it. It adds five devices and a second delayed net to a cell whose routing is already the hardest in the library. It draws about 45% more charge per cycle, because the reset dumps the old high output's charge into VSS, and 1 fF of wiring on either delayed net costs either the VDD spread or the evaluated difference at ss. The drawn mux keeps the equaliser and the gate driver, and the variant was not drawn.

## Layout

Drawing the mux changed three device widths, and its extracted netlist misses the data-independence rows by more than the schematic did.

### Changes to the schematic

- HEADER has four fingers (0.7 um) in place of two, so that the two header fingers of a half share VDD and the chain keeps the channel free above them.
- BOOSTN and BOOSTN_N have two fingers each (0.5 um), so that each boost PMOS finger shares a column with an NMOS finger and no lone P column stands next to the axis.
- GATEP is 1.0 um and 0.13 um long (two fingers), in place of 0.3 um and 0.4 um. With the old size the extracted mux wrote wrong bits in every ss run of the ring and pc_charge stopped at ss, because HG rose to only 0.19 to 0.34 V at the PC trough, against about 1.0 V needed. HG carries about 10 fF of wiring, more than twice the gate load of the headers and footers (3.9 um of gate, about 4 fF), which is the sensitivity that review G1 predicted. We edited the two GATEP fingers in a copy of signoff's pc_charge run folder at ss and read HG at the PC trough of cycles 4 to 8:

| GATEP finger, w and l | HG at the PC trough (V) | outputs |
|---|---|---|
| 0.15 um, 0.40 um (schematic before) | 0.19 to 0.34 | Y stays high whatever the data |
| 0.15 um, 0.13 um | 0.59 to 0.72 | evaluates |
| 0.3 um, 0.13 um | 0.79 to 0.89 | evaluates |
| 0.5 um, 0.13 um (schematic now) | 1.01 to 1.05 | evaluates |

The study copy carries the same three changes. The schematic figures of section Schematic were made before them and were not run again.

### Wiring

From `signoff extract signoff/el_cells.toml el_bbl_mux2_x1` on the drawn cell, wiring capacitance per net (fF):

| PC_b | VE | Y_N | HG | Y | PC | S | VE1 | VF1 | S_N | VF | VE0 | VF0 | D0, D0_N, D1, D1_N |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 14.06 | 11.74 | 10.66 | 10.19 | 10.15 | 10.13 | 9.43 | 6.71 | 6.64 | 6.22 | 5.80 | 5.14 | 5.11 | 0.66 to 0.69 |

The internal nodes carry 5 to 12 fF each, because each has a Metal3 row from its left contacts to their images on the right, up to 22 um long. Y and Y_N each couple about 3.5 fF to the PC trunk between them and 2.1 fF to each other. `make symmetry` gives 4.8% between Y and Y_N, 2.2% between D1 and D1_N and 0.6% between D0 and D0_N (limit 2%).

## Data independence

pc_charge on the extracted mux, every one of the 64 transitions, in the CI run of 7c49d2c on a clean clone (CI budget, section Measured), with a step of a 250th of a period. The mean charge per cycle of the three supplies together is 104.1 fC at tt and 85.3 fC at ss. The full sign-off run of b62dc2d, with a step of a 500th, gave the same spreads within 0.011 fC and the same ratios within 0.0004 (CI budget, section Time step).

| corner | PC (fC) | PC_b (fC) | VDD (fC) | sum (fC) | sg13g2_mux2_1 (fC) | ratios PC, PC_b, VDD, sum |
|---|---|---|---|---|---|---|
| tt | 3.20 | 6.74 | 8.47 | 14.59 | 21.53 | 0.149, 0.313, 0.394, 0.678 |
| ss | 6.01 | 4.99 | 4.34 | 12.83 | 19.25 | 0.312, 0.259, 0.226, 0.667 |

Against the schematic every row is two to four times worse. To see where the spread comes from, we ran the tt deck again in copies of the run folder of the mux2 landing's `signoff run signoff/el_cells.toml --only spec,logic -v`, with parts of the mux's extracted capacitance removed and once with GATEP set back. That run gave the same spreads as the full run above within 0.01 fC. The post is `SIGNOFF_DIR=FOLDER tclsh benches/pc_charge_post.tcl el_bbl_mux2_x1`.

| extracted mux at tt | PC (fC) | PC_b (fC) | VDD (fC) | sum (fC) |
|---|---|---|---|---|
| as extracted | 3.20 | 6.73 | 8.47 | 14.58 |
| no wiring capacitance on VE, VE0, VE1, VF, VF0 and VF1 | 1.20 | 4.95 | 5.84 | 10.31 |
| no capacitance from Y or Y_N to any net but each other | 2.40 | 6.63 | 5.69 | 10.94 |
| no capacitance on HG | 3.15 | 3.55 | 8.58 | 11.76 |
| no capacitance on S or S_N | 2.76 | 3.52 | 8.75 | 11.71 |
| no capacitance on PC or PC_b | 1.87 | 5.13 | 5.49 | 9.36 |
| no wiring capacitance at all | 1.00 | 1.69 | 3.42 | 3.82 |
| no wiring capacitance, and GATEP back at 0.15 um by 0.40 um a finger | 0.97 | 1.58 | 1.94 | 2.45 |

The wiring accounts for 10.8 of the 14.6 fC. No one net carries it. The internal nodes, the outputs, HG, the selects and the clocks each take 3 to 5 fC off the sum when their capacitance is removed, HG and the selects mostly from the PC_b spread and the clocks mostly from the VDD spread. Without wiring the drawn devices give 3.8 fC, near the schematic's 3.4 fC, and the wider GATEP costs 1.4 fC of that, mostly in VDD. The internal nodes follow whichever output their data device connects, so the charge on their rows can depend on the data of the branch that is not selected, which would explain their share.

We tried one other plan, with the equaliser, bridge, gate driver and headers at the outer edge and the evaluation networks next to the boost pairs on the axis. It routed at the same 53 sites, with two Metal2 notches still to clear, and cut the wiring of the internal nodes by 18 to 42% (VE 11.74 to 9.61 fF, VF0 5.11 to 2.97 fF), but Y and Y_N grew to 12.19 and 12.75 fF. The tt sum spread went from 14.58 to 14.25 fC and the VDD spread from 8.47 to 8.84 fC, so we kept the first plan. Shortening the nodes alone is not enough. The next layout must cut the coupling of every net above, which points at a smaller cell with shorter rows rather than at one net.

The spread check's sensitivity to a load on Y_N alone, measured on the schematic with a capacitor inside the cell under test, is 0.8 fC of PC spread per fF. The PC row crosses 0.1 at about 0.86 fF at tt and already fails at ss, and it rises by 0.02 at about 0.54 fF at tt and 0.56 fF at ss. A minimum Metal1 wire over field is about 0.085 fF per um (the kit's Magic extraction values), so 0.54 fF is about 6.5 um. The planted fault false_rail_load runs the Y_N trunk on to both cell sides, about 9.6 um more Metal1, which raises Y_N's extracted wiring from 10.66 to 12.91 fF (`signoff extract` in a patched copy), because the extension also couples to its neighbours.

## Planted faults

signoff runs the four faults of the mux in every full run (tests/faults). In the full sign-off run of b62dc2d, lvs caught d0_d1_swapped and s_sn_exchanged (the internal nodes VE0, VE1, VF0 and VF1 wired differently), and logic caught d0_d1_swapped in its second entry (5 of 9 steps differ at tt). The two charge faults cannot be counted while their rows fail on the intact cell, so we ran the tt deck of pc_charge in copies of the landing run's folder (section Data independence) with the faulted cell's extracted netlist in place of the mux:

| extracted mux at tt | PC ratio | PC_b ratio | VDD ratio | sum ratio |
|---|---|---|---|---|
| intact | 0.149 | 0.313 | 0.394 | 0.678 |
| false_rail_load (Y_N trunk to both cell sides) | 0.198 | 0.360 | 0.412 | 0.799 |
| bridge_removed (bridge taken from the schematic and the plan) | 0.274 | 0.290 | 0.433 | 0.828 |

Both faults raise the PC and sum rows well past the 0.02 that the sensitivity run calls a catch. Without the bridge the PC_b row falls on the extracted cell, unlike on the schematic, where it rose from 0.094 to 0.160 as review E2 expected. The bridge_removed entry names the PC_b row, as review E2 asks, so it would miss the fault even on a cell that met the row, and its pending row says so.

## Ring

benches/bbl_chain_mux.sp is the buffer's ring (Sizing of el_bbl_buf_x1, section Ring bench) with el_bbl_mux2_x1 as stage 2, a P stage. D0 takes the output of stage 1 and D1 the same rails crossed, so the two data inputs always differ and a mux that selects the wrong input inverts the bit. S and S_N come from the last stage of a second ring of ten el_bbl_buf_x1 stages without crossing, whose N stages are loaded with 1 1 0 0 0. The select is therefore driven by a real N-phase stage, and it repeats every five periods against the data ring's four, so in 24 periods the mux sees all 16 pairs of successive (S, D0) values. The .control block carries held[] for all 14 stages, with the select in the mux's expected value, and checks every stage at every boost top after the first two periods (308 checks). It prints the five figures of bbl_chain.sp over every stage, and mux_eval_diff_mV and mux_swing_V for the mux stage alone. It includes both study copies. The study runs below use it.

signoff runs benches/bbl_ring.sp, which is the same ring with el_cvt_tbuf_x1 on stage 3 and judges the buffer stages and the mux stage apart. It simulates the extracted mux, so the instance must keep the schematic's port order D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS.

### Study copies

We ran the deck on the study copies without mismatch, and with D0 and D1 swapped inside the mux. For the fault a temporary copy of the deck included a copy of the study mux in which the gates of the eight data devices were moved from D0 to D1 and back. Neither copy was kept, so those two rows name the deck they were made from.

| corner | command | wrong_bits | min_eval_diff_mV | min_swing_V | max_eval_level_V | mux_eval_diff_mV | mux_swing_V |
|---|---|---|---|---|---|---|---|
| tt | `benches/study/run.sh benches/bbl_chain_mux.sp tt` | 0 | 301.7 | 1.133 | 0.933 | 319.3 | 1.155 |
| ss | `benches/study/run.sh benches/bbl_chain_mux.sp ss` | 0 | 281.6 | 1.005 | 0.852 | 281.6 | 1.033 |
| ff, -40 C | `benches/study/run.sh benches/bbl_chain_mux.sp ff_cold` | 0 | 306.2 | 1.288 | 0.972 | 321.2 | 1.308 |
| ff, 125 C | `benches/study/run.sh benches/bbl_chain_mux.sp ff_hot` | 0 | 353.4 | 1.248 | 0.941 | 353.4 | 1.276 |
| tt, D0 and D1 swapped | a copy of bbl_chain_mux.sp, as for tt | 42 | -337.4 | -1.173 | 0.933 | -321.1 | -1.161 |
| ss, D0 and D1 swapped | a copy of bbl_chain_mux.sp, as for ss | 42 | -375.7 | -1.048 | 0.852 | -335.4 | -1.037 |

With the swap every mux bit is inverted and the ring carries the inverted data on, so a later stage counts as wrong only where the real sequence and the expected one differ (42 of 308). A copy of the deck that prints each stage (not committed) put the nominal minimum at tt on stage 3, the buffer that the mux drives.

The mismatch runs below used a temporary copy of run.sh (not kept) with the sections mos_tt_mismatch and mos_ss_mismatch and a `.option seed=N` line, for seeds 1 to 40, and signoff's own run with its 40 samples, which simulated the extracted eleven-device buffer and the mux schematic. The sample of each worst value is in parentheses.

| netlists | corner | command | wrong_bits | min_eval_diff_mV | min_swing_V | mux_eval_diff_mV |
|---|---|---|---|---|---|---|
| study copies | tt | run.sh with mismatch, seeds 1 to 40 | 0 | 284.4 (5) | 1.124 (4) | 303.5 (12) |
| study copies | ss | the same | 0 | 264.8 (34) | 0.991 (4) | 264.8 (34) |
| drawn buffer, mux schematic | tt | `signoff run signoff/el_cells.toml --only spec -v`, before the mux was drawn | 0 | 223.2 (19) | 1.132 (21) | 328.6 (19) |
| drawn buffer, mux schematic | ss | the same run | 0 | 245.9 (19) | 0.941 (25) | 307.8 (21) |

- On the schematic the mux itself evaluated at least 328.6 mV at tt and 307.8 mV at ss. The lowest stage was the drawn eleven-device buffer that it drives (stage 3, checked for sample 19 at both corners with the per-stage copy), which is the buffer's own miss in chain_eval_diff, made worse behind the mux. That run met wrong_bits and swing and missed the evaluated difference in 79 of 80 runs.
- With the fourteen-device study copies the mux is the weak stage at ss, with a mean of 279.0 mV and a sigma of 5.3 mV, and 2 of 40 samples fall below the target. Drawing the fourteen-device buffer will therefore not be enough for chain_mux_eval_diff, and the mux needs margin of its own.

### Drawn mux

signoff holds the mux stage of benches/bbl_ring.sp to the rows chain_mux_wrong_bits, chain_mux_eval_diff and chain_mux_swing, with the limits and samples of the buffer stages. The CI run of 7c49d2c on a clean clone (CI budget, section Measured) simulated the extracted mux, the extracted eleven-device buffer and the extracted converter, 40 mismatch samples a corner:

| row | worst of 80 runs | where | runs outside the limit |
|---|---|---|---|
| chain_mux_wrong_bits | 0 | every run | 0 |
| chain_mux_eval_diff | 278.5 mV | ss, sample 39 | 0 |
| chain_mux_swing | 1.000 V | ss, sample 29 | 0 |

Until issue 16 these rows took the least figure over every stage of bbl_chain_mux.sp, and they missed with 231.3 mV (tt, sample 39) and 0.677 V (ss, sample 24) in the full sign-off run of b62dc2d. Those were buffer stages: the swing is that of stage 13, the buffer that drives S and S_N, which the row chain_swing now judges (Sizing of el_bbl_buf_x1, section Ring bench).

## Sign-off model

cells/el_bbl_mux2_x1.v is the evaluation latch of the buffer's model (Sizing of el_bbl_buf_x1, section Sign-off model) with q = S ? D1 : D0, taken while PC is low, PC_b is high and every input pair is complementary. Its `[[cell]]` entry in signoff/el_cells.toml sets legal to `(D0 ^ D0_N) & (D1 ^ D1_N) & (S ^ S_N)` and gives nine evaluate and boost pairs that change the select, either data input, or several at once, with each evaluation step marked `?`. In the full sign-off run of b62dc2d, logic found Y and Y_N in agreement with the model on all nine boost steps at tt and ss.

## Open points

- The four data-independence rows are missed on the extracted cell at tt and ss (section Data independence). The next layout must cut the wiring of the internal nodes and the coupling of every other net, and balance Y and Y_N. The reset-and-link variant of section Schematic was not tried on the layout.
- The boost-phase path from PC through the evaluation networks into PC_b (Probes for the second review, case 1) was not measured apart on the mux. A select pair between the rails opens a second path that depends on whether D1 and D0 agree, so the decision on isolation devices should be made with the method of boost_path.cir (Sizing of el_bbl_buf_x1, section Boost path and isolation devices) on el_bbl_mux2_x1.
- The drawn mux was not run at ss and -40 C, the weak corner of the gate driver (review G2), and the 1 fF sensitivity run on HG (review G1) was not repeated with the wider GATEP.
