# Sizing of el_bbl_buf_x1

el_bbl_buf_x1 has fourteen devices: a header and a footer, two NMOS pull-ups and two NMOS pull-downs, a bridge gated by PC_b, a boost stage of two PMOS with sources on PC and two NMOS with sources on PC_b, a PMOS equaliser between Y and Y_N gated by PC, and a gate driver for the header and footer. The gate driver is a clocked inverter powered from PC_b and switched by PC (GATEP and GATEN), whose output HG opens the header and footer only near the PC trough. It replaces the PC_b gating of the first drawn cell and is described under History independence. The study copy and these tables hold the fourteen-device design. The drawn cell still has eleven devices, because the synthesiser does not route the new ones yet (section Layout). We chose the widths from transient runs of real BBL stages at 500 MHz and kept no isolation devices. Every length is 0.13 um except those of the bridge and GATEP.

| device | type | w total (um) | l (um) | ng | finger w (um) |
|---|---|---|---|---|---|
| header | sg13_lv_nmos | 2.80 | 0.13 | 2 | 1.40 |
| footer | sg13_lv_nmos | 1.10 | 0.13 | 2 | 0.55 |
| pull-up, true and false | sg13_lv_nmos | 1.20 | 0.13 | 1 | 1.20 |
| pull-down, true and false | sg13_lv_nmos | 0.95 | 0.13 | 1 | 0.95 |
| bridge | sg13_lv_nmos | 0.30 | 1.00 | 2 | 0.15 |
| boost p, true and false | sg13_lv_pmos | 0.90 | 0.13 | 1 | 0.90 |
| boost n, true and false | sg13_lv_nmos | 1.00 | 0.13 | 1 | 1.00 |
| equaliser | sg13_lv_pmos | 2.00 | 0.13 | 2 | 1.00 |
| gate driver, GATEP | sg13_lv_pmos | 0.30 | 0.40 | 2 | 0.15 |
| gate driver, GATEN | sg13_lv_nmos | 1.00 | 0.13 | 2 | 0.50 |

Header, footer, bridge, equaliser and both gate-driver devices map onto themselves in the mirror, so they are written with ng=2 and each finger goes to one side. The bridge and GATEP are at the minimum finger width and their length does the weakening.

The margins at 500 MHz are in sections Evaluation and boost, Charge per cycle and Standby, and the evaluated-difference target in section Offset with mismatch.

## Set-up

The study copy of the cell is benches/study/el_bbl_buf_x1.sp. It holds the subcircuit `el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS` with its sizes as `.param` lines (w_header, w_footer, w_pullup, w_pulldown, w_bridge, l_bridge, w_boostp, w_boostn, l_eval, w_equaliser, w_gatep, l_gatep, w_gaten), set to the chosen values. Its device names are those of the schematic (XHEADER, XFOOTER, XUP, XDOWN, XUP_N, XDOWN_N, XBRIDGE, XBOOSTP, XBOOSTN and their _N images, XEQUALISER, XGATEP, XGATEN), which LVS and extraction reports also show.

| deck | what it holds | printed lines |
|---|---|---|
| benches/bbl_chain.sp | ring of four stages, P, N, P, N | `name = number` figures |
| benches/study/cycle.cir | ideal source, P stage, N driver, cell under test on its own supplies, N receiver, and sg13g2_buf_1 on the same data | `CYCLE` per cycle, `SPREAD` and `MEAN` over the cycles |
| benches/study/standby.cir | cell in standby in four input states, sg13g2_buf_1 beside it | `STANDBY`, `KIT` |
| benches/study/boost_path.cir | the chain of cycle.cir twice, once with el_bbl_buf_x1 and once with isolation devices in every stage, and a quasi-static copy of each evaluation stage | `BOOST` per cycle |
| benches/study/restart.cir | the ring, and a chain of four fed by an ideal source, stopped and restarted | `TOPS` per boost top |
| benches/study/offset.cir | one cell between ideal inputs split by delta, bisected for the flip point with mismatch | one line per sample, and a summary (through offset.sh) |

benches/study/run.sh runs one deck at one corner in a fresh `mktemp -d` folder with the PDK's .spiceinit, `OMP_NUM_THREADS=1` and `PDK=ihp-sg13g2`. The folder is removed at the end unless KEEP_RUN=1 is set, and PDK_ROOT defaults to the Makefile's. It appends the corner's `.lib cornerMOSlv.lib`, `.temp` and `.param vdd` and any `NAME=VALUE` given after the corner, so every command below runs from the repository root as written. Corner names are tt, ss, ff_cold and ff_hot. cycle.cir meters the netlist that DUT names (default the study copy), while every other stage stays the study copy. benches/study/variant.tcl adds the equaliser, the transmission-gate delay or the gate driver to a netlist of the buffer that has none, such as the study copy or the extracted cell of commit d8a88e9 (`git show d8a88e9:benches/study/el_bbl_buf_x1.sp`).

    benches/study/run.sh benches/bbl_chain.sp ss
    DUT=build/extracted/el_bbl_buf_x1.spice benches/study/run.sh benches/study/cycle.cir tt | grep -E '^(CYCLE|SPREAD|MEAN)'
    tclsh benches/study/variant.tcl OLD.spice driver >build/dut.sp
    DUT=build/dut.sp benches/study/run.sh benches/study/cycle.cir ss l_gatep=0.6u

The conditions of every run are:

- PC is `SIN(vdd/2 vdd/2 freq 0 0 -90)` and PC_b the same with a phase of +90 degrees, so both swing from 0 to VDD, PC starts at its trough and P stages evaluate around every multiple of the period. freq is 500 MHz unless stated.
- Every output carries 4.5 fF plus the input of the next stage. The last stage of a chain has the 4.5 fF only.
- Every cell under test is driven by a real el_bbl_buf_x1 of the opposite phase, which is itself driven by a real stage (the ring) or by a real P stage fed from an ideal source (cycle.cir and boost_path.cir).
- The evaluated difference is Y - Y_N, in the sense of the data, at the moment the stage's PC pin rises through its PC_b pin. Before it the evaluation stage is still on, and after it the boost amplifies the difference.
- The boosted swing is the high output less the low output at the top of the stage's PC pin. A stage latches correctly when that swing has the sense of the data and is at least VDD/2.

## Evaluation and boost

The ring loads a one into both N stages with `.ic` and crosses the rails from the last stage back to the first, so each stage sees 1 1 0 0 repeating and every transition occurs. It checks both stages at every boost top for 16 periods and leaves out the first two periods, which settle from the released clamp (56 checks). The last stage also drives el_cvt_tbuf_x1 (section Ring bench). The table is from the deck of commit 1df1579, nominal models.

| corner | command | wrong_bits | min_eval_diff_mV | min_swing_V | max_eval_level_V |
|---|---|---|---|---|---|
| tt | `benches/study/run.sh benches/bbl_chain.sp tt` | 0 | 333.7 | 1.147 | 0.926 |
| ss | `benches/study/run.sh benches/bbl_chain.sp ss` | 0 | 347.8 | 0.994 | 0.851 |
| ff, -40 C | `benches/study/run.sh benches/bbl_chain.sp ff_cold` | 0 | 332.5 | 1.299 | 0.965 |
| ff, 125 C | `benches/study/run.sh benches/bbl_chain.sp ff_hot` | 0 | 373.7 | 1.266 | 0.933 |

Without the converter (the deck of commit efab052) the evaluated differences are within 1.2 mV of these and the swings are 1.154, 1.026, 1.303 and 1.272 V. In the ring of commit 273b105, which has no converter either, the eleven-device cell gave 249, 278, 244 and 335 mV and swings of 1.178, 1.031, 1.308 and 1.307 V. The gate driver opens the header later, at a higher PC_b, so the evaluation runs from a stronger header and the difference rises by 40 to 90 mV. The swing falls by up to 35 mV, because the equaliser adds drain capacitance to each output, and the converter takes up to 32 mV more at ss (Converter study, section Load on the driver).

cycle.cir gives the figures for one cell without the converter, split by transition, with the levels at the end of the boost (`benches/study/run.sh benches/study/cycle.cir CORNER | grep ^CYCLE`).

| corner | evaluated difference, data changes (mV) | evaluated difference, data repeats (mV) | high output at boost top (V) | low output at boost top (mV) |
|---|---|---|---|---|
| tt | 333 to 336 | 332 to 334 | 1.151 to 1.155 | -5.5 to -1.0 |
| ss | 350 to 352 | 358 to 365 | 1.042 to 1.047 | 11.7 to 14.0 |
| ff, -40 C | 334 to 336 | 333 to 335 | 1.306 to 1.308 | -0.2 to 0.3 |
| ff, 125 C | 376 to 377 | 373 to 375 | 1.275 to 1.279 | -2.8 to -1.7 |

Note that the outputs do not return to VSS while PC is low. The high output follows PC down only until it is about a threshold above the low output, which the boost NMOS lifts with PC_b, and the equaliser then pulls the two together. max_eval_level_V is the highest output level seen while the stage's PC pin is below VDD/2, and it includes this tail. A converter with trip points would have to sit above it, which is why the drawn converter decides on the difference of the pair (Converter study, section Comparison with trip points). At ss a repeated value still evaluates 6 to 15 mV more than a changed one, against 40 mV in the eleven-device cell.

## History independence

A cell is data independent only if every evaluation starts from the same state. In the eleven-device cell it did not. After the boost the old high output followed PC down only to about a threshold above the low output, so the next evaluation started from a state that depended on the last value, and the charge that each supply delivered depended on whether the value changed. On the extracted cell the PC_b charge of a change and of a repeat differed by 6.2 fC at tt and VDD by 4.5 fC. The sum of the three supplies hid most of it, because PC_b and VDD moved in opposite directions.

We tried three fixes on the study copy and on the extracted cell of commit d8a88e9, each added with benches/study/variant.tcl. The added devices carry no wiring, and in the extracted runs the equaliser is two opposed fingers, as drawn. Every other stage of cycle.cir is the present study copy. The spread is the largest less the smallest charge over the nine checked cycles, and the last column is the smallest evaluated difference in those cycles.

| variant | netlist | corner | PC (fC) | PC_b (fC) | VDD (fC) | sum (fC) | evaluated difference (mV) |
|---|---|---|---|---|---|---|---|
| none | study copy | tt | 0.47 | 4.31 | 4.09 | 0.60 | 243 |
| none | study copy | ss | 1.08 | 3.61 | 3.51 | 1.49 | 266 |
| none | extracted | tt | 0.16 | 6.18 | 4.50 | 1.90 | 240 |
| none | extracted | ss | 2.37 | 4.88 | 2.62 | 0.71 | 259 |
| equaliser, 2.0 um | study copy | tt | 0.65 | 0.97 | 2.64 | 2.44 | 258 |
| equaliser, 2.0 um | study copy | ss | 0.52 | 0.67 | 2.40 | 2.58 | 283 |
| equaliser, 2.0 um | extracted | tt | 0.22 | 0.86 | 1.94 | 1.81 | 256 |
| equaliser, 2.0 um | extracted | ss | 0.35 | 0.36 | 1.29 | 1.85 | 280 |
| equaliser and transmission-gate delay (0.15/1.5 um) | study copy | tt | 0.97 | 0.28 | 0.74 | 0.67 | 262 |
| equaliser and transmission-gate delay | study copy | ss | 0.48 | 0.68 | 0.21 | 0.82 | 301 |
| equaliser and transmission-gate delay | extracted | tt | 0.25 | 0.26 | 0.72 | 0.92 | 267 |
| equaliser and transmission-gate delay | extracted | ss | 0.15 | 0.60 | 0.28 | 0.84 | 278 |
| equaliser and gate driver, chosen | study copy | tt | 0.50 | 0.45 | 0.42 | 0.94 | 332 |
| equaliser and gate driver, chosen | study copy | ss | 0.64 | 0.61 | 0.10 | 1.08 | 350 |
| equaliser and gate driver, chosen | study copy | ff, -40 C | 0.54 | 0.25 | 0.34 | 0.51 | 333 |
| equaliser and gate driver, chosen | study copy | ff, 125 C | 1.10 | 0.46 | 0.34 | 0.78 | 373 |
| equaliser and gate driver, chosen | extracted | tt | 0.27 | 0.64 | 0.28 | 0.68 | 322 |
| equaliser and gate driver, chosen | extracted | ss | 0.12 | 0.56 | 0.05 | 0.64 | 392 |
| equaliser and gate driver, chosen | extracted | ff, -40 C | 0.30 | 0.33 | 0.21 | 0.43 | 324 |
| equaliser and gate driver, chosen | extracted | ff, 125 C | 0.83 | 0.47 | 0.18 | 0.55 | 366 |
| none | study copy | ss, -40 C | 1.19 | 1.95 | 3.55 | 3.17 | 165 |
| none | extracted | ss, -40 C | 3.18 | 2.87 | 2.53 | 3.07 | 161 |
| equaliser and gate driver, chosen | study copy | ss, -40 C | 1.23 | 0.53 | 0.16 | 1.65 | 266 |
| equaliser and gate driver, chosen | extracted | ss, -40 C | 0.56 | 0.36 | 0.07 | 0.81 | 332 |

The commands are `DUT=NETLIST benches/study/run.sh benches/study/cycle.cir CORNER`, with NETLIST from `tclsh benches/study/variant.tcl BASE equaliser|delay|driver`. For scale, sg13g2_buf_1 spreads 13.3 fC at tt, 11.7 fC at ss (either temperature) and 14.9 fC at ff in the same deck, so a tenth of it is 1.33, 1.17 and 1.49 fC. ss at -40 C (corner ss_cold, 1.08 V) is not a signed-off corner. The review of the gate driver found it to be the weak one (G2): the study copy misses a tenth there with 1.65 fC in the sum.

- The equaliser alone moves the leak from PC_b into VDD, as the review of the equaliser change found (E1). It acts only while PC is more than a PMOS threshold below the old high output, and the header, gated by PC_b, has opened by then.
- Delaying the header and footer gates removes the VDD leak, whichever way it is done. The transmission gate does it with a resistance, so its delay drifts with process and temperature, its output swings only to 0.66 to 0.83 V, and its devices are too narrow to split across the axis.
- The gate driver opens the header later by a threshold and a resistance together. Its PMOS (GATEP) conducts only once PC_b exceeds PC by about a PMOS threshold, that is near the PC trough, and HG then rises towards PC_b through GATEP, peaking 0.09 V below PC_b at tt and 0.19 V below at ss (review G1). The header then opens wider than a PC_b-gated one at the same point of the cycle, which raises the evaluated difference by 80 to 130 mV. The NMOS (GATEN) holds HG at VSS during the boost and in standby.
- The study copy writes the equaliser with ng=2, which gives Y the inner diffusion. That costs about 0.2 fC of PC spread at tt against the opposed fingers of the drawn cell (0.47 against 0.27 fC with the gate driver), and a few mV of offset (section Offset with mismatch).

GATEP's length sets how late the header opens. With the extracted cell at ss:

| l_gatep (um) | PC (fC) | PC_b (fC) | VDD (fC) | sum (fC) | evaluated difference (mV) |
|---|---|---|---|---|---|
| 0.4, chosen | 0.12 | 0.56 | 0.05 | 0.64 | 392 |
| 0.5 | 0.12 | 0.48 | 0.05 | 0.55 | 422 |
| 0.6 | 0.15 | 0.34 | 0.04 | 0.40 | 389 |
| 0.7 | 0.25 | 0.30 | 0.09 | 0.46 | 250 |
| 0.9 | 0.77 | 0.18 | 0.03 | 0.94 | 32, the evaluation fails |

We keep 0.4 um. By our measure 0.7 um still evaluates 250 mV at ss, but sampled earlier in the evaluation (PC rising through VDD/4) the review found 69 mV at 0.7 um and 1.08 V, and 226 mV with 2 fF more on HG, so the usable factor in GATEP's strength is about 1.5 (review G1). GATEN is 1.0 um so that it holds HG within 30 mV of VSS in standby at ss (0.1 V with 0.3 um), where the header's leakage grows with its gate voltage. 2 fF of wiring from HG to VSS, added to the extracted variant, changed the worst spread from 0.68 to 0.71 fC at tt and from 0.64 to 0.59 fC at ss, and moved the smallest evaluated difference from 392 to 416 mV at ss.

The equaliser and the gate driver add 3.3 um of gate width to the cell's 10.5 um. The mean charge per cycle of all three supplies changes from 59.0 to 61.1 fC at tt and from 42.7 to 42.0 fC at ss on the extracted cell, and from 49.9 to 52.3 fC and 34.7 to 35.0 fC on the study copy. The drawn area is not known yet, because the cell is not drawn with them (section Layout).

## Offset with mismatch

The evaluated difference must exceed the offset of the whole gate, boost pair and evaluation networks together. We measured it with the PDK's sections mos_tt_mismatch and mos_ss_mismatch, each of which replaces its plain corner section. benches/study/offset.cir drives A and A_N from ideal sources at VDD/2, split by delta, and bisects delta until the boost flips. A run keeps its sample across alterparam and reset only when the deck holds `.option seed`, so benches/study/offset.sh writes one for each seed (a `setseed` in .control comes after the circuit has been read and does not repeat a sample). Each sample is bisected after a boosted one and after a boosted zero, and the two are averaged to remove the data memory. The offset is the flip point times the nominal gain from delta to the evaluated difference, so it is referred to the evaluated difference at the outputs. Seeds 1 to 50 were used for every row.

    JOBS=2 benches/study/offset.sh tt 50
    JOBS=2 benches/study/offset.sh ss 50 NETLIST

| cell, netlist | corner | nominal gain | mean (mV) | sigma (mV) | six sigma (mV) |
|---|---|---|---|---|---|
| fourteen devices, study copy | tt | 1.70 | -1.9 | 28.8 | 172.6 |
| fourteen devices, study copy | ss | 1.46 | -0.3 | 25.4 | 152.7 |
| fourteen devices, extracted cell of d8a88e9 with the devices added (variant.tcl driver) | tt | 1.94 | -3.9 | 33.9 | 203.5 |
| fourteen devices, the same | ss | 1.30 | -3.7 | 22.1 | 132.9 |
| eleven devices and a 2.0 um equaliser, study copy | tt | 0.62 | -7.9 | 18.3 | 109.6 |
| eleven devices and a 2.0 um equaliser, study copy | ss | 1.40 | -1.6 | 24.3 | 145.6 |
| eleven devices and a 2.0 um equaliser, extracted with the equaliser added | tt | 0.87 | -3.3 | 21.8 | 130.6 |
| eleven devices and a 2.0 um equaliser, extracted with the equaliser added | ss | 1.43 | -3.5 | 26.2 | 157.1 |
| boost pair alone (MISMATCH=boost), eleven devices, study copy, seeds 1 to 30 | tt | 0.62 | -6.1 | 15.1 | 90.9 |
| boost pair alone, the same | ss | 1.40 | -1.6 | 6.8 | 40.5 |

- Referred to the input, the flip point has a sigma of 17 mV at both corners in the fourteen-device cell. The output-referred figure grows with the gain, and the gate driver raises the gain at tt because the header opens further.
- At ss the evaluation networks dominate, because VDD/2 is close to their threshold. With full-swing inputs the ring's evaluated difference varies by only 3.4 mV sigma from sample to sample, so the table is an upper bound.
- The study copy writes the equaliser with ng=2, which puts the inner diffusion on Y. With the equaliser written as two opposed fingers the nominal offset at tt falls from -4.2 to -0.7 mV.

We set the evaluated-difference target to 1.3 times the worst |mean| + 6 sigma, rounded up. The worst case is the fourteen-device cell at tt, 207.4 mV, so the target is 270 mV. The factor covers the 95% bound on a sigma estimated from 50 samples (1.25) and block routing imbalance, which the extracted cell does not hold: an imbalance of about 0.3 fF between Y and Y_N cost 4 mV, so 1 fF would cost about 13 mV. The nominal ring clears the target by 64 mV at tt and 78 mV at ss (section Evaluation and boost). signoff holds the drawn cell to it in the chain_eval_diff row (section Ring bench).

## Highest PC frequency

We swept the ring's frequency in the study of commit 455775e, before the converter was added, in coarse steps (tt 0.8, 1.0, 1.2, 1.5 GHz, ss 0.6, 0.7, 0.8 GHz, ff 1.5, 2.0, 2.5 GHz), so each limit lies somewhere between the two columns below. The table is the last pass and first failure of that sweep, run again in the deck of commit 1df1579, which has the converter on the last stage. The same frequencies pass and fail in both decks.

| corner | command of the last pass | wrong_bits | min_eval_diff_mV | min_swing_V | first failing frequency, wrong_bits |
|---|---|---|---|---|---|
| tt | `benches/study/run.sh benches/bbl_chain.sp tt freq=1.2e9` | 0 | 358.8 | 0.959 | 1.5 GHz, 28 |
| ss | `benches/study/run.sh benches/bbl_chain.sp ss freq=0.7e9` | 0 | 261.2 | 0.832 | 0.8 GHz, 28 |
| ff, -40 C | `benches/study/run.sh benches/bbl_chain.sp ff_cold freq=2.0e9` | 0 | 363.8 | 0.996 | 2.5 GHz, 42 |
| ff, 125 C | `benches/study/run.sh benches/bbl_chain.sp ff_hot freq=2.0e9` | 0 | 193.4 | 0.711 | 2.5 GHz, 56 |

Note that a pass here means no wrong bit, and the last passes at ss and ff 125 C are below the evaluated-difference target and the 0.9 V swing of signoff's rows. The eleven-device cell, in the ring of commit 273b105 swept in steps of 50 MHz near the edge, passed at 1.2 GHz and failed at 1.25 GHz at ss (26 wrong bits), and passed at 2.1 GHz and failed at 2.15 GHz at tt (43 wrong bits). At 500 MHz and ss the fourteen-device cell therefore has a factor of 1.4 in frequency, against 2.4 for the eleven-device cell. The gate driver costs the difference: GATEP is weak and long, so HG rises late, and at a higher frequency the header opens too late for the evaluation. A shorter GATEP buys frequency back at the price of the spreads in History independence.

## Ring bench

benches/bbl_chain.sp is the ring above, kept for the study runs of this note. signoff runs benches/bbl_ring.sp, which holds every clocked cell of the library in one ring under one set of mismatch samples: the four-stage data ring with el_bbl_mux2_x1 as stage 2, the ten-stage select ring that drives its S and S_N (Study of el_bbl_mux2_x1, section Ring), and el_cvt_tbuf_x1 on stage 3 with 5 fF on Z (Converter study). The deck has a title line, instantiates the cells by name, feeds everything from {vdd} and sets no temperature. Its `.param vdd=1.2` is a default that signoff's own line overrides. For standalone runs it includes the study copies from benches/study, and signoff drops those subcircuits and simulates the extracted cells, so each schematic must keep its port order (A A_N PC PC_b Y Y_N VDD VSS for the buffer). It prints `checked_bits`, `wrong_bits`, `min_eval_diff_mV`, `min_swing_V` and `max_eval_level_V` over the thirteen buffer stages, the same figures with the prefix `mux_` for the mux stage, and the converter's figures. The run ends one sample after the last window of Z that it checks.

signoff/el_cells.toml holds the buffer stages to three rows at tt and ss, each over 40 mismatch samples (signoff draws them with `.option seed`): wrong_bits at most 0, min_eval_diff_mV at least the target of section Offset with mismatch, and min_swing_V at least 0.9. 40 samples cannot show a six-sigma failure. The offset study is the evidence for the target, and the rows show that the ring works with mismatch. The same signoff run holds the buffer to the pc_charge_buf rows, which are stretch rows because the specification's limit binds el_bbl_mux2_x1.

signoff simulates the drawn cell, which is still the eleven-device buffer (section Layout). The CI run of 7c49d2c on a clean clone (CI budget, section Measured) gave:

| row | worst of 80 runs | where | runs outside the limit |
|---|---|---|---|
| chain_wrong_bits | 0 | every run | 0 |
| chain_eval_diff | 238.9 mV | tt, sample 33, stage 5 | 54 |
| chain_swing | 0.677 V | ss, sample 24, stage 13 | 40, every ss run |

- At tt every buffer stage but stage 13 evaluates less than 270 mV in sample 33. The eleven-device cell's own offset, measured with a 2.0 um equaliser added (extracted, ss, section Offset with mismatch), gives a target of 1.3 times 160.6 mV, about 210 mV, which every run meets. The row asks for the target of the fourteen-device design, so it stands on signoff/pending until that cell is drawn.
- Stage 13 drives S and S_N of the mux, whose select devices and wiring load it more than any other stage, and the next select stage. Its swing is the only one below 0.9 V in sample 24, on 17 of its 22 checked boosts. Before issue 16 the mux and the buffers ran in separate rings, and this stage's swing was counted in chain_mux_swing (0.677 V, ss, sample 24, the full sign-off run of b62dc2d), so the mux row carried the buffer's miss. The mux stage itself swings at least 1.000 V (Study of el_bbl_mux2_x1, section Ring).

## Standby

PC and PC_b are held at VSS with VDD on, and each input is held at VSS or VDD. A positive current is delivered by the source, a negative one flows into it. sg13g2_buf_1 from the kit's netlist sits on its own VDD in the same deck. `benches/study/run.sh benches/study/standby.cir CORNER | grep -E '^(STANDBY|KIT)'`

| corner | A, A_N | from VDD | from PC | from PC_b | from A | from A_N | sg13g2_buf_1 from VDD, A = 0 and A = VDD |
|---|---|---|---|---|---|---|---|
| tt | 0, 0 | 11.3 pA | -0.1 pA | -6.3 pA | 0 | 0 | 90.2 pA, 69.7 pA |
| tt | VDD, 0 | 13.0 pA | -0.5 pA | -48.0 pA | 45.7 pA | 0 | |
| tt | VDD, VDD | 14.4 pA | -0.4 pA | -84.1 pA | 41.5 pA | 41.5 pA | |
| ss | 0, 0 | 0.79 nA | -0.18 nA | -0.53 nA | 0 | 0 | 0.52 nA, 0.45 nA |
| ss | VDD, 0 | 0.84 nA | -0.19 nA | -0.56 nA | 7.4 pA | 0 | |
| ss | VDD, VDD | 0.89 nA | -0.18 nA | -0.60 nA | 7.3 pA | 7.3 pA | |
| ff, 125 C | 0, 0 | 3.5 nA | -0.32 nA | -2.6 nA | 0 | 0 | 20.6 nA, 18.2 nA |
| ff, 125 C | VDD, 0 | 7.4 nA | -0.37 nA | -6.2 nA | 0.63 nA | 0 | |
| ff, 125 C | VDD, VDD | 7.9 nA | -0.37 nA | -7.1 nA | 0.62 nA | 0.62 nA | |

A_N = VDD with A = 0 gives the same figures as the reverse. Every current is leakage. The held input makes no path through a boost PMOS into PC (R1), because the header and footer are off and Y and Y_N stay below 0.11 V in every state. The worst VDD current is below sg13g2_buf_1 at tt and ff 125 C, and 1.7 times sg13g2_buf_1 at ss, where the eleven-device cell drew 0.48 nA. The rise has two parts. HG is driven by no device in standby and settles at 28 mV at ss with GATEN at 1.0 um (97 mV and 1.28 nA with 0.3 um), and the header leaks more with its gate above VSS. The equaliser adds about 0.17 nA at ss (1.11 nA with GATEN at 0.3 um and a 0.3 um equaliser). The input that is held at VDD feeds gate leakage (up to 0.63 nA at ff 125 C), which its driver supplies.

## Charge per cycle

cycle.cir meters the cell under test on its own PC, PC_b and VDD sources. A cycle runs from the falling PC crossing before its evaluation to the one after its boost, and the charge of each supply is the integral of the positive part of the current that it delivers. The pattern 0 0 1 1 1 0 0 1 0 1 1 0 gives nine checked cycles with every transition. sg13g2_buf_1 gets the same bits as full-swing data with 1 ps edges and the same load, and its VDD charge is taken over the period around each edge. The deck uses gear integration, because trapezoidal ringing at the kit buffer's sharp edge adds several fC to its positive part. `DUT=NETLIST benches/study/run.sh benches/study/cycle.cir CORNER | grep -E '^(CYCLE|SPREAD|MEAN)'`, where NETLIST is the study copy (the default), the drawn cell as `signoff extract signoff/el_cells.toml el_bbl_buf_x1` writes it, or that netlist with the new devices added by variant.tcl (no wiring on them).

Mean charge per transition (fC):

| netlist | corner | transition | PC | PC_b | VDD | all three |
|---|---|---|---|---|---|---|
| study copy | tt | 0->0 | 24.19 | 20.63 | 7.44 | 52.25 |
| study copy | tt | 0->1 | 23.70 | 20.83 | 7.72 | 52.25 |
| study copy | tt | 1->0 | 24.12 | 20.68 | 7.83 | 52.63 |
| study copy | tt | 1->1 | 23.79 | 20.79 | 7.42 | 52.00 |
| study copy | ss | 0->0 | 17.80 | 15.12 | 1.79 | 34.71 |
| study copy | ss | 0->1 | 17.83 | 15.54 | 1.79 | 35.16 |
| study copy | ss | 1->0 | 18.21 | 15.37 | 1.77 | 35.35 |
| study copy | ss | 1->1 | 17.60 | 15.40 | 1.70 | 34.69 |
| drawn eleven-device cell, extracted | tt | 0->0 | 22.04 | 30.31 | 7.46 | 59.81 |
| drawn eleven-device cell, extracted | tt | 0->1 | 22.07 | 24.60 | 11.63 | 58.30 |
| drawn eleven-device cell, extracted | tt | 1->0 | 22.16 | 24.58 | 11.86 | 58.60 |
| drawn eleven-device cell, extracted | tt | 1->1 | 22.03 | 30.29 | 7.37 | 59.68 |
| drawn eleven-device cell, extracted | ss | 0->0 | 15.07 | 25.48 | 2.03 | 42.57 |
| drawn eleven-device cell, extracted | ss | 0->1 | 17.28 | 21.07 | 4.52 | 42.87 |
| drawn eleven-device cell, extracted | ss | 1->0 | 17.36 | 20.97 | 4.62 | 42.96 |
| drawn eleven-device cell, extracted | ss | 1->1 | 15.03 | 25.47 | 2.05 | 42.55 |
| drawn eleven-device cell, extracted | ff, 125 C | 0->0 | 29.28 | 42.79 | 15.00 | 87.07 |
| drawn eleven-device cell, extracted | ff, 125 C | 0->1 | 29.27 | 35.48 | 17.82 | 82.58 |
| drawn eleven-device cell, extracted | ff, 125 C | 1->0 | 29.45 | 35.46 | 18.15 | 83.06 |
| drawn eleven-device cell, extracted | ff, 125 C | 1->1 | 29.22 | 42.78 | 14.82 | 86.82 |
| extracted, devices added | tt | 0->0 | 26.90 | 26.43 | 7.70 | 61.03 |
| extracted, devices added | tt | 0->1 | 26.70 | 26.54 | 7.90 | 61.15 |
| extracted, devices added | tt | 1->0 | 26.75 | 26.52 | 7.93 | 61.20 |
| extracted, devices added | tt | 1->1 | 26.89 | 26.35 | 7.66 | 60.90 |
| extracted, devices added | ss | 0->0 | 19.57 | 19.99 | 2.31 | 41.87 |
| extracted, devices added | ss | 0->1 | 19.64 | 20.23 | 2.30 | 42.17 |
| extracted, devices added | ss | 1->0 | 19.59 | 20.12 | 2.33 | 42.04 |
| extracted, devices added | ss | 1->1 | 19.55 | 19.97 | 2.32 | 41.85 |
| extracted, devices added | ff, 125 C | 0->0 | 33.98 | 33.52 | 15.34 | 82.84 |
| extracted, devices added | ff, 125 C | 0->1 | 33.90 | 33.18 | 15.50 | 82.58 |
| extracted, devices added | ff, 125 C | 1->0 | 34.07 | 33.27 | 15.49 | 82.84 |
| extracted, devices added | ff, 125 C | 1->1 | 33.91 | 33.22 | 15.39 | 82.51 |

Spread, the largest less the smallest over all nine cycles (fC), and the worst of the four over the spread of sg13g2_buf_1's VDD charge:

| netlist | corner | PC | PC_b | VDD | all three | sg13g2_buf_1 | worst ratio |
|---|---|---|---|---|---|---|---|
| study copy | tt | 0.50 | 0.45 | 0.42 | 0.94 | 13.29 | 0.071 |
| study copy | ss | 0.64 | 0.61 | 0.10 | 1.08 | 11.74 | 0.092 |
| study copy | ff, -40 C | 0.54 | 0.25 | 0.34 | 0.51 | 14.94 | 0.036 |
| study copy | ff, 125 C | 1.10 | 0.46 | 0.34 | 0.78 | 14.93 | 0.074 |
| drawn eleven-device cell, extracted | tt | 0.16 | 6.18 | 4.50 | 1.90 | 13.29 | 0.465 |
| drawn eleven-device cell, extracted | ss | 2.37 | 4.88 | 2.62 | 0.71 | 11.74 | 0.416 |
| drawn eleven-device cell, extracted | ff, 125 C | 0.92 | 7.52 | 3.46 | 5.18 | 14.93 | 0.504 |
| extracted, devices added | tt | 0.27 | 0.64 | 0.28 | 0.68 | 13.29 | 0.051 |
| extracted, devices added | ss | 0.12 | 0.56 | 0.05 | 0.64 | 11.74 | 0.054 |
| extracted, devices added | ff, 125 C | 0.83 | 0.47 | 0.18 | 0.55 | 14.93 | 0.055 |

In the eleven-device cell the charge depended on whether the value changed: VDD gave about 4 fC more and PC_b about 4 fC less on a change, and the ratios reached 0.125 for PC and 0.197 for the sum. With the equaliser and the gate driver no supply keeps a change-or-repeat term above 0.3 fC. In the study copy PC still follows the value itself by about 0.4 fC at tt (23.7 fC for a one, 24.1 fC for a zero), which comes from the equaliser written with ng=2 and is smaller in the extracted cell, whose equaliser fingers are opposed. The sum over the three supplies is now the largest spread at tt and ss, because the small terms of each supply add. pc_charge_buf, the specification's bench on the buffer with every transition of real drivers, gives the signoff figures (stretch rows, section Ring bench).

## Boost path and isolation devices

While a cell is boosted, its driver evaluates the next bit, so both of the cell's inputs sit between the rails. Current can then flow from PC through the boost PMOS, the high output, the evaluation devices and the low output into PC_b (review S1). boost_path.cir measures it in two chains, one of el_bbl_buf_x1 throughout and one in which every stage has one NMOS of w_isolation, gated by PC_b, between each output and its two evaluation devices. The transient current at the outputs also charges the junctions of the evaluation stage, so the deck sets a static copy of each evaluation stage (header, footer, evaluation and isolation devices) to the voltages of the transient at every 1/64 period and reads the current that it delivers into the low output. The window is the middle of the boost, with PC above 3/4 VDD, where header, footer and bridge are off. `benches/study/run.sh benches/study/boost_path.cir CORNER | grep ^BOOST`

The chain of el_bbl_buf_x1 now uses the fourteen-device study copy. The isolated chain and the static copies are still built from the eleven-device topology inside the deck, with the header and footer on PC_b. In the window both are off in either topology, so the static copy still reads the path, but the isolated chain is no longer a variant of the present cell.

| corner | path peak, data repeats / changes (uA) | path charge in the window, repeats / changes (fC) | swing at boost top (V) | PC charge per boost (fC) | evaluated difference, smallest (mV) |
|---|---|---|---|---|---|
| tt | 14.7 to 16.1 / 13.7 to 14.9 | 1.75 to 1.96 / 1.58 to 1.74 | 1.15 to 1.16 | 18.7 to 19.2 | 333 |
| ss | 7.0 to 8.2 / 6.4 to 7.4 | 1.16 to 1.39 / 1.11 to 1.30 | 1.03 | 13.4 to 14.1 | 351 |
| ff, -40 C | 19.1 to 20.5 / 18.5 to 19.6 | 1.79 to 1.96 / 1.61 to 1.75 | 1.30 to 1.31 | 23.1 to 23.6 | 332 |
| ff, 125 C | 35.4 to 36.6 / 33.4 to 34.6 | 5.28 to 5.48 / 4.94 to 5.17 | 1.27 to 1.28 | 25.6 to 26.7 | 373 |

In the deck of commit 273b105 the eleven-device cell drew at most 1.24 uA at tt, 0.94 uA at ss, 3.0 uA at ff -40 C and 3.6 uA at ff 125 C, and at most 0.19 fC a boost, so the peak path current is now 7 (ff, -40 C) to 13 (tt) times larger. The table above was run again on commit 1df1579 and gave the same figures. The driver's header opens fully on its own HG while the cell under test boosts, so the driver's evaluated levels, which are the cell's inputs, sit higher and turn the cell's evaluation devices further on. The path charge differs by 0.2 to 0.5 fC between a repeat and a change of the driver's next bit, and the cycle spreads of Charge per cycle include it. We still add no isolation devices, because those spreads stay below a tenth of sg13g2_buf_1's at every corner, while isolation costs evaluated difference and two devices.

For the eleven-device cell, the evaluated difference at ss with narrower isolation devices was:

| w_isolation | command | smallest evaluated difference (mV) |
|---|---|---|
| none | `benches/study/run.sh benches/study/boost_path.cir ss` (gated columns) | 279 |
| 1.9 um | `benches/study/run.sh benches/study/boost_path.cir ss` | 229 |
| 1.0 um | `benches/study/run.sh benches/study/boost_path.cir ss w_isolation=1.0u` | 199 |
| 0.5 um, as in the probe | `benches/study/run.sh benches/study/boost_path.cir ss w_isolation=0.5u` | 162 |

For that cell we concluded:

- The path is real but small with real driver levels: at most 0.94 uA at ss and 3.6 uA at ff 125 C, and 0.19 fC per boost at most.
- Its data dependence is whether the driver's next bit differs from the held one, 0.13 fC at ss. That is a tenth of the cell's own PC spread at ss (1.47 fC), and the buffer's two pull paths are mirror images, so the value itself does not matter.
- The droop that it causes is at most 20 mV of swing at ss against the isolated cell.
- Isolation costs 50 mV of evaluated difference at ss with the widest single finger (1.9 um), and more with narrower devices, 0.5 um falls below 200 mV. It adds two devices and 3.8 um of NMOS width to the 10.5 um that the cell has. Their gates are on PC_b, which already crosses the axis on poly, so they add no Metal1 crossing.

The mux has a second path through its selects, which this deck has not measured (Study of el_bbl_mux2_x1, section Open points).

## Restart from standby

restart.cir runs four periods, stops with PC at its trough (P stages evaluating), lets PC_b fall to its trough and holds both low for `standby` periods. It then restarts with PC rising first at `go`, or with PC_b rising first half a period later and PC a period after `go`, which keeps the boost tops on the same grid. The ring is as in bbl_chain, and the chain of four is fed by an ideal N-phase source (1 1 0 0 repeating) that follows PC_b. `benches/study/run.sh benches/study/restart.cir CORNER pc_first=1 standby=10 | grep ^TOPS`

| corner | first clock | standby | what the ring holds after restart | chain tops wrong or below VDD/2, counting tops of a clock that has restarted |
|---|---|---|---|---|
| tt | PC | 20 ns | the pattern from before the stop, resumed | 6 |
| tt | PC_b | 20 ns | the pattern from before the stop, N stages repeat their last value once | 1 |
| ss | PC | 20 ns | as tt, PC first | 6 |
| ss | PC_b | 20 ns | as tt, PC_b first | 1 |
| ss | PC | 1 us | as tt, PC first | 0 |
| ss | PC_b | 1 us | as tt, PC_b first | 3 |
| ff, 125 C | PC | 1 us | the pattern from before the stop, shifted by one value | 2 |
| ff, 125 C | PC_b | 1 us | as tt, PC_b first | 1 |

The eleven-device cell gave the same counts, except 1 at ss with PC first after 1 us, and at ff 125 C its ring came back with a different pattern.

In both orders the first stage of the chain carries the source's data from its top at `go` + 1.5 periods and the fourth from `go` + 3 periods, so every stage carries an input-defined value after three periods. Before that a stage boosts what it evaluated before the stop, what it evaluates from such a stage, or an undefined level. The ring shows that the evaluated difference left on the stages that were evaluating at the stop survives 1 us of standby at ss and comes back as data. The datasheet should therefore treat the first three periods after a restart as invalid and not count on standby to clear the data.

## Layout

The drawn cell and cells/el_bbl_buf_x1.sch are still the eleven-device buffer of commit d8a88e9, and every signoff figure of el_bbl_buf_x1 is for that cell. The synthesiser does not yet route the fourteen-device netlist. Its column search puts the boost pair on the axis, and that column leaves room for four Metal1 rows between its contact straps, while seven nets (Y, Y_N, PC, PC_b, HG, VE and VF) must cross the axis. A trial router that jogged trunks between rows on Metal2, with a placement that split N and P columns, routed seven of nine nets and stopped at Y. It is not in the repository. The fourteen-device netlist is a routing case of the unit tests that the router must route, and it stands on signoff/pending as synth:miss:buf_gated. Until it routes, the study copy holds the design, and the extracted figures above come from the drawn cell with the new devices added by variant.tcl, without their wiring.

## How the widths were chosen

The widths of the eleven devices were chosen before the equaliser and the gate driver were added, and the table below is from that cell. The new devices were sized in History independence and left the other widths as they were. Each row changes the eleven-device cell as shown. The ring gives the evaluated difference and swing, and cycle.cir the spreads (largest less smallest over the nine cycles).

| change | ss diff (mV) | ss swing (V) | tt diff (mV) | tt swing (V) | PC spread ss, tt (fC) | all-three spread ss, tt (fC) |
|---|---|---|---|---|---|---|
| none, chosen | 278 | 1.031 | 249 | 1.178 | 1.47, 0.14 | 1.25, 0.29 |
| l_bridge=0.6u | 235 | 1.022 | 205 | 1.176 | 0.60, 0.12 | 2.14, 1.31 |
| w_boostn=0.5u | 267 | 1.040 | 237 | 1.180 | 0.43, 0.13 | 2.97, 1.98 |
| w_boostn=1.2u | 281 | 1.025 | 253 | 1.176 | 2.05, 0.21 | 0.64, 1.21 |
| w_boostp=0.7u | 279 | 0.992 | 250 | 1.161 | 2.24, 0.26 | 0.62, 1.02 |
| w_pullup=0.8u | 251 | 1.037 | 227 | 1.182 | 1.30, 0.30 | 1.33, 0.33 |
| w_header=2.0u | 269 | 1.031 | 238 | 1.178 | 1.54, 0.20 | 1.11, 0.24 |
| w_pulldown=0.5u | 273 | 1.041 | 238 | 1.180 | 1.47, 0.26 | 1.74, 0.76 |
| every device 0.5 um, bridge l=0.13u, as in the probes | 90 | 0.808 | 82 | 1.151 | 0.23, 0.19 | 0.60, 0.67 |

The commands are `benches/study/run.sh benches/bbl_chain.sp CORNER CHANGE` and `benches/study/run.sh benches/study/cycle.cir CORNER CHANGE | grep ^CYCLE`, for example with `w_boostn=0.5u`.

- The untuned cell evaluates 90 mV at ss. A weak bridge (minimum width, long gate), a wide header and wide pull-ups raise the evaluated difference, because the bridge then drops a larger part of the evaluation current.
- The boost PMOS sets the swing. Below 0.9 um the swing at ss falls, and above it the evaluated difference falls, because the PMOS drains the high output into PC while PC is low.
- The boost NMOS moves charge between PC and the PC_b and VDD pair. 1.0 um keeps both spread ratios near 0.1 at ss.
- The pull-downs matter little once the bridge is weak, so they stay moderate.

Before the final runs we searched widths at random with the cell under test driven by an N stage that was fed directly from an ideal source. That driver swung higher than a real one, and for one set of widths it gave 260 mV at ss where the ring gave 168 mV. We therefore added the P stage in front of the driver in cycle.cir and boost_path.cir and chose the widths from the ring.

## Open points

- The drawn cell is the eleven-device buffer, and chain_eval_diff waits for the fourteen-device cell (sections Layout and Ring bench).
- ss at -40 C is the weak corner of the gate driver (review G2). GATEP was widened for the mux's HG wiring (Study of el_bbl_mux2_x1, section Changes to the schematic), and the buffer's study copy keeps the old size.
- The gate driver costs frequency margin (section Highest PC frequency).
- The boost path is stronger than in the eleven-device cell (section Boost path and isolation devices). The buffer's cycle spreads include it.
- The restart runs and the charge runs use perfectly matched cells. Mismatch was simulated for the offset and in signoff's ring only.

## Sign-off model

cells/el_bbl_buf_x1.v models the buffer as the evaluation latch of the second review (Probes for the second review, case 3): q follows A while PC is low, PC_b is high and A differs from A_N, and Y = PC & q, Y_N = PC & !q. We ran `signoff run signoff/el_cells.toml --only logic` on the drawn cell with these settings in its `[[cell]]` entry:

| setting | value | why |
|---|---|---|
| legal | `A ^ A_N` | a dual-rail input pair is always complementary |
| vectors | evaluate with A=1, boost, evaluate with A=0, boost, evaluate with A=1, boost, evaluate again, boost | each evaluation step is marked `?`, because the outputs sit between the rails then |

signoff compared Y and Y_N on the four boost steps at tt and ss and found them in agreement with the model, with no `levels` or `bias` setting. It did not judge the evaluation steps, and it never drives both rails of A low, so it does not test the latch's hold during evaluation, which the real gate does not have either: its outputs are evaluated anew in every cycle.

The drawn cell uses the widths above. Header, footer and bridge keep ng=2, one finger a side.
