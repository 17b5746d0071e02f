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

## History independence

The extracted mux draws charge that depends on the cycle before. We split each pc_charge run by what the output and the inputs did, measured the state that the previous cycle leaves when the header opens, and tried ways to clear that state before evaluation. None of them met the target of the circuit study without costing a row that the cell meets today, so the cell keeps its circuit.

Every run in this section is the specification's bench (benches/pc_charge.sp, all 64 transitions, drivers of the extracted buffer) on the extracted cell of 36ac669 (`signoff extract signoff/el_cells.toml el_bbl_mux2_x1`). benches/study/charge.tcl puts another mux netlist into the deck and cells of a tt pc_charge folder of `signoff sim signoff/el_cells.toml pc_charge --corner tt,ss` and sets the corner. The candidates' devices are added by benches/study/variant.tcl (benches/study/mux_variant.tcl) and carry no wiring. The ring figures come from benches/study/ring.tcl, which runs bbl_ring sample folders of `signoff sim signoff/el_cells.toml bbl_ring --corner tt,ss --samples 40` again with the candidate in place of the mux.

### Decomposition

benches/pc_charge_post.tcl prints these figures for PC, PC_b, VDD and their sum beside the spreads and ratios, in every sign-off run:

| figure | definition |
|---|---|
| `*_change_minus_repeat_fc` | mean charge of the cycles whose output changes, less that of the cycles whose output repeats |
| `*_current_range_fc`, `*_previous_range_fc` | greatest less least mean over the cycles that end in (or start from) each input state |
| `*_history_change_fc`, `*_history_repeat_fc` | with the output change held fixed, the mean of the cycles after a state with D0 = D1 less that after D0 != D1 |
| `*_history_fc` | whichever of the two history figures is larger in size, with its sign |

The mirror and the select exchange leave the D0 = D1 and D0 != D1 orbits apart, so the history figures measure what the internal nodes carry from one cycle to the next. tests/pc_charge.test checks every figure against hand values on 64 synthetic lines built from known terms. benches/study/average.tcl writes a copy of an extracted netlist with every capacitance averaged over the group of both symmetries, which removes the select asymmetry of the layout (tests/average.test).

| extracted mux of 36ac669, fC | corner | PC | PC_b | VDD | sum |
|---|---|---|---|---|---|
| spread | tt | 3.20 | 6.74 | 8.47 | 14.59 |
| change minus repeat | tt | 0.79 | 0.83 | 5.02 | 6.64 |
| range of current-state means | tt | 1.43 | 4.84 | 1.23 | 5.28 |
| history | tt | -0.31 | 0.37 | -1.38 | -1.32 |
| change minus repeat | ss | 3.57 | 0.36 | 2.14 | 6.07 |
| history | ss | -0.79 | 0.16 | -1.25 | -1.71 |
| change minus repeat, averaged netlist | tt | 0.70 | 0.74 | 4.96 | 6.41 |
| range of current-state means, averaged netlist | tt | 0.54 | 0.41 | 0.07 | 0.22 |
| history, averaged netlist | tt | -0.28 | 0.43 | -1.38 | -1.41 |

The CI run of bf258bb on a clean clone printed the same figures for the extracted rows of this table. Averaging removes the current-state term, but neither the change-minus-repeat term nor the history. A copy of the tt deck with the charge of each supply integrated over three parts of the cycle put 4.73 of the 5.02 fC of VDD change-minus-repeat term and -1.16 of its -1.38 fC of history in the quarter period after the PC trough, when the header charges the new high output.

### State when the header opens

charge.tcl adds a LEVELS line to every cycle with the node levels at the moment the header starts to conduct, taken as the first time after the PC peak that HG is 0.3 V above VE. benches/study/levels.tcl averages them by class (tests/study.test). The output difference is the new high output less the new low one. For one cycle (cycle 7 at tt) a separate 8-period run of the same netlist, with the waveforms written out and the crossing found by interpolation, gave the same moment (898.2 ps after the peak) and the same levels within 0.1 mV.

| extracted mux, tt, class of cycle | output difference (mV) | VE | VE0 | VE1 | VF0 | VF1 |
|---|---|---|---|---|---|---|
| change after D0 = D1 | -171 | 722 | 462 | 701 | 294 | 289 |
| change after D0 != D1 | -205 | 703 | 387 | 561 | 362 | 323 |
| repeat after D0 = D1 | 294 | 742 | 519 | 773 | 274 | 269 |
| repeat after D0 != D1 | 276 | 740 | 422 | 617 | 321 | 294 |

The header opens about 890 ps after the PC peak at tt and 975 ps at ss, 110 ps and 25 ps before the trough. After a change the old high output is still 170 to 205 mV above the new one, and after a repeat the new high output leads by 276 to 294 mV. At ss the same figures are -153 to -196 mV and 274 to 290 mV. The PMOS equaliser stops once both outputs are within a threshold of PC, and the footer opens before the header (VF is near VSS and VE near 0.7 V), so the new evaluation is under way when the header charges the new high output from a level that depends on the last cycle. The pull-up internal nodes are 75 to 156 mV higher after D0 = D1 than after D0 != D1, and the pull-down ones 25 to 68 mV lower.

### Candidates

RG below is a new net driven like HG: a PMOS from PC_b (RGP, gate HG) and an NMOS to VSS (RGN, gate HG, 0.3 um unless stated), so RG follows PC_b from about a PMOS threshold up while HG is low and falls once HG rises. During the boost HG stays high until PC is near 0.9 V at tt, when PC_b is already below a threshold, so RG stays low there. The target of the study is at most 0.5 fC for the change-minus-repeat and history terms of every supply at tt and ss, also with 1 fF more on each delayed net, and all four data-independence rows met on the averaged netlist.

| candidate, added to the extracted cell | corner | change minus repeat PC, PC_b, VDD, sum (fC) | history PC, PC_b, VDD, sum (fC) | sum spread (fC) | mean (fC) | mux evaluated difference, ring sample 39 (mV) |
|---|---|---|---|---|---|---|
| none, the cell as drawn | tt | 0.79, 0.83, 5.02, 6.64 | -0.31, 0.37, -1.38, -1.32 | 14.59 | 104.1 | 343.5 |
| the same | ss | 3.57, 0.36, 2.14, 6.07 | -0.79, 0.16, -1.25, -1.71 | 12.83 | 85.3 | 278.5 |
| A: reset pair, Y and Y_N to VSS (0.5 um, gate RG), RGP 0.5 um | tt | 0.01, 0.08, 5.64, 5.73 | -0.17, 0.53, -1.35, -0.98 | 14.51 | 119.3 | |
| A | ss | 1.10, 0.85, 6.18, 8.13 | -0.17, 0.34, -1.36, -1.19 | 16.49 | 96.3 | |
| A without the PMOS equaliser | tt | -0.01, 0.07, 5.43, 5.50 | -0.17, 0.53, -1.35, -0.98 | 14.34 | 117.5 | |
| A, link VE to VF (0.5 um, gate PC), no PMOS equaliser | tt | -0.06, 0.01, 5.16, 5.12 | 0.39, 0.44, -1.31, -0.77 | 15.35 | 123.7 | |
| the same | ss | 0.80, 0.47, 6.11, 7.38 | 0.10, 0.29, -1.38, -1.13 | 16.44 | 99.8 | |
| A, and each internal node to VSS (0.3 um, gate RG) | tt | 0.00, 0.04, 6.37, 6.42 | -0.18, 0.57, -0.99, -0.60 | 17.64 | 123.4 | |
| NMOS equaliser (1 um, gate RG) beside the PMOS one | tt | 0.70, 0.69, 4.24, 5.63 | -0.32, 0.34, -1.37, -1.35 | 13.58 | 107.8 | |
| NMOS equaliser in place of the PMOS one | tt | 1.26, 0.96, 5.79, 8.01 | -0.40, 0.36, -1.46, -1.41 | 16.22 | 105.4 | |
| B: reset pair 2 um, RGP 2 um | tt | -0.09, -0.30, 1.25, 0.87 | -0.16, 0.58, -0.90, -0.45 | 9.51 | 146.3 | |
| reset pair 3 um, RGP 1 um | tt | -0.08, -0.15, 3.99, 3.76 | -0.16, 0.56, -1.17, -0.72 | 16.53 | 137.9 | |
| B, GATEP 0.25 um long | tt | -0.08, -0.28, 0.68, 0.32 | -0.17, 0.57, -0.53, 0.08 | 9.64 | 154.0 | 329.6 |
| the same | ss | 0.04, -0.21, 0.85, 0.67 | 0.14, 0.49, -0.69, -0.25 | 11.10 | 127.0 | 231.5 |
| C: B, GATEP 0.40 um long | tt | -0.08, -0.30, 0.35, -0.03 | -0.16, 0.57, -0.27, 0.35 | 8.27 | 157.6 | 300.8 (worst of 40) |
| C | ss | -0.07, -0.19, 0.47, 0.22 | 0.16, 0.41, -0.32, 0.37 | 7.84 | 130.3 | 128.7 (worst of 40) |
| B, GATEP 0.60 um long | tt | -0.08, -0.37, 0.17, -0.28 | 0.15, 0.56, -0.09, 0.55 | 6.19 | 159.1 | |
| the same | ss | the outputs fail, 0.11 of the supply apart at the first boost | | | | |
| C, pull-down devices at the pull-up widths | tt | -0.07, -0.32, 0.35, -0.04 | -0.20, 0.62, -0.27, 0.40 | 7.99 | 158.8 | |
| the same | ss | -0.06, -0.20, 0.47, 0.21 | 0.17, 0.45, -0.33, 0.40 | 7.92 | 131.1 | |
| C, and each internal node to VSS (0.5 um, gate RG) | tt | -0.06, -0.30, 0.11, -0.25 | -0.16, 0.57, -0.08, 0.53 | 9.25 | 171.7 | |
| D: B with RGN (1 um) on a light copy of HG (HGE, its own 0.3 um driver), so that the reset ends before the header opens | tt | -0.07, -0.23, 1.90, 1.60 | -0.17, 0.53, -1.18, -0.80 | 9.97 | 142.6 | 336.7 |
| D | ss | 0.41, 0.28, 4.07, 4.75 | -0.14, 0.40, -1.31, -1.05 | 13.30 | 115.2 | 281.8 |
| D, reset pair 3 um, RGP 4 um, RGN 2 um | tt | -0.08, -0.26, 1.27, 0.94 | -0.17, 0.52, -1.00, -0.62 | 9.66 | 158.1 | 335.7 |
| E: reset pair 2 um, RG pulled up from VDD through PMOS devices (1 um) gated by PC and by HG in series, RGN 1 um | tt | -0.08, -0.27, 1.25, 0.89 | -0.17, 0.58, -0.96, -0.53 | 9.26 | 143.1 | 337.8 |
| E | ss | 0.19, 0.04, 3.08, 3.32 | -0.11, 0.46, -1.26, -0.91 | 12.48 | 112.7 | 281.6 |
| F: E with VE to VSS (1 um, gate RG) | tt | -0.09, -0.29, 0.45, 0.06 | -0.17, 0.60, -0.38, 0.26 | 7.82 | 155.4 | 337.5 |
| F | ss | 0.32, -0.03, 4.65, 4.93 | -0.12, 0.51, -1.11, -0.71 | 15.95 | 117.8 | 278.4 |
| G: F with the series PMOS devices at 2 um and VE to VSS at 2 um | tt | -0.08, -0.28, 0.04, -0.31 | -0.17, 0.60, -0.13, 0.51 | 7.29 | 173.0 | 337.4, and 317.4 worst of 40 (sample 29) |
| G | ss | 0.07, -0.23, 0.19, 0.03 | 0.13, 0.56, -0.28, 0.37 | 7.79 | 140.9 | 277.2, and 263.7 worst of 40 (sample 28) |
| H: D, with HG's driver fed from PC_b through a PMOS (2 um) gated by RG | tt | -0.06, 0.23, 1.74, 1.90 | -0.16, 0.25, -0.99, -0.85 | 21.10 | 170.4 | 331.8 |
| H | ss | 0.78, 0.47, 3.02, 4.27 | -0.18, 0.19, -0.97, -1.01 | 20.47 | 134.6 | 224.1 |

- A reset works only if it ends before the header opens. While both conduct, VDD drives current through the header, the evaluation network and the reset, and the change-minus-repeat term moves into that current (the recover quarter of a split run of B with RGP 1 um holds 2.24 of its 2.42 fC in VDD). A wider reset loads RG and makes it later, which is why 3 um is worse than 2 um.
- C holds HG back with a longer GATEP until the reset has done its work, and brings both VDD terms under 0.5 fC at tt and ss. The ring shows the price. With 40 mismatch samples a corner the mux's evaluated difference falls to 128.7 mV at ss (sample 39, against 278.5 mV on the same sample for the cell as drawn) and its swing to 0.839 V (sample 17), against the ring's limits of 270 mV and 0.9 V. No bit was wrong. GATEP at 0.60 um fails to evaluate at ss, so the usable range of the delay is narrow, as review G1 warned for any delay set by a resistance.
- D, E and H end the reset by other means and keep the evaluated difference on sample 39, but the reset then does not finish, and the VDD terms stay between 0.96 and 4.07 fC in size at tt or ss (H still leaves the outputs 91 to 159 mV apart when the header opens at tt). G adds a reset of VE and meets every change-minus-repeat term, with the PC_b history at 0.60 fC (tt) and 0.56 fC (ss). Over all 40 ring samples its mux evaluated difference falls to 263.7 mV at ss (sample 28, cell as drawn 278.5 mV), under the ring's 270 mV. At ff and 125 C its PC spread is 13.65 fC (cell as drawn 5.23 fC) and its mean 231 fC. Its RG pull-up from VDD conducts whenever PC is a threshold below VDD and HG is low, and with VDD at 1.32 V that may reach into the boost. We did not trace it.
- The link, the NMOS equaliser, equal pull-up and pull-down widths and a reset of the four internal nodes each did little for their devices.

C was drawn to see what it costs in layout: it routes at 61 sites in place of 53 (135.3 um2), with synthesis taking 109 s against 30 s, and drc, lvs, pex, lef, original and abutment passed (`signoff run signoff/el_cells.toml --only drc,lvs,pex,lef,original,abutment -v` on a scratch copy). RG carries 10.5 fF of wiring and couples 4.44 fF to S and 0.18 fF to S_N, and HG grows from 10.2 to 15.5 fF. It was not kept, for the reasons below.

### Outcome

No candidate meets the target. C and G come closest:

| candidate | corner | spreads PC, PC_b, VDD, sum (fC) | change minus repeat | history | mean (fC) |
|---|---|---|---|---|---|
| C, as extracted | tt | 2.63, 5.45, 3.48, 8.27 | -0.08, -0.30, 0.35, -0.03 | -0.16, 0.57, -0.27, 0.35 | 157.6 |
| C, as extracted | ss | 4.38, 3.88, 1.96, 7.84 | -0.07, -0.19, 0.47, 0.22 | 0.16, 0.41, -0.32, 0.37 | 130.3 |
| C, 1 fF more on HG and on RG | tt | 2.59, 5.33, 3.12, 8.12 | -0.08, -0.31, 0.32, -0.07 | -0.16, 0.57, -0.23, 0.39 | 160.5 |
| C, 1 fF more on HG and on RG | ss | 4.87, 4.22, 1.99, 7.55 | -0.09, -0.20, 0.43, 0.13 | 0.16, 0.36, -0.26, 0.38 | 132.2 |
| C, averaged netlist | tt | 1.59, 2.35, 1.76, 3.35 | -0.08, -0.31, 0.32, -0.07 | -0.09, 0.62, -0.25, 0.31 | 157.8 |
| C, averaged netlist | ss | 2.66, 2.10, 1.40, 4.48 | -0.07, -0.20, 0.44, 0.18 | 0.10, 0.45, -0.30, 0.30 | 130.6 |
| C, ss at -40 C | ss_cold | 3.43, 6.13, 6.68, 13.58 | 0.05, 0.06, 0.33, 0.44 | 0.08, 0.47, -0.61, 0.21 | 124.3 |
| C, ff at 125 C | ff_hot | 4.83, 9.75, 3.51, 10.79 | -0.14, -2.03, 0.83, -1.34 | -0.63, 0.81, -0.10, 0.95 | 194.1 |
| G, as extracted | tt | 2.59, 5.67, 2.59, 7.29 | -0.08, -0.28, 0.04, -0.31 | -0.17, 0.60, -0.13, 0.51 | 173.0 |
| G, as extracted | ss | 2.92, 4.78, 2.98, 7.79 | 0.07, -0.23, 0.19, 0.03 | 0.13, 0.56, -0.28, 0.37 | 140.9 |
| G, 1 fF more on HG and on RG | tt | 2.60, 5.70, 2.61, 7.42 | -0.08, -0.28, 0.04, -0.32 | -0.17, 0.60, -0.12, 0.52 | 175.5 |
| G, 1 fF more on HG and on RG | ss | 2.93, 4.80, 3.23, 8.04 | 0.07, -0.23, 0.26, 0.11 | 0.13, 0.56, -0.28, 0.37 | 142.3 |
| G, averaged netlist | tt | 1.43, 2.34, 1.67, 3.73 | -0.08, -0.28, 0.04, -0.33 | -0.09, 0.65, -0.12, 0.48 | 173.0 |
| G, averaged netlist | ss | 1.80, 2.63, 1.97, 4.44 | 0.07, -0.24, 0.17, -0.00 | 0.03, 0.59, -0.24, 0.34 | 141.1 |
| G, ss at -40 C | ss_cold | 3.43, 5.63, 6.14, 9.96 | 0.13, 0.03, 0.59, 0.75 | 0.04, 0.50, -0.66, -0.15 | 133.0 |
| G, ff at 125 C | ff_hot | 13.65, 5.92, 4.40, 13.23 | -1.03, 0.05, 0.17, -0.81 | 0.69, 0.46, 0.07, 1.22 | 231.3 |
| cell as drawn | ss_cold | 8.44, 5.11, 2.13, 11.36 | 4.94, -0.12, 0.65, 5.47 | -1.07, 0.14, -0.66, -1.63 | 83.6 |
| cell as drawn | ff_hot | 5.23, 9.52, 9.80, 15.33 | 0.02, -2.40, 7.81, 5.43 | -0.61, 0.80, -0.70, -0.88 | 129.3 |

- Both remove the output's Hamming distance at tt and ss, the term that a correlation attack uses first (VDD from 5.02 to 0.35 and 0.04 fC at tt).
- Neither meets the PC_b history target (0.57 and 0.60 fC at tt). On the averaged netlist both miss the PC_b and sum rows at tt and ss, and at ss C also misses PC and G also misses VDD.
- Both cost the mux's evaluated difference at ss, C down to 128.7 mV and G to 263.7 mV against the ring's 270 mV, so each would turn a ring row that the cell meets today into a miss (C also the swing row). The fresh review (Design review, section Review of the reset proposal) found that its reset never ends before the header opens at any corner, so its good figures come from the overlap that also eats the evaluation.
- G's PC spread at ff and 125 C is 13.65 fC against 5.23 fC for the cell as drawn. That corner is not signed off, but the cell must work there, and we did not trace the cause.
- Both raise the mean charge per cycle by half or more (104.1 to 157.6 and 173.0 fC at tt), because the reset dumps what the recover leaves on the outputs into VSS.
- G's RG pull-up from VDD is on in standby, where PC is low and HG floats at 0.16 V (tt), so RG sits at VDD and the standby current runs from VDD through the pull-up and RGN into VSS. The worst VDD current over the 27 held input states of benches/study/mux_standby.cir (`MUX=NETLIST benches/study/run.sh benches/study/mux_standby.cir CORNER`) is:

| netlist | tt | ss | ff, 125 C |
|---|---|---|---|
| cell as drawn | 9.4 pA | 1.39 nA | 7.4 nA |
| C | 11.3 pA | 2.49 nA | 10.7 nA |
| G | 6.86 nA | 10.3 nA | 35.8 nA |

The schematic and the layout therefore keep their circuit, and the data-independence rows stay on signoff/pending with their decomposition figures.

### What is left

- **Internal-node wiring.** On the averaged netlist of C with the wiring capacitance of VE0, VE1, VF0 and VF1 taken out, the spreads are 0.66, 1.53, 0.54 and 1.20 fC at tt (all four rows met) and 1.27, 1.66, 0.81 and 2.81 fC at ss, and the PC_b history falls to 0.25 fC at tt. The term that averaging cannot remove (the current D0 = D1 orbit draws 0.89 fC more from PC and 1.07 fC more from VDD than D0 != D1 at tt) and most of the PC_b history come from the Metal3 rows of the internal nodes and their couplings to each other, which the next layout must shorten.
- **The next cycle.** In a split run of C's averaged netlist at tt, 0.39 to 0.42 fC of the PC_b history falls in the recover quarter, and the PC_b charge of the boost half depends on whether the next output differs from this one (-0.32 fC), because the next data already turn the evaluation devices half on while PC_b falls. No decomposition figure names the next cycle yet.
- **A sequenced reset.** The review suggests that HG should rise only after RG has fallen, or at a clock level. H tries the first with HG's driver behind a PMOS gated by RG. Its PC_b spread grows to 17.8 fC at tt and its reset still does not finish. A reset that finishes before a header opened at a clock level needs an edge that neither PC nor PC_b gives at the levels between them, because the two are complementary sinusoids and the boost and the recover pass the same pairs of levels.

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

- The four data-independence rows are missed on the extracted cell at tt and ss (section Data independence). The circuits tried in section History independence remove the output's Hamming distance but cost evaluated difference, charge or the PC spread at ff and 125 C, and none was adopted. The next layout must cut the wiring of the internal nodes and the coupling of every other net, and balance Y and Y_N.
- The boost-phase path from PC through the evaluation networks into PC_b (Probes for the second review, case 1) was not measured apart on the mux. A select pair between the rails opens a second path that depends on whether D1 and D0 agree, so the decision on isolation devices should be made with the method of boost_path.cir (Sizing of el_bbl_buf_x1, section Boost path and isolation devices) on el_bbl_mux2_x1.
- The drawn mux was not run at ss and -40 C, the weak corner of the gate driver (review G2), and the 1 fF sensitivity run on HG (review G1) was not repeated with the wider GATEP.
