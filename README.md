# Elementplacer

Elementplacer is a cell library of power-clocked dual-rail Bridge Boost Logic (BBL) cells for IHP SG13G2, with the Tcl layout synthesiser that draws them. The cells are meant for secure-element datapaths, where the charge that a cell draws from its supplies must not depend on the data, and where standby leakage must stay at the level of the PDK's static cells.

Every cell starts as an xschem schematic in cells/. The exported netlist is the source for the layout, for LVS and for simulation. The synthesiser runs inside Magic, takes every width, spacing and enclosure from the PDK through the rule reader (tech/rules.tcl), places the devices on the cell template (tech/template.tcl, doc/template.md) and writes the .mag and LEF views.

## Use

On a machine with the PDK in $PDK_ROOT (default /opt/pdk) and the tools below on PATH:

    make          # builds the library under build/
    make check    # runs the unit tests, the symmetry check and the full sign-off

`make views` copies the LEF and Verilog views just built into the committed lef/, verilog/ and tech/el_site.lef. CI rebuilds them and compares.

## State

el_tap, el_inv_x1 and el_bbl_buf_x1 are drawn so far. Everything that the specification asks for and that is not built or not met yet is listed in signoff/pending, which CI prints. No release is cut while it holds a row.

| cell | schematic | layout | LEF | Verilog | drc, lvs, pex, lef, original, abutment | logic |
|---|---|---|---|---|---|---|
| el_tap | cells/el_tap.sch | generated | lef/el_tap.lef | none | pass | open, no bench yet |
| el_inv_x1 | cells/el_inv_x1.sch | generated | lef/el_inv_x1.lef | verilog/el_inv_x1.v, functional | pass | pass at tt and ss |
| el_bbl_buf_x1 | cells/el_bbl_buf_x1.sch | generated | lef/el_bbl_buf_x1.lef | verilog/el_bbl_buf_x1.v, functional | pass | pass at tt and ss on the configured vectors |

doc/synth.md describes the synthesiser, doc/template.md the cell frame, doc/bbl_study.md the sizing of the BBL buffer and doc/design_review.rst the review of the plan. tools/symmetry.tcl compares the extracted capacitance of true and false nets.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository. `make check` runs `signoff run signoff/el_cells.toml` on what was just built. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list.

signoff/el_cells.limits.toml holds the specification's locked limits and is kept equal to the locked copy outside the project. signoff/el_cells.toml lists the cells, views and planted faults.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | layout synthesis, LEF |
| xschem 3.4 | schematics, netlist export |
| KLayout 0.30 | adds the pSD band to Magic's GDS; DRC through signoff |
| netgen, ngspice 45 | through signoff |
| tclsh 8.6 with tcllib and tcltest | rule reader, template, unit tests |

The specification names xschem 3.4; the machine has 3.4.7.
