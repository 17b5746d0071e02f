# Elementplacer

Elementplacer is a cell library of power-clocked dual-rail Bridge Boost Logic (BBL) cells for IHP SG13G2, with the Tcl layout synthesiser that draws them. The cells are meant for secure-element datapaths, where the charge that a cell draws from its supplies must not depend on the data, and where standby leakage must stay at the level of the PDK's static cells.

Every cell starts as an xschem schematic in cells/. The exported netlist is the source for the layout, for LVS and for simulation. The synthesiser runs inside Magic, takes every width, spacing and enclosure from the PDK through the rule reader (tech/rules.tcl), places the devices on the cell template (tech/template.tcl, described in the Cell template note) and writes the .mag and LEF views.

## Use

The PDK must be in $PDK_ROOT (default /opt/pdk). CI installs the Debian packages tcl8.6, tcllib, make, patch and rsync. Magic, xschem, KLayout, ngspice, netgen and signoff come with the machine image and are not Debian packages.

    make           # builds the library under build/
    make test      # runs the unit tests alone
    make check     # runs the unit tests, the symmetry check and the full sign-off
    make pictures  # renders every cell to build/png/

`make views` copies the LEF and Verilog views just built into the committed lef/, verilog/ and tech/el_site.lef. CI rebuilds them and compares.

benches/study/run.sh runs a study deck at one corner. When PDK_ROOT is not set, it takes the Makefile's default. Its run folder is removed when it ends, unless KEEP_RUN=1 is set, in which case the folder's path is printed. `DUT=NETLIST` makes cycle.cir meter another netlist of the buffer, such as build/extracted/el_bbl_buf_x1.spice. benches/study/offset.sh runs the mismatch offset study over a number of seeds.

`SEED=N` runs a deck with the corner's mismatch section and sample N, and `CVT=NETLIST` replaces the study copy of el_cvt_tbuf_x1, such as benches/study/cvt_trip.sp. benches/bbl_ring.sp is signoff's ring, which carries every clocked cell under one set of mismatch samples, and benches/bbl_chain.sp and benches/bbl_chain_mux.sp are the smaller rings of the studies. benches/bbl_restart.sp stops chains of buffers in standby and restarts them with either clock first, and checks the converter's output against its datasheet.

benches/pc_charge.sp, benches/pc_charge_buf.sp and benches/cvt_chain.sp are written by `tclsh benches/pc_charge.tcl`, which also holds the charge check (`tclsh benches/pc_charge.tcl check`). signoff runs the first two with benches/pc_charge_post.tcl, which prints the spreads and ratios and, for each supply, the output change-minus-repeat term, the ranges of the current-state and previous-state means and, for the mux, the internal nodes' history (Study of el_bbl_mux2_x1, section History independence).

benches/cvt_chain.sp puts el_cvt_tbuf_x1 behind the mux of pc_charge.sp and an N-phase receiver, with the same data and order but no kit cell or metering, and checks Z after every one of the 64 input transitions of the mux as benches/bbl_ring.sp checks it.

## Looking at a cell

`make pictures` renders the GDS of every cell to build/png/NAME.png with KLayout in batch mode and the kit's layer properties (sg13g2.lyp). The frame is the cell's outline with a margin of 0.4 um and a strip above it for the cell name, drawn at 100 pixels per um, so every row cell comes out at the same scale and a wide cell such as el_bbl_mux2_x1 fills its picture. A cell wider than about 40 um is drawn at a smaller scale, so that no side exceeds 4000 pixels. The pin names are the labels on the metal pin and text layers, printed in white over their pins. tools/render.py fails on a GDS with no such label. The pictures stay under build/ and are not committed. The command below opens a cell in KLayout with the same layer properties.

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/el_bbl_buf_x1.gds

## State

Every figure of the library is for sinusoidal PC and PC_b at 500 MHz, and the cells are specified at that frequency. They are dynamic, so at lower frequencies the evaluated difference falls at fast, hot corners. In a copy of the sign-off ring's run deck with the drawn, extracted cells, nominal models and only the corner and frequency changed (a scratch edit on 2026-12-21, not kept), the buffers and the mux compute wrong bits at 50 MHz at ff and at fs, 1.32 V, 125 C, and el_cvt_tbuf_x1 takes 3 wrong values at 100 MHz at fs, 1.32 V, 125 C. The lowest frequency that we checked without a wrong bit at tt, ss, ff and fs (the last two at 1.32 V and 125 C) is 200 MHz, and there the evaluated differences are below the sign-off target of 270 mV.

The cells are designed for -40 to 125 C. signoff checks them at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), and el_cvt_tbuf_x1 also at ss at 25, 0 and -40 C behind the mux (rows cvt_chain_z_wrong_bits, cvt_chain_z_hold_margin and cvt_chain_z_setup_margin). No row judges the BBL gates at ss below 125 C. The sign-off ring run there with 40 mismatch samples (`signoff sim signoff/el_cells.toml bbl_ring --corner ss --samples 40 --at temp=25,0,-40`) has no wrong mux bit and no wrong Z, but a buffer stage boosts less than half the supply in 3 samples at 25 C, 23 at 0 C and all 40 at -40 C. In sample 24 at -40 C that is the buffer that drives the mux select alone, at 0.444 V, and the same buffer misses chain_swing at ss and 125 C.

el_tap, el_inv_x1, el_bbl_buf_x1, el_bbl_mux2_x1 and el_cvt_tbuf_x1 are drawn so far. el_bbl_mux2_x1 and el_cvt_tbuf_x1 are drawn from plans, cells/el_bbl_mux2_x1.plan and cells/el_cvt_tbuf_x1.plan, which give their column order and their Metal3 or Metal1 rows (Synthesiser, section Planned cells). The LEF of el_bbl_mux2_x1 blocks Metal3 over the cell.

The table is the CI run of a4f1c75 on a clean clone under `taskset -c 0,1` (CI budget, section Measured), which ended SIGNOFF OPEN. The check `original` compares each cell's diffusion, poly and Metal1 with every kit cell, however it is moved or turned, and fails a cell that equals one. Cells without devices, such as el_tap, are not compared.

| cell | schematic | layout | LEF | Verilog | drc, lvs, pex, lef, original, abutment | logic | bench rows |
|---|---|---|---|---|---|---|---|
| el_tap | cells/el_tap.sch | generated | lef/el_tap.lef | none | pass, original not compared | open, no bench yet | none |
| el_inv_x1 | cells/el_inv_x1.sch | generated | lef/el_inv_x1.lef | verilog/el_inv_x1.v, functional | pass | pass at tt and ss | none |
| el_bbl_buf_x1 | cells/el_bbl_buf_x1.sch, eleven devices | generated | lef/el_bbl_buf_x1.lef | verilog/el_bbl_buf_x1.v, functional | pass | pass at tt and ss on the configured vectors | chain_eval_diff and chain_swing missed, and three of the four stretch rows of pc_charge_buf |
| el_bbl_mux2_x1 | cells/el_bbl_mux2_x1.sch | generated from its plan | lef/el_bbl_mux2_x1.lef | verilog/el_bbl_mux2_x1.v, functional | pass | pass at tt and ss on the configured vectors | the four data-independence rows missed, the ring rows met |
| el_cvt_tbuf_x1 | cells/el_cvt_tbuf_x1.sch | generated from its plan | lef/el_cvt_tbuf_x1.lef | verilog/el_cvt_tbuf_x1.v, functional | pass | pass at tt and ss on the configured vectors | met |

Two misses bear on what the first paragraph promises:

- The drawn el_bbl_buf_x1 is the eleven-device cell. The sized design has fourteen devices, with an equaliser and a gate driver for the header and footer against the history leak, and the synthesiser does not route it yet (Sizing of el_bbl_buf_x1, section Layout). Every figure of the drawn buffer is for the eleven-device cell.
- el_bbl_mux2_x1 misses all four data-independence rows on its extracted netlist at tt and ss. The worst is the sum of the three supplies at tt, whose spread is 0.678 of sg13g2_mux2_1's against the specification's 0.1 (Study of el_bbl_mux2_x1, section Data independence). A circuit study tried resets of the outputs that remove the output's Hamming distance from the charge, and adopted none, because each cost the evaluated difference at ss, the PC spread at ff and 125 C, or half again the charge (section History independence).

Everything that the specification asks for and that is not built or not met yet is listed in signoff/pending, which CI prints. No release is cut while it holds a row.

The times below are from a clean clone of 7c49d2c beside the project's parent folder, run one after the other under `taskset -c 0,1` with `env -i` but for PATH, PDK_ROOT and PYTHON_EXE and an empty HOME, on 2026-12-20, while the CI run above used cores 2 and 3.

| command | time on two cores |
|---|---|
| `make` | 47 s |
| `make test` | 108 s |
| `make pictures` | 16 s |
| `make check` | 1362 s |

The notes in doc/ are Synthesiser (the synthesiser), Cell template (the frame), Sizing of el_bbl_buf_x1 (the buffer study), Study of el_bbl_mux2_x1 (the mux2's schematic, layout, circuit study, faults and ring), Converter study (el_cvt_tbuf_x1), Design review (the findings of the reviews and what covers them), CI budget and Probes for the second review. The study decks are in benches/study and the probe decks in benches/probes. benches/study/charge.tcl runs the pc_charge deck with another mux netlist at a study corner, variant.tcl adds candidate devices to an extracted cell, average.tcl averages its capacitances over the cell's symmetries, levels.tcl and ring.tcl summarise the node levels and the ring, and their tests are tests/study.test and tests/average.test. doc/datasheets/ holds the datasheets written so far. tools/symmetry.tcl compares the extracted capacitance of true and false nets.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. It judges the layout build/gds/NAME.gds, which is Magic's GDS with the template's pSD band added by synth/psd_band.py. `make check` runs three steps on what was just built, and each prints a result line.

| step | result | exit status |
|---|---|---|
| unit tests (tests/all.tcl) | N passed, M failed | 0 only if every test passed |
| symmetry of each dual-rail cell (tools/symmetry.tcl) | SYMMETRY PASS, SYMMETRY OPEN or SYMMETRY FAIL | 0 for PASS and OPEN |
| `signoff run signoff/el_cells.toml` | SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR as its last line | 0 for PASS, OPEN and PARTIAL |

The symmetry check compares the extracted capacitance of each net with that of its mirror image (the true and false ports, and the internal nets that the mirror moves), and a pair is over the limit when the two differ by more than 2% of the larger. A pair over the limit can be listed in signoff/pending as `symmetry:CELL:NET`, where NET is the pair's first net as tools/pairs.tcl prints it (symmetry:el_bbl_buf_x1:Y). The check prints SYMMETRY OPEN when at least one pair is over the limit and every such pair is listed. It prints SYMMETRY FAIL when a pair over the limit is not listed, when a listed pair meets the limit, or when an input cannot be read or parsed, and SYMMETRY PASS otherwise.

Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. It exits 0, so `make check` and CI succeed, but it is not a sign-off. SIGNOFF PARTIAL means that checks were left out by `--only` or `--early`. It exits 0 too, but CI fails on it, because part of sign-off did not run.

.ci/run prints signoff/pending after the check, and tools/verdict.sh then prints the test count and the verdict from the check's log, build/check.out. CI passes only when the log holds a test count with no failed test and a SIGNOFF verdict, every SIGNOFF verdict in it is PASS or OPEN, and `make check` exited 0. A missing or empty log fails.

signoff/el_cells.limits.toml holds the specification's locked limits and is kept equal to the locked copy outside the project. signoff/el_cells.toml lists the cells, views, benches, rows of our own and planted faults.

## Adding a cell

A cell is listed once, in `cells` of [library] in signoff/el_cells.toml, which is the list that signoff judges. The Makefile reads its own lists from that line with tools/cells.tcl, and make stops when the table cannot be read. A cell has a Verilog model unless its [[cell]] entry sets `verilog = ""`, as el_tap does.

The cell's name chooses how synth/synth.tcl draws it:

| name | drawn by |
|---|---|
| el_tap | the well tie (synth/tap.tcl) |
| el_bbl_* | the dual-rail placer and router (synth/bbl.tcl) |
| any other name | the CMOS placer and router (synth/cmos.tcl) |

A dual-rail cell is named el_bbl_*, and its symbol has the pins PC and PC_b. The symmetry check runs on these cells. make stops when a name and a symbol disagree, because the prefix alone chooses the placer, and a dual-rail cell under another name would be drawn as a CMOS cell and left out of the symmetry check.

A new cell NAME takes these steps:

1. Draw cells/NAME.sch and cells/NAME.sym in xschem. The schematic's ipin, opin and iopin give the LEF pin directions.
2. Write the functional model cells/NAME.v, unless the cell has no logic.
3. Write cells/NAME.plan when the column search and the router do not reach the cell (Synthesiser, section Planned cells).
4. Add NAME to `cells` in signoff/el_cells.toml. Give it a [[cell]] entry for settings of its own, such as `legal` and `vectors` for a dual-rail cell or `verilog = ""` for a cell without logic.
5. Run `make` and `make views`, and commit lef/NAME.lef and verilog/NAME.v.
6. Run `make check`, and list in signoff/pending whatever the cell does not meet yet.

The netlists in tests/cases/netlist are inputs of the synthesiser's unit tests, which run without xschem and without a build. A new cell needs a copy there only when a unit test reads it.

## Rows

Every cell sits on el_site, 0.48 by 4.62 um, which is eleven Metal1 pitches (Cell template, section Axis crossings and the height). The kit's standard cells sit on CoreSite, 0.48 by 3.78 um. Because the heights differ, our cells cannot share a row with the kit's cells.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | layout synthesis, LEF |
| xschem 3.4 | schematics, netlist export |
| KLayout 0.30 | adds the pSD band to Magic's GDS, renders the pictures, DRC through signoff |
| netgen, ngspice 45 | through signoff, and ngspice for the study decks |
| tclsh 8.6 with tcllib and tcltest | rule reader, template, unit tests |

The specification names xschem 3.4; the machine has 3.4.7.
