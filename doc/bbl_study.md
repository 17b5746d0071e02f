# Sizing of el_bbl_buf_x1

el_bbl_buf_x1 keeps the eleven devices of the architecture: a header and a footer gated by PC_b, two NMOS pull-ups and two NMOS pull-downs, a bridge gated by PC_b, and a boost stage of two PMOS with sources on PC and two NMOS with sources on PC_b. We chose the widths below from transient runs of real BBL stages at 500 MHz and kept no isolation devices. Every length is 0.13 um except the bridge.

| device | type | w total (um) | l (um) | ng | finger w (um) |
|---|---|---|---|---|---|
| header | sg13_lv_nmos | 2.80 | 0.13 | 2 | 1.40 |
| footer | sg13_lv_nmos | 1.10 | 0.13 | 2 | 0.55 |
| pull-up, true and false | sg13_lv_nmos | 1.20 | 0.13 | 1 | 1.20 |
| pull-down, true and false | sg13_lv_nmos | 0.95 | 0.13 | 1 | 0.95 |
| bridge | sg13_lv_nmos | 0.30 | 1.00 | 2 | 0.15 |
| boost p, true and false | sg13_lv_pmos | 0.90 | 0.13 | 1 | 0.90 |
| boost n, true and false | sg13_lv_nmos | 1.00 | 0.13 | 1 | 1.00 |

Header, footer and bridge map onto themselves in the mirror, so they are written with ng=2 and each finger goes to one side. The bridge is at the minimum finger width and its length does the weakening. Its 1.0 um gate is longer than any other in the library and widens its column, which the layout must allow for.

The margins that remain at 500 MHz, all from the ring of four real stages in benches/bbl_chain.sp, are:

| corner | evaluated difference (mV), target 200 | boosted swing (V) | highest PC frequency that latches | standby current from VDD, worst input state |
|---|---|---|---|---|
| tt, 1.2 V, 25 C | 249 | 1.178 | 2.10 GHz | 10.7 pA |
| ss, 1.08 V, 125 C | 278 | 1.031 | 1.20 GHz | 0.48 nA |
| ff, 1.32 V, -40 C | 244 | 1.308 | 3.45 GHz | not run |
| ff, 1.32 V, 125 C | 335 | 1.307 | 3.55 GHz | 7.3 nA |

## Set-up

The study copy of the cell is benches/study/el_bbl_buf_x1.sp. It holds the subcircuit `el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS` with its widths as `.param` lines (w_header, w_footer, w_pullup, w_pulldown, w_bridge, l_bridge, w_boostp, w_boostn, l_eval), set to the chosen values. Its device names are those of the schematic (XHEADER, XFOOTER, XUP, XDOWN, XUP_N, XDOWN_N, XBRIDGE, XBOOSTP, XBOOSTN and their _N images), which LVS and extraction reports also show.

| deck | what it holds | printed lines |
|---|---|---|
| benches/bbl_chain.sp | ring of four stages, P, N, P, N | `name = number` figures |
| benches/study/cycle.cir | ideal source, P stage, N driver, cell under test on its own supplies, N receiver, and sg13g2_buf_1 on the same data | `CYCLE` per cycle |
| benches/study/standby.cir | cell in standby in four input states, sg13g2_buf_1 beside it | `STANDBY`, `KIT` |
| benches/study/boost_path.cir | the chain of cycle.cir twice, once with el_bbl_buf_x1 and once with isolation devices in every stage, and a quasi-static copy of each evaluation stage | `BOOST` per cycle |
| benches/study/restart.cir | the ring, and a chain of four fed by an ideal source, stopped and restarted | `TOPS` per boost top |

benches/study/run.sh runs one deck at one corner in a fresh `mktemp -d` folder with the PDK's .spiceinit, `OMP_NUM_THREADS=1` and `PDK=ihp-sg13g2`. The folder is removed at the end unless KEEP_RUN=1 is set, and PDK_ROOT defaults to the Makefile's. It appends the corner's `.lib cornerMOSlv.lib`, `.temp` and `.param vdd` and any `NAME=VALUE` given after the corner, so every command below runs from the repository root as written. Corner names are tt, ss, ff_cold and ff_hot.

    benches/study/run.sh benches/bbl_chain.sp ss
    benches/study/run.sh benches/study/cycle.cir tt w_bridge=0.4u | grep ^CYCLE

The conditions of every run are:

- PC is `SIN(vdd/2 vdd/2 freq 0 0 -90)` and PC_b the same with a phase of +90 degrees, so both swing from 0 to VDD, PC starts at its trough and P stages evaluate around every multiple of the period. freq is 500 MHz unless stated.
- Every output carries 4.5 fF plus the input of the next stage. The last stage of a chain has the 4.5 fF only.
- Every cell under test is driven by a real el_bbl_buf_x1 of the opposite phase, which is itself driven by a real stage (the ring) or by a real P stage fed from an ideal source (cycle.cir and boost_path.cir).
- The evaluated difference is Y - Y_N, in the sense of the data, at the moment the stage's PC pin rises through its PC_b pin. Before it the evaluation stage is still on, and after it the boost amplifies the difference.
- The boosted swing is the high output less the low output at the top of the stage's PC pin. A stage latches correctly when that swing has the sense of the data and is at least VDD/2.

## Evaluation and boost

The ring loads a one into both N stages with `.ic` and crosses the rails from the last stage back to the first, so each stage sees 1 1 0 0 repeating and every transition occurs. It checks both stages at every boost top for 16 periods and leaves out the first two periods, which settle from the released clamp (56 checks).

| corner | command | wrong_bits | min_eval_diff_mV | min_swing_V | max_eval_level_V |
|---|---|---|---|---|---|
| tt | `benches/study/run.sh benches/bbl_chain.sp tt` | 0 | 249.2 | 1.178 | 0.966 |
| ss | `benches/study/run.sh benches/bbl_chain.sp ss` | 0 | 278.2 | 1.031 | 0.883 |
| ff, -40 C | `benches/study/run.sh benches/bbl_chain.sp ff_cold` | 0 | 244.0 | 1.308 | 1.020 |
| ff, 125 C | `benches/study/run.sh benches/bbl_chain.sp ff_hot` | 0 | 334.9 | 1.307 | 0.931 |

cycle.cir gives the same figures for one cell, split by transition, with the levels at the end of the boost (`benches/study/run.sh benches/study/cycle.cir CORNER | grep ^CYCLE`).

| corner | evaluated difference, data changes (mV) | evaluated difference, data repeats (mV) | high output at boost top (V) | low output at boost top (mV) |
|---|---|---|---|---|
| tt | 250 | 248 to 249 | 1.180 to 1.187 | -1.1 to 2.8 |
| ss | 278 | 317 to 319 | 1.026 to 1.039 | -1.2 to 1.8 |
| ff, -40 C | 243 | 242 to 243 | 1.315 to 1.317 | 1.4 to 4.7 |
| ff, 125 C | 333 to 336 | 334 to 336 | 1.312 to 1.314 | 2.6 to 3.6 |

Note that the outputs do not return to VSS while PC is low. The high output follows PC down only until it is about a threshold above the low output, which the boost NMOS lifts with PC_b, and it stays near 0.9 V until the next evaluation pulls it down. max_eval_level_V is the highest output level seen while the stage's PC pin is below VDD/2, and it includes this tail. At ss it is 0.88 V, well above the 0.58 V of the untuned probe in the architecture, and the converter's trip points must sit above it. At ss the tail also helps a repeated value, which is why the repeat cases evaluate 40 mV more.

## Highest PC frequency

We swept freq in the ring in steps of 50 MHz near the edge. The last passing and first failing frequencies are:

| corner | command of the last pass | wrong_bits | min_eval_diff_mV | min_swing_V | first failing frequency, wrong_bits |
|---|---|---|---|---|---|
| tt | `benches/study/run.sh benches/bbl_chain.sp tt freq=2.1e9` | 0 | 258.4 | 0.698 | 2.15 GHz, 43 |
| ss | `benches/study/run.sh benches/bbl_chain.sp ss freq=1.2e9` | 0 | 281.8 | 0.751 | 1.25 GHz, 26 |
| ff, -40 C | `benches/study/run.sh benches/bbl_chain.sp ff_cold freq=3.45e9` | 0 | 269.8 | 0.729 | 3.5 GHz, 24 |
| ff, 125 C | `benches/study/run.sh benches/bbl_chain.sp ff_hot freq=3.55e9` | 0 | 260.3 | 0.682 | 3.6 GHz, 28 |

Near the limit the boost no longer reaches the top of PC, and the swing falls below VDD/2 before the evaluated difference drops. At 500 MHz and ss the cell has a factor of 2.4 in frequency, 78 mV above the 200 mV target and 0.49 V of swing above VDD/2.

## Ring bench

benches/bbl_chain.sp is the ring above, written for signoff. It has a title line, instantiates el_bbl_buf_x1 by name, feeds everything from {vdd}, sets no temperature, and prints `checked_bits`, `wrong_bits`, `min_eval_diff_mV`, `min_swing_V` and `max_eval_level_V`. Its `.param vdd=1.2` is a default that signoff's own line overrides. For standalone runs it includes the study copy of the cell from benches/study/el_bbl_buf_x1.sp, and signoff drops that subcircuit once el_bbl_buf_x1 is in the library, so the schematic must keep the port order A A_N PC PC_b Y Y_N VDD VSS. The converter el_cvt_tbuf_x1 is not built, so the ring has no converter and no figure for Z.

We propose these signoff rows at tt and ss, following S4: wrong_bits at most 0, min_eval_diff_mV at least 200, and min_swing_V at least 0.9 (1.031 V measured at ss).

## Standby

PC and PC_b are held at VSS with VDD on, and each input is held at VSS or VDD. A positive current is delivered by the source, a negative one flows into it. sg13g2_buf_1 from the kit's netlist sits on its own VDD in the same deck. `benches/study/run.sh benches/study/standby.cir CORNER | grep -E '^(STANDBY|KIT)'`

| corner | A, A_N | from VDD | from PC | from PC_b | from A | from A_N | sg13g2_buf_1 from VDD, A = 0 and A = VDD |
|---|---|---|---|---|---|---|---|
| tt | 0, 0 | 10.7 pA | -0.1 pA | -9.2 pA | 0 | 0 | 90.2 pA, 69.7 pA |
| tt | VDD, 0 | 9.1 pA | -0.4 pA | -50.3 pA | 45.8 pA | 0 | |
| tt | VDD, VDD | 9.1 pA | -0.3 pA | -86.5 pA | 41.5 pA | 41.5 pA | |
| ss | 0, 0 | 0.39 nA | -0.18 nA | -0.18 nA | 0 | 0 | 0.52 nA, 0.45 nA |
| ss | VDD, 0 | 0.46 nA | -0.18 nA | -0.25 nA | 8.8 pA | 0 | |
| ss | VDD, VDD | 0.48 nA | -0.18 nA | -0.27 nA | 8.6 pA | 8.6 pA | |
| ff, 125 C | 0, 0 | 3.0 nA | -0.31 nA | -2.2 nA | 0 | 0 | 20.6 nA, 18.2 nA |
| ff, 125 C | VDD, 0 | 6.8 nA | -0.36 nA | -5.8 nA | 0.63 nA | 0 | |
| ff, 125 C | VDD, VDD | 7.3 nA | -0.36 nA | -6.7 nA | 0.62 nA | 0.62 nA | |

A_N = VDD with A = 0 gives the same figures as the reverse. Every current is leakage. The held input makes no path through a boost PMOS into PC (R1), because the header and footer are off and Y and Y_N stay below 80 mV in every state. The worst VDD current is below sg13g2_buf_1 at tt and ff 125 C and equal to it within 10% at ss. The input that is held at VDD feeds gate leakage (up to 0.63 nA at ff 125 C), which its driver supplies.

## Charge per cycle

cycle.cir meters the cell under test on its own PC, PC_b and VDD sources. A cycle runs from the falling PC crossing before its evaluation to the one after its boost, and the charge of each supply is the integral of the positive part of the current that it delivers. The pattern 0 0 1 1 1 0 0 1 0 1 1 0 gives nine checked cycles with every transition. sg13g2_buf_1 gets the same bits as full-swing data with 1 ps edges and the same load, and its VDD charge is taken over the period around each edge. The deck uses gear integration, because trapezoidal ringing at the kit buffer's sharp edge adds several fC to its positive part. `benches/study/run.sh benches/study/cycle.cir CORNER | grep ^CYCLE`

Mean charge per transition (fC):

| corner | transition | PC | PC_b | VDD | all three |
|---|---|---|---|---|---|
| tt | 0->0 | 19.12 | 21.97 | 6.81 | 47.90 |
| tt | 0->1 | 19.06 | 17.92 | 10.92 | 47.90 |
| tt | 1->0 | 19.12 | 17.86 | 10.93 | 47.91 |
| tt | 1->1 | 19.05 | 22.07 | 6.82 | 47.94 |
| ss | 0->0 | 14.36 | 18.77 | 0.92 | 34.04 |
| ss | 0->1 | 15.62 | 15.42 | 4.00 | 35.04 |
| ss | 1->0 | 15.67 | 15.30 | 4.01 | 34.99 |
| ss | 1->1 | 14.31 | 18.94 | 0.92 | 34.17 |

Spread, the largest less the smallest over all nine cycles (fC), and its ratio to the spread of sg13g2_buf_1's VDD charge:

| corner | PC | PC_b | VDD | all three | sg13g2_buf_1 | PC ratio | all-three ratio |
|---|---|---|---|---|---|---|---|
| tt | 0.14 | 4.57 | 4.18 | 0.29 | 13.29 | 0.011 | 0.022 |
| ss | 1.47 | 4.35 | 3.12 | 1.25 | 11.74 | 0.125 | 0.106 |
| ff, -40 C | 0.37 | 4.75 | 4.21 | 0.78 | 14.94 | 0.025 | 0.052 |
| ff, 125 C | 0.84 | 6.22 | 3.51 | 2.94 | 14.93 | 0.056 | 0.197 |

The charge depends on whether the value changes, not on the value. When it changes, the header must charge the new high output from its low level, so VDD gives about 4 fC more and PC_b about 4 fC less. That is the recover tail described above, which leaves the old high output near 0.9 V. At tt the two cancel in the sum to 0.29 fC. At ss PC also differs by 1.3 fC between change and repeat, and both ratios are just above 0.1. For el_bbl_mux2_x1, whose locked limit is 0.1 at tt and ss, this means that ss is the binding corner. The widths trade the two ratios against each other through the boost NMOS, and none of the variants in the last section meets 0.1 for both at ss.

## Boost path and isolation devices

While a cell is boosted, its driver evaluates the next bit, so both of the cell's inputs sit between the rails. Current can then flow from PC through the boost PMOS, the high output, the evaluation devices and the low output into PC_b (review S1). boost_path.cir measures it in two chains, one of el_bbl_buf_x1 throughout and one in which every stage has one NMOS of w_isolation, gated by PC_b, between each output and its two evaluation devices. The transient current at the outputs also charges the junctions of the evaluation stage, so the deck sets a static copy of each evaluation stage (header, footer, evaluation and isolation devices) to the voltages of the transient at every 1/64 period and reads the current that it delivers into the low output. The window is the middle of the boost, with PC above 3/4 VDD, where header, footer and bridge are off. `benches/study/run.sh benches/study/boost_path.cir CORNER | grep ^BOOST`

| corner | path peak, data repeats / changes (uA) | path charge in the window, repeats / changes (fC) | swing at boost top (V) | PC charge per boost (fC) | evaluated difference, smallest (mV) |
|---|---|---|---|---|---|
| tt, no isolation | 1.05 to 1.07 / 1.22 to 1.24 | 0.054 / 0.137 to 0.141 | 1.178 to 1.187 | 17.39 to 17.61 | 249 |
| tt, isolation 1.9 um | below 1.5 nA | below 0.0002 | 1.184 to 1.188 | 15.37 to 15.53 | 208 |
| ss, no isolation | 0.61 to 0.71 / 0.81 to 0.94 | 0.064 to 0.077 / 0.161 to 0.192 | 1.024 to 1.039 | 13.06 to 14.25 | 279 |
| ss, isolation 1.9 um | below 12.5 nA | below 0.0004 | 1.043 to 1.050 | 12.14 to 12.95 | 229 |
| ff, -40 C, no isolation | 1.11 to 1.16 / 2.90 to 3.02 | 0.019 to 0.020 / 0.121 to 0.123 | 1.309 to 1.315 | 20.44 to 20.96 | 244 |
| ff, -40 C, isolation 1.9 um | below 3 pA | below 0.0003 | 1.313 to 1.315 | 18.14 to 18.22 | 206 |
| ff, 125 C, no isolation | 0.08 / 3.60 to 3.63 | -0.035 / 0.104 to 0.105 | 1.308 to 1.312 | 19.60 to 20.45 | 335 |
| ff, 125 C, isolation 1.9 um | below 4 nA | below 0.025 in magnitude | 1.311 to 1.313 | 16.23 to 16.46 | 332 |

The evaluated difference at ss with narrower isolation devices:

| w_isolation | command | smallest evaluated difference (mV) |
|---|---|---|
| none | `benches/study/run.sh benches/study/boost_path.cir ss` (gated columns) | 279 |
| 1.9 um | `benches/study/run.sh benches/study/boost_path.cir ss` | 229 |
| 1.0 um | `benches/study/run.sh benches/study/boost_path.cir ss w_isolation=1.0u` | 199 |
| 0.5 um, as in the probe | `benches/study/run.sh benches/study/boost_path.cir ss w_isolation=0.5u` | 162 |

We do not add isolation devices to el_bbl_buf_x1.

- The path is real but small with real driver levels: at most 0.94 uA at ss and 3.6 uA at ff 125 C, and 0.19 fC per boost at most.
- Its data dependence is whether the driver's next bit differs from the held one, 0.13 fC at ss. That is a tenth of the cell's own PC spread at ss (1.47 fC), and the buffer's two pull paths are mirror images, so the value itself does not matter.
- The droop that it causes is at most 20 mV of swing at ss against the isolated cell.
- Isolation costs 50 mV of evaluated difference at ss with the widest single finger (1.9 um), and more with narrower devices, 0.5 um falls below 200 mV. It adds two devices and 3.8 um of NMOS width to the 10.5 um that the cell has. Their gates are on PC_b, which already crosses the axis on poly, so they add no Metal1 crossing.

The mux is different, because a select pair between the rails opens a second path that depends on whether D1 and D0 agree (Probes for the second review, case 1), so its decision should be made with this deck's method on el_bbl_mux2_x1.

## Restart from standby

restart.cir runs four periods, stops with PC at its trough (P stages evaluating), lets PC_b fall to its trough and holds both low for `standby` periods. It then restarts with PC rising first at `go`, or with PC_b rising first half a period later and PC a period after `go`, which keeps the boost tops on the same grid. The ring is as in bbl_chain, and the chain of four is fed by an ideal N-phase source (1 1 0 0 repeating) that follows PC_b. `benches/study/run.sh benches/study/restart.cir CORNER pc_first=1 standby=10 | grep ^TOPS`

| corner | first clock | standby | what the ring holds after restart | chain tops wrong or below VDD/2, counting tops of a clock that has restarted |
|---|---|---|---|---|
| tt | PC | 20 ns | the pattern from before the stop, resumed | 6 |
| tt | PC_b | 20 ns | the pattern from before the stop, N stages repeat their last value once | 1 |
| ss | PC | 20 ns | the pattern from before the stop, resumed | 6 |
| ss | PC_b | 20 ns | as tt | 1 |
| ss | PC | 1 us | the old pattern, one stage below VDD/2 at its first top | 1 |
| ss | PC_b | 1 us | as tt | 3 |
| ff, 125 C | PC | 1 us | a different pattern | 2 |
| ff, 125 C | PC_b | 1 us | as tt | 1 |

In both orders the first stage of the chain carries the source's data from its top at `go` + 1.5 periods and the fourth from `go` + 3 periods, so every stage carries an input-defined value after three periods. Before that a stage boosts what it evaluated before the stop, what it evaluates from such a stage, or an undefined level. The ring shows that the evaluated difference left on the stages that were evaluating at the stop survives 1 us of standby at ss and comes back as data. The datasheet should therefore treat the first three periods after a restart as invalid and not count on standby to clear the data.

## How the widths were chosen

Each row changes the chosen cell as shown. The ring gives the evaluated difference and swing, and cycle.cir the spreads (largest less smallest over the nine cycles).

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

- Mismatch was not simulated. The restart runs use perfectly matched cells.
- The charge spread at ss is just above 0.1 of sg13g2_buf_1's spread for PC and for all three supplies together. It comes from the recover tail, which no width that we tried removes without losing the 200 mV.
- The highest evaluate-phase level (0.88 V at ss, 1.02 V at ff -40 C) is the figure that the converter must clear.

## Sign-off model

cells/el_bbl_buf_x1.v models the buffer as the evaluation latch of the second review (Probes for the second review, case 3): q follows A while PC is low, PC_b is high and A differs from A_N, and Y = PC & q, Y_N = PC & !q. We ran `signoff run signoff/el_cells.toml --only logic` on the drawn cell with these settings in its `[[cell]]` entry:

| setting | value | why |
|---|---|---|
| legal | `A ^ A_N` | a dual-rail input pair is always complementary |
| vectors | evaluate with A=1, boost, evaluate with A=0, boost, evaluate with A=1, boost, evaluate again, boost | each evaluation step is marked `?`, because the outputs sit between the rails then |

signoff compared Y and Y_N on the four boost steps at tt and ss and found them in agreement with the model, with no `levels` or `bias` setting. It did not judge the evaluation steps, and it never drives both rails of A low, so it does not test the latch's hold during evaluation, which the real gate does not have either: its outputs are evaluated anew in every cycle.

The drawn cell uses the widths above. Header, footer and bridge keep ng=2, one finger a side.
