# CI budget

CI must end within 60 minutes on a two-core machine, of which we keep 15 minutes as margin. The two-core column binds, because a pool as wide as the core count runs four times as long on two cores as on eight.

## Measured

Each run was a fresh clone of main with an empty HOME, run as `HOME=<empty folder> CI=true bash .ci/run`, on 2026-12-19 on this machine (8 cores). The issue 8 runs, on 2026-12-20, also cleared the environment with `env -i` but for PATH, PDK_ROOT and PYTHON_EXE. The two-core run prefixed the command with `taskset -c 0,1`. The issue 9 runs went side by side on 2026-12-20, one under `taskset -c 0,1` and one under `taskset -c 2-7`, so its wider column is six cores, not eight. Both include `apt-get update`, whose time varies by several seconds from run to run. The issue 10 run, on 2026-12-20, was the two-core run alone, with cores 2 to 7 running other simulations, and its signoff run took 754 s in spec and 515 s in faults. The issue 11 run, on 2026-12-20, was a fresh clone beside the project's parent folder, so the lock check ran, under `taskset -c 0,1` with `env -i` but for PATH, PDK_ROOT and PYTHON_EXE, and with no other simulation running; its signoff run took 960 s in spec and 524 s in faults.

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

Stages of the first two-core run, timed one by one in the same clone with `taskset -c 0,1`:

| stage | time |
|---|---|
| apt-get install of tcl8.6, tcllib, make, patch, rsync (already installed) | 3 s |
| `make` (netlist export, synthesis, site LEF) | 1 s |
| unit tests | 1 s |
| `signoff run` whole, with the one planted fault | 32 s |

The clone outside the project's parent folder has no locked copy beside it, so its lock check was N/A. CI runs with the copy beside it.

## Plan

The architecture's estimates for the whole library, until a landing measures them:

| stage | 8 cores | 2 cores |
|---|---|---|
| tool install and unit tests | 2 min | 2 min |
| netlist export and synthesis of 14 cells | 1 min | 2 min |
| signoff extract | 1 min | 1 min |
| characterisation, tt and ss | 3 min | 12 min |
| block place, route and GDS | 3 min | 6 min |
| signoff run, checks and benches | 5 min | 15 min |
| signoff faults | 2 min | 7 min |
| total | 17 min | 45 min |
