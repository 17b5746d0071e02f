# CI budget

CI must end within 60 minutes on a two-core machine, of which we keep 15 minutes as margin. The two-core column binds, because a pool as wide as the core count runs four times as long on two cores as on eight.

## Measured

Each run was a fresh clone of main with an empty HOME, run as `HOME=<empty folder> CI=true bash .ci/run`, on 2026-12-19 on this machine (8 cores). The issue 8 runs, on 2026-12-20, also cleared the environment with `env -i` but for PATH, PDK_ROOT and PYTHON_EXE. The two-core run prefixed the command with `taskset -c 0,1`. The issue 9 runs went side by side on 2026-12-20, one under `taskset -c 0,1` and one under `taskset -c 2-7`, so its wider column is six cores, not eight. Both include `apt-get update`, whose time varies by several seconds from run to run. The issue 10 run, on 2026-12-20, was the two-core run alone, with cores 2 to 7 running other simulations, and its signoff run took 754 s in spec and 515 s in faults. The issue 11 run, on 2026-12-20, was a fresh clone beside the project's parent folder, so the lock check ran, under `taskset -c 0,1` with `env -i` but for PATH, PDK_ROOT and PYTHON_EXE, and with no other simulation running; its signoff run took 960 s in spec and 524 s in faults. The issue 16 run, on 2026-12-20, was set up as the issue 11 run, under `taskset -c 2,3` while a second clean clone of the same commit ran `make`, `make test`, `make pictures` and `make check` one after the other under `taskset -c 0,1` (times in the README, section State). Its signoff run took 813 s in spec and 447 s in faults, with seven planted faults against six. The issue 17 run, on 2026-12-21, was set up as the issue 11 run under `taskset -c 0,1`, while cores 4 to 7 ran a ring study for its first ten minutes. Its signoff run took 808 s in spec and 364 s in faults. The issue 26 run, on 2026-12-21, was set up as the issue 11 run under `taskset -c 0,1`, while cores 2 to 7 ran study simulations for parts of it. Its signoff run took 853 s in spec and 127 s in faults.

| landing | cells | 8 cores | 2 cores |
|---|---|---|---|
| el_tap, rule reader and template | 1 | 28 s | 34 s |
| el_inv_x1, CMOS synthesiser | 2 | 41 s | 46 s |
| mirror step, symmetry check, BBL study (no new drawn cell) | 2 | 42 s | 53 s |
| el_bbl_buf_x1 drawn, symmetry run in `make check` | 3 | 53 s | 76 s |
| router in its own file, stale-output and mirror tests (issue 8) | 3 | 96 s | 120 s |
| pc_charge and pc_charge_buf, bbl_chain with 40 mismatch samples at tt and ss, el_bbl_mux2_x1 schematic (issue 9) | 3 drawn, 1 schematic | 277 s on 6 cores | 399 s |
| el_bbl_mux2_x1 drawn, bbl_chain_mux with 40 mismatch samples at tt and ss, five more planted faults (issue 10) | 4 | not run | 1340 s |
| el_cvt_tbuf_x1 drawn, the converter on bbl_chain, bbl_restart with 10 mismatch samples at tt and ss, tbuf_cap, tests/converter.test (issue 11) | 5 | not run | 1572 s |
| one ring for every clocked cell, pc_charge at a 250th of a period, router cases with refusals, stale_lef fault (issue 16, 7c49d2c) | 5 | not run | 1427 s |
| decomposition figures in pc_charge, circuit study tools and their tests, no cell changed (issue 17, bf258bb) | 5 | not run | 1326 s |
| converter behind the mux (cvt_chain) with 40 mismatch samples at ss at 25, 0 and -40 C, series devices in the converter's latch (issue 26, a4f1c75) | 5 | not run | 1085 s |

Stages of the first two-core run, timed one by one in the same clone with `taskset -c 0,1`:

| stage | time |
|---|---|
| apt-get install of tcl8.6, tcllib, make, patch, rsync (already installed) | 3 s |
| `make` (netlist export, synthesis, site LEF) | 1 s |
| unit tests | 1 s |
| `signoff run` whole, with the one planted fault | 32 s |

The clone outside the project's parent folder has no locked copy beside it, so its lock check was N/A. CI runs with the copy beside it.

## Unit costs

Each figure is one run on one core (`taskset -c 0` or `-c 1`, `OMP_NUM_THREADS=1`), from the run folders that signoff writes, on 2026-12-20, with no other simulation on those cores.

| unit | time |
|---|---|
| one sample of bbl_ring (13 buffer stages, the mux and the converter, 24 periods), tt / ss | 17.1 s / 16.2 s |
| the same, transient and linearize only | 13.8 s |
| one sample of the former bbl_chain (4 buffer stages and the converter, 16 periods), tt | 4.1 s |
| one sample of the former bbl_chain_mux (13 buffer stages and the mux, 24 periods), tt | 11.9 s |
| one sample of bbl_restart, tt | 5.9 s |
| pc_charge, 64 cycles of the mux and sg13g2_mux2_1, tt, step of a 500th / a 250th of a period | 161.5 s / 81.8 s |
| pc_charge_buf, tt, the same two steps | 8.8 s / 5.5 s |
| one sample of cvt_chain (seven buffer stages, the mux and the converter, 70 periods), ss, on 2026-12-21 | 9.7 s |
| tbuf_cap, tt | 4.1 s |
| synthesis of el_bbl_mux2_x1 / el_bbl_buf_x1 / el_cvt_tbuf_x1 (`make build/mag/NAME.mag`) | 28.6 s / 1.2 s / 0.9 s |
| the unit tests of 1df1579 (`make test`, two cores) | 39.3 s |

A planted fault costs the rebuild of what its patch touches and the check that it names. For bridge_removed and false_rail_load that is the mux's synthesis and pc_charge at tt and ss, one after the other, since signoff runs each fault on one core. The ring's .control block, which checks every stage at every boost top in ngspice's interpreter, takes about 4.7 s of the 17.1 s. A loop of 1000 plain `let` statements on a loaded ring already takes about 0.5 s, so writing the checks as vector operations would save little.

## Time step

pc_charge measures charge by integrating the supply currents, so its step sets the accuracy of every spread. We ran the signoff decks of the extracted mux and buffer at tt and ss with steps of a 1000th, 500th, 250th, 125th and 64th of a period and compared the spreads with those at a 1000th (run folders of `signoff sim signoff/el_cells.toml pc_charge pc_charge_buf`, with the step edited in copies).

| largest change of any spread from a 1000th | 500th | 250th | 125th | 64th |
|---|---|---|---|---|
| mux, tt | 0.003 fC | 0.013 fC (kit) | 0.075 fC (kit) | 0.32 fC (kit) |
| mux, ss | 0.001 fC | 0.005 fC (vdd) | 0.009 fC (kit) | 0.032 fC (kit) |
| buffer, tt | not run | 0.007 fC (kit) | 0.047 fC (kit) | not run |
| buffer, ss | not run | 0.003 fC (kit) | 0.014 fC (supply) | not run |
| mux run time at tt | 161.5 s | 81.8 s | 37.8 s | 22.4 s |

We took a 250th, the largest step that keeps every spread within 0.05 fC of the finest run. 0.05 fC is 2.3% of the mux's PC limit at tt (a tenth of sg13g2_mux2_1's 21.5 fC spread). The ratios move by at most 0.0003.

The ring decks keep their step. Their maximum step is a 64th of a period, the grid on which they read every figure. A run of bbl_ring with a maximum step of a 128th moved the least evaluated difference by 0.8 mV at tt and 0.5 mV at ss (sample 1 and sample 2), and one with a 32nd moved it by 3.2 mV and 2.1 mV and the converter's setup margin by 10 ps at ss, against a 1% resolution of 2.7 mV on the 270 mV limit.

## Cuts in issue 16

- pc_charge and pc_charge_buf run with a step of a 250th of a period instead of a 500th (section Time step). pc_charge runs six times in CI, twice in spec and twice in each of the two charge faults.
- pc_charge ends a step after its last cycle, and the ring a sample after the last window of Z that it checks, instead of a period or more later.
- The buffer ring (bbl_chain) and the mux ring (bbl_chain_mux) are one ring, bbl_ring, with the converter on the stage that the buffer ring gave it. The rows and their 40 samples a corner are unchanged, and the chain rows judge the buffer stages while the chain_mux rows judge the mux stage. A sample of bbl_ring costs 17.1 s against 4.1 s and 11.9 s for the two rings, so the merge saves nothing today, because the converter's nodes shorten the time steps of the whole ring. It does mean that each cell still to come adds stages to one ring, driven by the stages that are already there, instead of a ring of its own with 80 samples.

The CI run of 7c49d2c took 1427 s on two cores, against 1572 s for b62dc2d and 1778 s for 1df1579, which changed only this note. spec took 813 s against 960 s, and faults 447 s against 524 s with the stale_lef fault added. The unit tests grew from 39 s to 108 s (`make test` on two cores), mostly for the router's refusal of bbl_xor2 and bbl_buf_gated (Synthesiser, section Routing).

## Plan

The whole library has 13 cells, the specification's list with el_fill1 and el_fill2 counted apart. The estimate below uses the unit costs above where a unit exists, and the architecture's figures where none does (characterisation and the block). It assumes that bbl_ring grows to about 20 stages with el_bbl_buf_x2, el_bbl_mux2_x2, el_bbl_mux4_x1 and el_tbuf_x2, at the cost per stage of today's ring, that el_bbl_mux2_x2 and el_bbl_mux4_x1 each get a pc_charge of 64 cycles at about the mux2's cost and twice it, and that the specification's faults come to about ten, two of them charge faults.

| stage | core-seconds | 2 cores |
|---|---|---|
| tool install and unit tests, with the router's refusal cases | 200 | 1.7 min |
| netlist export and synthesis of 13 cells | 150 | 1.3 min |
| signoff drc, lvs, pex, lef, original, abutment and logic (67 core-seconds, 39 s on two cores, for today's 5 cells) | 250 | 2.1 min |
| bbl_ring, 80 samples of about 24 s | 1950 | 16.3 min |
| bbl_restart, pc_charge of four BBL cells, tbuf_cap, standby_leakage | 700 | 5.8 min |
| characterisation and the arcs check, tt and ss (architecture's figure) | 1440 | 12 min |
| block place, route and GDS (architecture's figure) | 720 | 6 min |
| signoff faults, about ten, two of them charge faults (about 600 core-seconds today for seven) | 800 | 6.7 min |
| total | 6210 | 52 min |

The estimate leaves 8 of the 15 minutes of margin. The ring is the largest term. Characterisation will have to share run folders with the ring's extracted netlists, and the ring should be checked again for the cycles it needs once el_bbl_mux4_x1 is in it.
