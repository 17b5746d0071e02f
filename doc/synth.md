# Synthesiser

The synthesiser draws a cell from the netlist that xschem exports. It runs inside Magic, reads every width, spacing and enclosure through the rule reader and places everything on the template of doc/template.md. For one cell, `make` runs

    EL_CELL=el_inv_x1 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc synth/synth.tcl

which writes build/mag/NAME.mag, build/lef/NAME.lef and Magic's GDS. synth/psd_band.py then adds the template's pSD band and writes build/gds/NAME.gds, which is the layout that signoff judges.

## Netlist

synth/netlist.tcl reads the one subcircuit of the exported netlist and refuses, each with its own message:

- a line outside the subcircuit, a second subcircuit, a missing .ends, a continuation with nothing before it,
- a model other than sg13_lv_nmos, sg13_lv_pmos, ntap1 and ptap1, and a device with the wrong number of nodes,
- a transistor without a positive w or l, and a value that is not a number,
- a gate net that no port, source or drain drives,
- a port that reaches no device, and a cell without VDD and VSS.

## CMOS cells

Every transistor is split into ng times m fingers of one gate each. Fingers with the same gate net form a column, one N and one P finger sharing a poly line. A search over the order of the columns and the orientation of each finger finds the arrangement with the fewest diffusion breaks, in both rows together. It takes up to eight columns.

The N fingers sit at the bottom of the N band and the P fingers at the top of the P band, so the space between them is free for routing. The gate pitch follows the shared diffusion:

| between two gates | pitch |
|---|---|
| contacted diffusion | L + 2 Cnt.f + Cnt.a |
| diffusion that only joins the two fingers | L + Gat.b |
| diffusion break | L + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b |

Source and drain contacts are drawn as columns at minimum pitch, under a Metal1 strap. Straps of VSS and VDD run to the rails. The other nets are routed one by one, those with the fewest choices first:

1. a net of sources and drains in one column gets a straight strap,
2. a net that joins several columns, or also drives a gate, gets a horizontal trunk in the channel with a strap from each terminal, and its gate contact on the trunk,
3. an input gets a gate contact in the channel, whose Metal1 pad is the pin.

Gates of one net are first joined by a poly bar across the channel, which passes under Metal1 straps, so such a net needs one gate contact. Every candidate shape is checked against the shapes of other nets before it is kept (M1.b, Gat.b, and Gat.d with Cnt.e to diffusion), and against keep-outs of half the spacing from the cell sides. A net with no clear candidate stops the synthesis with its name.

Pins are at least a Via1 landing with its one-direction cover (V1.a + 2 V1.c by V1.a + 2 V1.c1) and meet M1.d.

## Dual-rail cells

The mirror of a dual-rail cell is found as a netlist automorphism by synth/mirror.tcl: a swap of some true and false port pairs, every output pair among them, that maps the netlist onto itself with the other ports fixed. For el_bbl_buf_x1 it swaps A and Y; for the fully connected mux2 of tests/cases/mirror it swaps D0, D1 and Y and keeps S and S_N. The mirror step then splits the devices into pairs and self-mirrored devices and chooses the side of each pair with the fewest axis crossings (buf 4, mux2 8, mux4 16, as in doc/template.md).

synth/bbl.tcl places the left half's devices with the CMOS column search, which also fixes a last column whose right-hand nets the mirror keeps, and appends the mirror images of the columns in reverse order. For the buffer the two middle columns are the boost pairs, so PC_b and PC sit on shared diffusion across the axis, where the template puts their pins. Each device that maps onto itself is drawn as one finger a side.

Routing of a dual-rail cell does not work yet, and el_bbl_buf_x1 is not drawn. We tried two ways and recorded why each fails.

- **Routing one half and mirroring it.** A shape of Y that touches the axis is its own mirror image, which belongs to Y_N, so any net that the mirror does not keep must stay off the axis. The cross-coupled boost pair needs Y and Y_N on both halves, so an exact mirror image of the routing cannot exist. We drew the crossing as a twist next to the axis (Y over on Metal2, Y_N on Metal1), with the boost column beside it. Six nets then had to pass that column, through three Metal1 rows.
- **Routing the whole cell on the symmetric placement.** The router runs two-layer channel routing here, with Metal1 trunks on the tracks, Metal2 straps and backtracking. Y, Y_N, VE, VF and PC_b each need a trunk across the whole cell. With the study's widths, the header's 1.4 um fingers and the boost devices leave about four clear rows, and the router stops after routing four or five of the eight nets. The placement is also 29 sites wide (64 um2), against 7.26 um2 for sg13g2_buf_1.

The next attempt should use a floorplan made for the gate, not the general router:

- the boost pairs on the axis with their shared sources under the PC and PC_b pins, and the cross-coupling drawn once, as a fixed crossing,
- the evaluation stack in fewer, lower rows, with wide devices split into fingers,
- VE and VF joined across the axis on a row kept for them.

The column search grows fast with the number of fingers. On this machine it took 0.4 s for seven half columns, in a trial with the boost devices split into two fingers each. With the header and pull-ups also split, nine columns, it took 120 s, so it now keeps the best order found within 200,000 steps.

## Results

Run of `make` and `signoff run signoff/el_cells.toml` on 2026-12-19:

| cell | sites | area | kit cell | kit area | synthesis |
|---|---|---|---|---|---|
| el_tap | 2 | 4.44 um2 | none | | 0.5 s |
| el_inv_x1 | 3 | 6.65 um2 | sg13g2_inv_1 | 5.44 um2 | 2.2 s |

el_inv_x1 (W = 0.74 um N, 1.10 um P, L = 0.13 um) is three sites wide like sg13g2_inv_1. It is 22% larger because the frame is 4.62 um high rather than 3.78 um. A single contacted transistor needs 0.81 um of diffusion and 0.21 um of side keep-out, which two sites (0.96 um) do not hold. The area figures are signoff's (lvs check), the times are Magic's run per cell on this machine, eight cores, one Magic run at a time.

The NAND2 and the two-stage buffer in tests/cases/netlist were also drawn, once, and passed the kit's DRC deck apart from LU.b, which a lone cell without a tap cannot meet. That run is not part of CI.
