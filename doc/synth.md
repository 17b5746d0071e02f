# Synthesiser

The synthesiser draws a cell from the netlist that xschem exports. It runs inside Magic, reads every width, spacing and enclosure through the rule reader and places everything on the template of the Cell template note. For one cell, `make` runs

    EL_CELL=el_inv_x1 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc synth/synth.tcl

which writes build/mag/NAME.mag, build/lef/NAME.lef and Magic's GDS. synth/psd_band.py then adds the template's pSD band and writes build/gds/NAME.gds, which is the layout that signoff judges. EL_BUILD names another build folder.

A run first deletes every output of its cell, and deletes them again if it fails, so a failed synthesis never leaves an earlier layout, LEF or GDS that could be taken for the new one. Make keeps every built file, including the .mag of a cell that is not in CELLS.

## Netlist

synth/netlist.tcl reads the one subcircuit of the exported netlist and refuses, each with its own message that names the file and line:

- a line outside the subcircuit, a second subcircuit, a missing .ends, a continuation with nothing before it,
- a model other than sg13_lv_nmos, sg13_lv_pmos, ntap1 and ptap1 (the message lists them), and a device with the wrong number of nodes,
- a transistor without a positive w or l, and a value that is not a number,
- a gate net that no port, source or drain drives,
- a port that reaches no device, and a cell without VDD and VSS.

## CMOS cells

Every transistor is split into ng times m fingers of one gate each. Fingers with the same gate net form a column, one N and one P finger sharing a poly line. A search over the order of the columns and the orientation of each finger finds the arrangement with the fewest diffusion breaks, in both rows together. It takes at most ten columns and keeps the best order found within 200,000 steps (most_columns and most_steps in synth/cmos.tcl).

The N fingers sit at the bottom of the N band and the P fingers at the top of the P band, so the space between them is free for routing. The gate pitch follows the shared diffusion:

| between two gates | pitch |
|---|---|
| contacted diffusion | L + 2 Cnt.f + Cnt.a |
| diffusion that only joins the two fingers | L + Gat.b |
| diffusion break | L + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b |

A column with a finger in one row only breaks the diffusion of the other row, so the fingers on either side of it keep the break's distance from each other.

Source and drain contacts are drawn as columns at minimum pitch, under a Metal1 strap. Straps of VSS and VDD run to the rails. The other nets are routed by synth/route.tcl one by one, those with the fewest choices first:

1. a net of sources and drains in one column gets a straight strap,
2. a net that joins several columns, or also drives a gate, gets a horizontal trunk in the channel with a strap from each terminal, and its gate contact on the trunk,
3. an input gets a gate contact in the channel, whose Metal1 pad is the pin.

Gates of one net are first joined by a poly bar across the channel, which passes under Metal1 straps, so such a net needs one gate contact. Every candidate shape is checked against the shapes of other nets before it is kept (M1.b, Gat.b, and Gat.d with Cnt.e to diffusion), and against keep-outs of half the spacing from the cell sides. A net with no clear candidate stops the synthesis with its name.

Pins are at least a Via1 landing with its one-direction cover (V1.a + 2 V1.c by V1.a + 2 V1.c1) and meet M1.d. A pin takes its direction from the `*.PININFO` line that xschem writes. Without that line a pin on a source or drain is an output, which made the sense inputs of el_cvt_tbuf_x1 and the clock pins of the BBL cells outputs in the LEF.

## Dual-rail cells

The mirror of a dual-rail cell is found as a netlist automorphism by synth/mirror.tcl: a swap of some true and false port pairs, every output pair among them, that maps the netlist onto itself with the other ports fixed. For el_bbl_buf_x1 it swaps A and Y; for the fully connected mux2 of tests/cases/mirror it swaps D0, D1 and Y and keeps S and S_N. The mirror step then splits the devices into pairs and self-mirrored devices and chooses the side of each pair with the fewest axis crossings (Cell template, section Axis crossings and the height).

The largest swap that holds is taken. A gate that is symmetric in two inputs has more than one, such as the XOR of tests/cases/mirror, where swapping A with Y and swapping B with Y both hold. The one with the fewest axis crossings is then taken (A with Y, 6 against 8), and between equal counts the one whose ports come first in the subcircuit. The synthesis log (build/mag/NAME.log) names the swap taken and the others that held.

### Placement

synth/bbl.tcl places the left half's devices with the CMOS column search and appends the mirror images of the columns in reverse order. Each device that maps onto itself becomes one finger a side. The search fixes first a last column whose right-hand nets the mirror keeps, so in the buffer the two middle columns are the boost pairs and PC_b and PC lie on diffusion shared across the axis. The cell has an odd number of sites, so the axis is a site centre.

### Routing

The devices are placed symmetrically, but the wires are not mirrored. A shape of Y that touches the axis would be its own mirror image, which belongs to Y_N, so the cross-coupled boost pair cannot be routed as an exact mirror image. We tried routing one half, mirroring it and twisting Y and Y_N at the axis. Six nets then had to pass the boost column through three Metal1 rows, and that approach was dropped.

The whole cell is routed at once as a two-layer channel, with the layout options odd_sites, cross_rails, metal2_straps, metal2_first and track_rows of cmos::layout all set:

- every source and drain reaches its net on a Metal2 strap with a Via1 at each end,
- each net has one Metal1 trunk on the template's tracks (half-tracks next), with gate contacts on it,
- a net that drives no gate and is no port may instead run on Metal2 along the top or bottom edge of the cell, Mn.b/2 inside it (VE and VF in the buffer),
- a via on a contact strap sits inside the strap's end and its Metal1 cover meets M1.d, which the short contact straps of the bridge do not,
- rails that cross the other row rise on Metal2 to a via kept Mn.b/2 inside the cell edge.

Nets are routed in turn, each on the first of ten candidate rows that is clear, and a net with no clear row makes the nets before it try their next rows. The search of one cell stops after 300 tries (budget in synth/route.tcl). A refused cell names the net where the search got furthest and the nets routed before it.

Every try searches the candidates of the next net afresh, which takes about a tenth of a second on a cell of twenty columns. Under the limit of 20,000 tries that stood before, the synthesiser of commit 1df1579 worked 21 minutes on one core on the xor2 of tests/cases/netlist, whose search then ended after 11,298 tries without a routing. On the present column order its whole search ends after 7,690 tries and 19 minutes, at the same net and with the same nets routed as under the limit of 300. The limit was set from these runs of `tclsh tools/route_rate.tcl NETLIST ?PLAN? ?LIMIT?` under `taskset -c 2` on 2026-12-20:

| case | limit | tries | router time | tries a second | result |
|---|---|---|---|---|---|
| el_bbl_mux2_x1 with its plan | 300 | 17 | 27.0 s | 0.63 | routed |
| tests/cases/netlist/bbl_xor2.spice | 1000 | 1000 | 118.5 s | 8.4 | refused at the limit |
| tests/cases/netlist/bbl_xor2.spice | 300 | 300 | 34.2 s | 8.8 | refused at the limit |
| tests/cases/netlist/bbl_buf_gated.spice | 300 | 30 | 4.3 s | 6.9 | refused, search ended |

The xor2 and the fourteen-device buffer are listed misses in signoff/pending, and tests/route.test runs both. A whole Magic run of synth/synth.tcl on one core refused the xor2 in 49.7 s and the buffer in 16.8 s, of which the column search took about 13 s each. Note that a try on a Metal3 net of a planned cell costs far more, because its gate contacts are searched in small steps. HG takes most of the 27 s of el_bbl_mux2_x1, so a planned cell that fails among its Metal3 nets can run for longer than a minute within the limit.

Notes:
- The Y and Y_N trunks lie on different rows with different neighbours. Their extracted capacitances differ by 7.7% (limit 2%), which stands as a listed miss in signoff/pending.
- PC and PC_b are Metal1 pins on their trunks, not the Metal2 pins on the axis that the template describes. With the axis pins the router stops at Y_N, 5 of 8 nets routed, so only planned cells have them.
- The two-layer mode does not route the two-stage buffer in tests/cases/netlist, which the plain mode routes. This is listed in signoff/pending.
- The column search grows fast with the number of fingers. On this machine the buffer's six half columns took 0.2 s, and a trial with nine (header and pull-ups split) took 120 s before the step bound was set.

## Planned cells

The column search and the channel router do not reach el_bbl_mux2_x1. Its half holds sixteen columns, and eleven nets besides PC and PC_b cross the axis (Cell template, section Crossings of the drawn mux2). Between the N and P fingers the channel holds three Metal1 trunks. A cell with a file cells/NAME.plan is therefore drawn from it. The plan is data, read by bbl::read_plan, with these keys:

| key | meaning |
|---|---|
| columns | the left half from the outer edge to the axis, each `{gate n-finger {left right} p-finger {left right} ?space?}` with `-` for no finger; space is added before the column in um, and after its image |
| metal3 | a Metal3 row for each named net, in the order in which they are routed |
| rows | candidate Metal1 rows for named nets |
| pad_floor | the lowest gate contact of a lone N column on a Metal3 net |

The synthesiser checks that the plan places every finger of the half once, with its own gate and nets, mirrors the half as for any BBL cell and routes it with these additions, which synth/plan_route.tcl holds:

- A net on a Metal3 row reaches it from every source and drain by a Via1, a Metal2 strap and a Via2. Each gate gets a contact whose pad carries the Via1, placed over the P band for a lone N column (pad_floor) and searched in small steps to either side. A Metal2 strap shorter than Mn.d grows past its Via1 end.
- PC and PC_b are the template's Metal2 pins on the axis. PC_b's Metal3 row lies over its pin, and PC's trunk reaches its pin on Metal2 along the axis.
- Metal2 and Metal3 keep Mn.b/2 from the top and bottom edges, for the flipped row beyond the rail.
- Gate contacts of one net keep Gat.b and Cnt.b from each other, and a contact keeps Gat.b from its own net's poly bar, because shapes that nearly touch leave notches. Where a poly bar leaves no clear trunk, each gate gets its own contact on the trunk instead.
- Trunks may lie on a 0.05 um step besides the tracks and half tracks, and a contact on a trunk takes its Metal1 endcap along the trunk, so three trunks fit between the fingers.

The plan's Metal3 rows are 0.41 um apart (Mn.a + Mn.b), from 0.25 to 4.37 um, which gives eleven, and el_bbl_mux2_x1 uses ten. The LEF therefore blocks Metal3 over the cell. The order of the plan keeps the straps of the internal nodes in the N band and the straps of the gate nets above the channel, because straps at contacts and gates 0.255 um apart may not overlap in height. A lone P column (the equaliser) stands apart, by the plan's space, from lone N columns whose gate contacts sit in the P band.

A CMOS cell can have a plan too. Its columns then run across the whole cell from left to right, and the cell is routed in the two-layer mode (metal2_straps, metal2_first and track_rows) with the plan's rows, without the mirror and the axis pins.

## Results

Runs of `make` and `signoff run signoff/el_cells.toml` on 2026-12-19, and for el_bbl_mux2_x1 on 2026-12-20. el_cvt_tbuf_x1 was run on 2026-12-21 with the drawn checks only (`--only drc,lvs,pex,lef,original,abutment`):

| cell | sites | area | kit cell | kit area | synthesis |
|---|---|---|---|---|---|
| el_tap | 2 | 4.44 um2 | none | | 0.5 s |
| el_inv_x1 | 3 | 6.65 um2 | sg13g2_inv_1 | 5.44 um2 | 2.2 s |
| el_bbl_buf_x1 | 21 | 46.57 um2 | sg13g2_buf_1 | 7.26 um2 | 1.2 s |
| el_bbl_mux2_x1 | 53 | 117.53 um2 | sg13g2_mux2_1 | 18.14 um2 | 41.3 s |
| el_cvt_tbuf_x1 | 15 | 33.26 um2 | sg13g2_ebufn_2 | 18.14 um2 | 0.6 s |

el_bbl_mux2_x1 holds 22 transistors in 38 fingers and takes the place of a latch and a mux. Its width comes from the sixteen columns of each half, three diffusion breaks a half and the spaces that keep the equaliser apart. Its wiring and symmetry figures are in Study of el_bbl_mux2_x1, section Wiring. Its synthesis time is one Magic run with EL_BUILD in a scratch folder, most of it in routing.

el_cvt_tbuf_x1 holds eighteen transistors in ten columns and is drawn from its plan, cells/el_cvt_tbuf_x1.plan. On the order of the column search the two-layer router stops at A (5 of 13 nets routed, from tests/cases/netlist/el_cvt_tbuf_x1.spice). The plan puts the output stage at the left, so that QB is the only net between it and the latch, and names each net's Metal1 rows. The latch's N fingers share one diffusion from Q to QB, and XSET and XRESET share no diffusion net with another NMOS and stand side by side, a diffusion break apart, so that A and A_N stay short. A search over column orders of the sixteen-device cell found orders one site narrower than its plan, with A and A_N at opposite ends, where both cross the output stage. It was not repeated for the present cell. Its synthesis time is one Magic run with EL_BUILD in a scratch folder.

el_bbl_buf_x1 holds eleven transistors and takes the place of a latch and a buffer, so it cannot be compared with sg13g2_buf_1 alone. Its width comes from the study's 1.4 um header fingers and the 1.0 um bridge gate, which set the tallest and widest columns. Its symmetry figures (make symmetry, from the netlist of `signoff extract`) were 0.8% for A and A_N and 7.2% for Y and Y_N, and after the router changes for the mux they are 1.0% and 7.7% (make symmetry on 2026-12-20).

el_inv_x1 (W = 0.74 um N, 1.10 um P, L = 0.13 um) is three sites wide like sg13g2_inv_1. It is 22% larger because the frame is 4.62 um high rather than 3.78 um. A single contacted transistor needs 0.81 um of diffusion and 0.21 um of side keep-out, which two sites (0.96 um) do not hold. The area figures are signoff's (lvs check), the times are Magic's run per cell on this machine, eight cores, one Magic run at a time.

The NAND2 and the two-stage buffer in tests/cases/netlist were also drawn, once, and passed the kit's DRC deck apart from LU.b, which a lone cell without a tap cannot meet. That run is not part of CI.
