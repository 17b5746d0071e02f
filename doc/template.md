# Cell template

Every cell sits on el_site rows and shares one frame: rails on Metal1 at the top and bottom edges, horizontal Metal1 tracks, vertical Metal2 tracks on the site centres, one NWell edge and fixed diffusion bands. tech/template.tcl derives each number below from the rules that the rule reader returns, so a changed rule moves the frame. The figures in this note are what `template::derive` gives for the PDK on this machine.

## Frame

| item | value | how it is set |
|---|---|---|
| Metal1 track pitch | 0.42 um, tracks at y = 0.42 k | chosen, and checked to hold a Via1 landing (V1.a + 2 V1.c) beside a minimum wire at M1.b |
| Metal2 track pitch | 0.48 um, offset 0.24 um | chosen, and checked against Mn.a + Mn.b and V1.a + V1.b (both 0.41 um) |
| site | el_site, CLASS CORE, SYMMETRY Y, 0.48 by 4.62 um | one Metal2 pitch wide, eleven Metal1 pitches high |
| rails | VDD at the top, VSS at the bottom, 0.30 um wide, centred on the edge | 2 (0.42 - M1.a/2 - M1.b) = 0.32 um, capped at the M1.e width of 0.30 um so that the wide-metal spacing never applies |
| first inner track | 0.19 um clear of the rail | above M1.b |
| NWell | from y = 2.73 um (6.5 pitches) to 0.39 um above the top edge, 0.24 um past either side | edge chosen, see below; grown by NW.e past el_tap's N-tap, which also covers NW.c for a P-diffusion at the cell side |
| pSD band | y from 2.74 to 4.44 um, 0.075 um past either side, in every cell | top: top edge - tap half height - pSD.d1; bottom: P-diffusion bottom - pSD.i; side: pSD.c - Act.b/2 |
| P-diffusion | y from 3.04 to 4.14 um | NWell edge + NW.c; band top - pSD.i |
| N-diffusion | y from 0.36 to 2.42 um, gates from 0.48 um | tap half height + pSD.c1 + pSD.d (gates: + pSD.j); NWell edge - NW.d |
| diffusion at the cell side | at least 0.105 um inside | Act.b/2 |
| PC pin | Metal2 on the axis track, y from 3.36 to 4.20 um | over the boost PMOS sources in the P band; drawn so in el_bbl_mux2_x1, while el_bbl_buf_x1 still has Metal1 pins |
| PC_b pin | Metal2 on the axis track, y from 0.42 to 1.26 um | over the boost NMOS sources in the N band; as the PC pin |
| true and false pins | Metal1, each pair on the two Metal2 tracks that mirror onto each other about the axis | see below |
| taps | el_tap, two sites: N-tap under VDD and P-tap under VSS, 0.30 um high (Cnt.a + 2 Cnt.c), the whole cell wide | the P-tap's pSD must reach pSD.k (0.25 um2), which one site (0.19 um2) does not |
| tap reach | 20 um | every diffusion within min(LU.a, LU.b) of both ties, so taps in a row are at most 40 um apart and OpenROAD's `tapcell -distance` is 20 |

The PDK gives pSD no paintable layer in Magic. Magic makes it round each P-diffusion when it writes GDS, and two abutted cells can then leave a gap or notch below pSD.b between them. Every cell therefore carries the same pSD band across its whole width, which synth/psd_band.py adds to the GDS that Magic writes, so the bands of abutted cells always merge. The P-diffusion stays inside the band by pSD.i, so Magic's own pSD lies within it. The band clears the N-taps of its row and of the flipped row that shares its rail by pSD.d1.

Every cell also draws the same NWell box. It reaches 0.24 um past the sides and 0.39 um over the top edge, which is what el_tap's N-tap needs (NW.e), so NWell of abutted cells and of flipped rows always merges.

The well ties are drawn as substrate and well contacts (Magic's psd and nsd). Magic's ntap and ptap types would also write a buried layer and a substrate marker, which the kit's deck then checks as nBuLay (NBL.b). The tie cuts sit on the site centres, because the taps straddle the rails and the tap of a flipped row shifted by whole sites must land its cuts on the same places. Cuts centred in the cell at minimum pitch merged with them into contact bars (CntB.a1 and CntB.b) once the abutment check placed el_tap over el_tap one site apart.

The NWell edge leaves the N band wider than the P band because a BBL cell has two PMOS devices against nine NMOS devices in the buffer. A single PMOS finger can be 1.10 um wide in the P band.

## Axis crossings and the height

A BBL cell is mirror symmetric about a vertical axis. Following design review R2, the devices gated by true data go to the left half and their images to the right, and a device that the mirror maps onto itself is drawn as two fingers, one each side. A net with terminals on both halves must cross the axis. Gate nets of self-mirrored devices (PC_b, S, S_N, S0, S1 and their complements) cross on poly, and PC crosses on Metal2. Every other crossing net needs its own Metal1 track at the axis.

We counted the crossings from the fully connected networks of the architecture, without the gate driver that the history study added later. In those networks every internal node conducts to both outputs, so the mirror maps each internal node onto itself and the node appears on both halves. The mirror step counts crossings by the same rule, and tests/mirror.test checks the counts below on the architecture's netlists in tests/cases/mirror. The drawn mux2 has more (section Crossings of the drawn mux2).

| cell | Metal1 crossings, architecture's networks | nets |
|---|---|---|
| el_bbl_buf_x1 | 4 | Y, Y_N, VE, VF |
| el_bbl_buf_x2 | 4 | as el_bbl_buf_x1 |
| el_bbl_mux2_x1 | 8 | Y, Y_N, VE, VF, a, b, c, d |
| el_bbl_mux2_x2 | 8 | as el_bbl_mux2_x1 |
| el_bbl_mux4_x1 | 16 | Y, Y_N, VE, VF, two nodes under S1 and four under S0 in each network |
| el_cvt_tbuf_x1, el_inv_x1, el_tbuf_x2, el_buf_x1, el_tie, el_tap, el_fill1, el_fill2 | 0 | single-rail or no devices, no axis |

The design review counted ten crossings for the mux4, for networks in which the internal nodes were not shared by both outputs. The fully connected networks of R12 raise that to sixteen.

A cell of n Metal1 pitches has n - 1 inner tracks. Two of them are taken at the axis by the Via1 landings of the PC and PC_b pins, so n - 3 tracks are free for crossings.

| height | pitches | free tracks | fits |
|---|---|---|---|
| 3.78 um | 9 | 6 | buffers only |
| 4.62 um | 11 | 8 | buffers and mux2 |
| 7.98 um | 19 | 16 | every cell |

We chose 4.62 um. el_bbl_mux2_x1 is the central cell and the data-independence target, and at this height its eight crossings would fill the free tracks exactly, with none to spare. A frame of 7.98 um for the one mux4 would more than double the area of every other cell.

### Crossings of the drawn mux2

Drawing el_bbl_mux2_x1 showed that the count above is too low and that the free tracks are not free:

- The gate driver of the history study adds HG, so the rule above gives nine on the drawn netlist (the mirror step counts nine on the exported netlist), with S and S_N on poly. The selects cross on metal too, because no poly bar can join two S gates across the columns between them. With Y, Y_N, VE, VE0, VE1, VF, VF0 and VF1 the drawn mux2 therefore has eleven crossings besides PC and PC_b. They are the nets on both halves of its plan (cells/el_bbl_mux2_x1.plan) other than the rails and the clocks, which are the plan's ten Metal3 rows less PC_b and the Metal1 rows of Y and Y_N.
- A track over the N or P fingers is free only where no source or drain contact lies under it. A trunk across the whole cell can use only the channel between the fingers, which holds three Metal1 trunks beside the gate contacts on them.
- With the ten-column search lifted, the two-layer router on a planned order stopped at 5 of 17 nets at this height, at 7 of 17 at 13 pitches (5.46 um) and did not finish at 15 pitches within the time we gave it (Synthesiser, section Planned cells).

The drawn mux2 therefore keeps the height and routes its crossings on Metal3. The channel carries Y, PC and Y_N on Metal1, and Metal3 rows 0.41 um apart carry the six internal nodes, HG, S, S_N and PC_b. A cell 4.62 um high has room for eleven such rows, and the mux2 uses ten. The cost is Metal3 blocked over the cell and the wiring capacitance of the rows on the internal nodes, which Study of el_bbl_mux2_x1, section Data independence, measures.

Notes:
- el_bbl_mux4_x1 does not fit on Metal1. It stays on the pending list until its frame is decided when it is drawn. The mux2's Metal3 rows are one option, and a double-height cell is the other we see.
- Output isolation devices, which the second review proposes against the boost-phase path (Design review, S1), add YE and YE_N to every BBL cell's crossings. The architecture's mux2 would then need ten, and the height would rise to 13 pitches (5.46 um). The sizing study decides on them. Because every layout is generated, a height change is one number in tech/template.tcl.
- A mirrored pair of pins cannot sit on adjacent tracks, because the axis track lies between any two tracks that mirror onto each other. The innermost pair sits one track either side of the axis, 0.96 um apart.
