# Elementplacer

Elementplacer is a cell library of power-clocked dual-rail Bridge Boost Logic (BBL) cells for IHP SG13G2, with the Tcl layout synthesiser that draws them. The cells are meant for secure-element datapaths, where the charge that a cell draws from its supplies must not depend on the data, and where standby leakage must stay at the level of the PDK's static cells.

Every cell starts as an xschem schematic in cells/. The exported netlist is the source for the layout, for LVS and for simulation. The synthesiser runs inside Magic, takes every width, spacing and enclosure from the PDK through the rule reader (tech/rules.tcl), places the devices on the cell template (tech/template.tcl, described in the Cell template note) and writes the .mag and LEF views.

## Use

The PDK must be in $PDK_ROOT (default /opt/pdk). CI installs the Debian packages tcl8.6, tcllib, make, patch and rsync. Magic, xschem, KLayout, ngspice, netgen and signoff come with the machine image and are not Debian packages.

    make           # builds the library under build/
    make check     # runs the unit tests, the symmetry check and the full sign-off
    make pictures  # renders every cell to build/png/

`make views` copies the LEF and Verilog views just built into the committed lef/, verilog/ and tech/el_site.lef. CI rebuilds them and compares.

benches/study/run.sh runs a study deck at one corner. When PDK_ROOT is not set, it takes the Makefile's default. Its run folder is removed when it ends, unless KEEP_RUN=1 is set, in which case the folder's path is printed. `DUT=NETLIST` makes cycle.cir meter another netlist of the buffer, such as build/extracted/el_bbl_buf_x1.spice. benches/study/offset.sh runs the mismatch offset study over a number of seeds.

`SEED=N` runs a deck with the corner's mismatch section and sample N, and `CVT=NETLIST` replaces the study copy of el_cvt_tbuf_x1, such as benches/study/cvt_trip.sp. benches/bbl_restart.sp stops chains of buffers in standby and restarts them with either clock first, and checks the converter's output against its datasheet.

benches/pc_charge.sp and benches/pc_charge_buf.sp are written by `tclsh benches/pc_charge.tcl`, which also holds the charge check (`tclsh benches/pc_charge.tcl check`). signoff runs them with benches/pc_charge_post.tcl, which prints the spreads and ratios.

## Looking at a cell

`make pictures` renders the GDS of every cell in CELLS to build/png/NAME.png, 1600 by 800 pixels, with KLayout in batch mode and the kit's layer properties (sg13g2.lyp). The pictures stay under build/ and are not committed. The command below opens a cell in KLayout with the same layer properties.

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/el_bbl_buf_x1.gds

## State

el_tap, el_inv_x1, el_bbl_buf_x1, el_bbl_mux2_x1 and el_cvt_tbuf_x1 are drawn so far. el_cvt_tbuf_x1 is drawn from a plan too, cells/el_cvt_tbuf_x1.plan, which gives its column order and Metal1 rows. el_bbl_mux2_x1 is drawn from a plan, cells/el_bbl_mux2_x1.plan, which gives its column order and its Metal3 rows (Synthesiser, section Planned cells), and its LEF blocks Metal3 over the cell. Everything that the specification asks for and that is not built or not met yet is listed in signoff/pending, which CI prints. No release is cut while it holds a row.

| cell | schematic | layout | LEF | Verilog | drc, lvs, pex, lef, original, abutment | logic |
|---|---|---|---|---|---|---|
| el_tap | cells/el_tap.sch | generated | lef/el_tap.lef | none | pass | open, no bench yet |
| el_inv_x1 | cells/el_inv_x1.sch | generated | lef/el_inv_x1.lef | verilog/el_inv_x1.v, functional | pass | pass at tt and ss |
| el_bbl_buf_x1 | cells/el_bbl_buf_x1.sch | generated | lef/el_bbl_buf_x1.lef | verilog/el_bbl_buf_x1.v, functional | pass | pass at tt and ss on the configured vectors |
| el_bbl_mux2_x1 | cells/el_bbl_mux2_x1.sch | generated from its plan | lef/el_bbl_mux2_x1.lef | verilog/el_bbl_mux2_x1.v, functional | pass | pass at tt and ss on the configured vectors |
| el_cvt_tbuf_x1 | cells/el_cvt_tbuf_x1.sch | generated from its plan | lef/el_cvt_tbuf_x1.lef | verilog/el_cvt_tbuf_x1.v, functional | pass | pass at tt and ss on the configured vectors |

The notes in doc/ are Synthesiser (the synthesiser), Cell template (the frame), Sizing of el_bbl_buf_x1 (the BBL study), Converter study (el_cvt_tbuf_x1), Design review (the review of the plan), CI budget and Probes for the second review. doc/datasheets/ holds the datasheets written so far. tools/symmetry.tcl compares the extracted capacitance of true and false nets.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. It judges the layout build/gds/NAME.gds, which is Magic's GDS with the template's pSD band added by synth/psd_band.py. `make check` runs three steps on what was just built, and each prints a result line.

| step | result | exit status |
|---|---|---|
| unit tests (tests/all.tcl) | N passed, M failed | 0 only if every test passed |
| symmetry of each dual-rail cell (tools/symmetry.tcl) | SYMMETRY PASS, SYMMETRY OPEN or SYMMETRY FAIL | 0 for PASS and OPEN |
| `signoff run signoff/el_cells.toml` | SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF FAIL or SIGNOFF ERROR as its last line | 0 for PASS and OPEN |

The symmetry check compares the extracted capacitance of each net with that of its mirror image (the true and false ports, and the internal nets that the mirror moves), and a pair is over the limit when the two differ by more than 2% of the larger. A pair over the limit can be listed in signoff/pending as `symmetry:CELL:NET`, where NET is the pair's first net as tools/pairs.tcl prints it (symmetry:el_bbl_buf_x1:Y). The check prints SYMMETRY OPEN when at least one pair is over the limit and every such pair is listed. It prints SYMMETRY FAIL when a pair over the limit is not listed, when a listed pair meets the limit, or when an input cannot be read or parsed, and SYMMETRY PASS otherwise.

Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. It exits 0, so `make check` and CI succeed, but it is not a sign-off. .ci/run prints signoff/pending after the check and ends with the test count and the verdict.

signoff/el_cells.limits.toml holds the specification's locked limits and is kept equal to the locked copy outside the project. signoff/el_cells.toml lists the cells, views, benches, rows of our own and planted faults.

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
