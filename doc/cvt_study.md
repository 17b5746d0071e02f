# Converter study

el_cvt_tbuf_x1 takes the boosted pair A and A_N of a BBL gate and drives a full-swing single-rail Z that EN can switch to high impedance. It is where data leaves the dual-rail datapath. The cell has no clock pin. Its inputs fire it: a sense stage pulls one latch node up only when A and A_N are split by well over a threshold, which happens while the driving gate boosts, and the latch holds while the pair is low, equalised or evaluating.

## Circuit

| device | type | drain | gate | source | w (um) | l (um) |
|---|---|---|---|---|---|---|
| XSET | nmos | SET | A | A_N | 0.50 | 0.13 |
| XSETP | pmos | SET | A | VDD | 0.30 | 0.13 |
| XRESET | nmos | RESET | A_N | A | 0.50 | 0.13 |
| XRESETP | pmos | RESET | A_N | VDD | 0.30 | 0.13 |
| XPUSH | pmos | Q | SET | VDD | 1.00 | 0.13 |
| XPUSH_N | pmos | QB | RESET | VDD | 1.00 | 0.13 |
| XCUT | nmos | Q | SET | QS | 0.50 | 0.13 |
| XCUT_N | nmos | QB | RESET | QBS | 0.50 | 0.13 |
| XQN, XQBN | nmos | QS, QBS | QB, Q | VSS | 0.50 | 0.13 |
| XQP, XQBP | pmos | Q, QB | QB, Q | VDD | 0.15 | 0.30 |
| XENN, XENP | nmos, pmos | EN_N | EN | VSS, VDD | 0.50, 0.74 | 0.13 |
| XZN, XZNEN | nmos | Z, ZN | QB, EN | ZN, VSS | 0.74 | 0.13 |
| XZP, XZPEN | pmos | Z, ZP | QB, EN_N | ZP, VDD | 1.10 | 0.13 |

The study copy is benches/study/el_cvt_tbuf_x1.sp, with the widths as parameters.

- **Sense.** SET is an inverter of A whose NMOS has its source on A_N, so SET falls only when A exceeds A_N by a threshold, whatever the common level of the pair. RESET is its mirror image. A boosted pair is split by a full swing and pulls one of them low. An evaluating pair is split by about 0.3 V, and in the recover phase the old high output stays about a threshold above the low one, which at most fires the side of the value already held.
- **Latch.** Q and QB are two cross-coupled NAND gates of SET and RESET, with weak PMOS keepers. A low SET turns on XPUSH, which pulls Q up, and turns off XCUT, which opens the pull-down of Q, so the write is not a contest of widths. RESET does the same for QB. Both sense nodes are high at rest and while the pair evaluates, so neither sense NMOS ever conducts from the pair into a low latch node.
- **Output.** A three-state inverter from QB drives Z, with the enable devices at the rails. EN_N comes from an inverter inside the cell.

q is not frozen by EN. It follows every boosted value whether the output is enabled or not, and the datasheet states for how long it is undefined after a restart (section Restart).

## The first circuit

We first had the sense NMOS drain straight onto the latch nodes (XSET from QB to A_N, XRESET from Q to A), with the latch pull-ups in series with a PMOS gated by the same input. It worked at every corner, but a held latch loaded the evaluating driver in a way that depended on whether the value changed. With QB low, XSET connected A_N to QB through its channel once A passed a threshold, and with Q high XRESET fed A from Q. Nominally at ss, the driver of the converter evaluated 300 mV on a change and 340 mV on a repeat, and the ring's least evaluated difference fell by 47 mV, to 299.3 mV (278.2 mV over seeds 1 to 20, seed 18). Two ways of blocking the reverse path, a diode-connected NMOS and a PMOS gated by the other latch node in series with each sense device, did not switch the latch at tt or ss. The sense inverters of the present circuit put the sense NMOS on a node that is high whenever the pair evaluates, which removes the change-dependent load. Those runs were made with copies of the netlist in a scratch folder, which were not kept.

## Latch write

The latch must be written while the driver boosts, before its PC falls. With the pull-downs of Q and QB straight to VSS, the write was a contest of XPUSH (1.0 um) against a 0.3 um NMOS held on by the other latch node. At ss, 1.08 V and 25 C and below that contest was lost in some mismatch samples. In benches/cvt_chain.sp (`signoff sim signoff/el_cells.toml cvt_chain --corner ss --samples 40 --at temp=25,0,-40`) Z was wrong in 2 of 40 samples at 25 C, 4 at 0 C and 6 at -40 C, and in sample 1 at 25 C it missed every falling change. XCUT and XCUT_N remove the contest.

We sized them on the extracted cell in the sign-off ring, with 40 samples at each point (`signoff sim signoff/el_cells.toml bbl_ring --corner tt,ss --samples 40`, and `--corner ss --at temp=25,0,-40` for the cold points). The setup margin is the least over the samples. Stage 3's swing, that of the converter's driver, comes from a copy of the run deck of ss samples 29 and 24 that also prints each stage's least swing (a scratch edit, not kept).

| XPUSH (um) | XCUT, XQN (um) | setup, tt | setup, ss 125 C | setup, ss 25 C | setup, ss -40 C | stage 3 swing, ss, samples 29 / 24 |
|---|---|---|---|---|---|---|
| 1.00 | none, XQN 0.30 | 345.7 ps | 132.5 ps | 80.1 ps | fails in 7 samples | 0.941 / 0.949 V |
| 1.00 | 0.30 | 332.4 ps | 96.2 ps | 59.8 ps | 35.8 ps | 0.924 / 0.933 V |
| 0.50 | 0.50 | 346.9 ps | 130.8 ps | 97.5 ps | 77.8 ps | 0.928 / 0.936 V |
| 0.74 | 0.50 | 353.1 ps | 140.8 ps | 104.6 ps | 86.2 ps | 0.925 / 0.932 V |
| 1.00 | 0.50 | 362.4 ps | 153.3 ps | 117.7 ps | 98.6 ps | 0.922 / 0.932 V |
| 1.00 | 0.74 | 375.9 ps | 174.9 ps | 138.8 ps | 122.3 ps | 0.920 / 0.930 V |

No variant with the series devices had a wrong Z at any point. Wider series devices speed the fall of QB, which is the slow edge because it now passes two NMOS, but in standby XQN or XQBN is the off device of the held latch, and its leakage grows with its width. With the driver in standby, EN low and q = 0, the study copy draws 113.8, 118.4, 135.9 and 158.1 pA from VDD at tt for the ratioed latch and for 0.30, 0.50 and 0.74 um, and 772, 770, 803 and 850 pA at ss (`benches/study/run.sh benches/study/cvt_standby.cir CORNER w_holdn=W w_cut=W`). We drew 0.50 um with XPUSH at 1.00 um, which keeps at least 98.6 ps of setup margin at ss and -40 C for 19% more leakage at tt. The series devices lower the swing of the converter's driver by about 20 mV at ss, 2% of it, and leave its evaluated difference within 1 mV. We did not trace where that charge goes. The cell is one site wider than the ratioed one, because the N diffusion of the latch now ends beside the sense devices and needs a break there.

## Comparison with trip points

The trip-point latch is the same cell, series devices included, with the sources of XSET and XRESET on VSS (benches/study/cvt_trip.sp), so each sense inverter fires on the level of its own input. We ran both in benches/bbl_chain.sp, the ring of four fourteen-device buffers (study copies) with the converter reading the last stage, an N stage, with 5 fF on Z. The ring checks Z from the falling PC of its driver to the next rising one (14 checks a run). Each corner ran the nominal models and seeds 1 to 20 of the kit's mismatch sections:

    benches/study/run.sh benches/bbl_chain.sp CORNER
    SEED=N benches/study/run.sh benches/bbl_chain.sp CORNER
    CVT=benches/study/cvt_trip.sp SEED=N benches/study/run.sh benches/bbl_chain.sp CORNER

Times are from the driver's rising PC crossing half the supply. The hold column is when the latch crosses over for a new value, and the setup column is the time left between Z settling within a tenth of the supply and the falling PC crossing half the supply. The worst of the 20 samples is given with its seed.

| converter | corner | runs with a wrong Z | latch crosses, earliest (ps) | setup margin, least (ps) | rising PC to Z at half swing, latest (ps) | ring's evaluated difference, least (mV) |
|---|---|---|---|---|---|---|
| differential | tt | 0 of 20 | 389 (11) | 414 (7) | 525 (7) | 318.1 (18) |
| differential | ss | 0 of 20 | 473 (15) | 233 (7) | 678 (7) | 336.5 (2) |
| differential | ff, -40 C | 0 of 20 | 328 (11) | 532 (7) | 427 (7) | 317.4 (15) |
| differential | ff, 125 C | 0 of 20 | 346 (11) | 498 (7) | 455 (7) | 352.9 (7) |
| trip points | tt | 0 of 20 | 314 (11) | 482 (7) | 456 (7) | 316.7 (6) |
| trip points | ss | 0 of 20 | 387 (6) | 308 (7) | 605 (7) | 337.2 (2) |
| trip points | ff, -40 C | 14 of 20, at most 11 of 14 checks | -580 (10) | | | 317.5 (15) |
| trip points | ff, 125 C | 20 of 20, at most 11 of 14 checks | -561 (12) | | | 352.9 (7) |

At ff the evaluated levels of both outputs reach 0.93 to 0.96 V (max_eval_level_V in the nominal runs), both sense inverters of the trip-point latch fire during the evaluation, and the latch takes the new value half a period early or loses it. The differential latch passed every run, and it is the one drawn. Neither moves the driver's evaluated difference measurably. With the nominal models and the differential latch the ring's least evaluated difference stays within 1.2 mV of the ring without a converter (Sizing of el_bbl_buf_x1, section Evaluation and boost).

## Sign-off

signoff simulates the extracted cell on stage 3 of benches/bbl_ring.sp, the ring of every clocked cell (Sizing of el_bbl_buf_x1, section Ring bench), behind the mux in benches/cvt_chain.sp and in the restart chains of benches/bbl_restart.sp, with the kit's mismatch, and runs the tbuf_cap bench at tt and ss. benches/cvt_chain.sp drives the mux's three inputs as benches/pc_charge.sp does, each through two el_bbl_buf_x1, and an N-phase el_bbl_buf_x1 between the mux and the converter. It checks Z after every one of the mux's 64 input transitions (65 checks a run). The figures come from the CI run of the commit that drew the series devices (CI budget, section Measured):

| row | limit | result, worst with its sample |
|---|---|---|
| chain_z_wrong_bits, 40 samples at tt and at ss | at most 0 | 0 in every run |
| chain_z_hold_margin | at least 0 ps | 433.6 ps (tt, sample 40) |
| chain_z_setup_margin | at least 0 ps | 153.3 ps (ss, sample 19) |
| cvt_chain_z_wrong_bits, 40 samples at ss at 25, 0 and -40 C | at most 0 | 0 in every run |
| cvt_chain_z_hold_margin | at least 0 ps | 549.1 ps (25 C, sample 31) |
| cvt_chain_z_setup_margin | at least 0 ps | 104.5 ps (-40 C, sample 26) |
| restart_z_wrong_bits, 10 samples at tt and at ss | at most 0 | 0 in every run |
| tbuf_zcap_ratio | at most 1 | 0.607 (ss) |
| tbuf_cap_check | 9.9 to 10.1 fF | 10.0 fF |

In the same run the latest change of Z reached half swing 573 ps (tt) and 753 ps (ss) after the driver's rising PC in the ring, and 807 ps at ss and -40 C behind the mux (figure z_delay_ps, which no row bounds). The same run passed drc, lvs, pex, lef, original and abutment with the other four cells, and logic at tt and ss on the vectors of signoff/el_cells.toml (set, hold, reset, output off, a value taken while the output is off, and the output on again). The converter lowers the swing of its driver in the ring (section Load on the driver).

## Load on the driver

In the four-stage ring that signoff ran until issue 16 (benches/bbl_chain.sp, on the drawn eleven-device buffer and the converter of b62dc2d with the ratioed latch, extracted), the converter's driver lost swing. At ss, sample 29 of the full sign-off run of b62dc2d gave a least swing of 0.893 V against the 0.9 V of the chain_swing row, and 6 of the 80 runs fell short, all in stage 3. We ran that sample's deck again from signoff's run folder, with each stage's swing printed:

| sample 29 at ss, extracted cells | stage 0 | stage 1 | stage 2 | stage 3 |
|---|---|---|---|---|
| as in the bench | 0.997 V | 1.009 V | 1.002 V | 0.893 V |
| the converter's inputs on VSS | 0.995 V | 1.011 V | 1.001 V | 0.992 V |

Stage 3's swing depends on the data: 0.893 V on two of the four boosts of the pattern and 0.945 to 0.984 V on the others. We expect that this is the charge of SET or RESET, recharged while its input was low, going into the driver's low output when the sense NMOS fires, but we did not measure it apart. The series devices of the present latch take about 20 mV more from it at ss (section Latch write). In benches/bbl_ring.sp the least swing at ss is that of the stage that drives the mux's select, which is lower still (Sizing of el_bbl_buf_x1, section Ring bench).

## Hold and setup

The converter never closes on the falling PC (design review R7), because nothing in it is clocked. From the rows above:

- **Hold against the falling PC.** While the driver's PC falls, the pair is split only in the sense of the value held. Z stays within 2.6 mV of its rail from the falling PC to the next rising one in every run of the differential latch (figure z_worst_error_V), and the latch crosses over for a new value at least 389 ps (tt) and 473 ps (ss) after that rising PC crosses half the supply, so Z never changes during an evaluation.
- **Setup against the rising PC.** Z settles within a tenth of the supply at most 586 ps (tt) and 767 ps (ss) after the rising PC crosses half the supply, which leaves at least 414 ps and 233 ps before the falling PC takes the inputs away. These are figures of the schematic study copies of the converter and of the fourteen-device buffer. Behind the drawn eleven-device buffer the extracted cells leave at least 362.4 ps at tt and 153.3 ps at ss in the sign-off ring, and 104.5 ps at ss and -40 C behind the mux (section Sign-off).

signoff holds the extracted cell to both, with 40 mismatch samples at tt and ss in the ring (rows chain_z_hold_margin and chain_z_setup_margin, at least 0 ps) and at ss at 25, 0 and -40 C behind the mux (rows cvt_chain_z_hold_margin and cvt_chain_z_setup_margin).

## Delay

From the driver's rising PC crossing half the supply to Z at half swing, on the study copies with nominal models, latest of the checked changes (`benches/study/run.sh benches/bbl_chain.sp CORNER zload=LOAD`). The extracted cells' figures are in section Sign-off.

| corner | 5 fF | 20 fF |
|---|---|---|
| tt | 509 ps | 599 ps |
| ss | 660 ps | 803 ps, and Z is still 0.164 V from its rail at the falling PC |

We compared the bench's interpolated figure once, on the ratioed latch of b62dc2d, with a crossing search on the waveform of the nominal tt run, written out with wrdata and searched in Python (a scratch script, not kept). It found Z rising 525.5 ps and falling 482.4 ps after PC_b rose through half the supply, where the bench printed z_delay_ps = 525.508 as the later of the two.

Most of the delay is the input itself: a sinusoidal PC takes about a quarter period to split the pair by the 0.7 V or so that fires a sense inverter. With 20 fF at ss the x1 output does not settle within a tenth of the supply before the falling PC, so the cell is specified for 5 fF at 500 MHz at ss. With the ratioed latch, wider output devices (1.0 and 1.5 um) still left Z 0.083 V from its rail there. We expect the rest is QB, which falls through the two series NMOS of the latch, but did not measure it apart.

## Restart

After a restart from standby the first stages boost values that were never evaluated from valid data, and the converter cannot tell them from data (design review E4). We chose to state it in the datasheet rather than freeze q with EN, which would put an enable device in series with each sense path: behind a pipeline of n BBL stages from an input-defined source, Z is undefined for n - 1 periods after the first clock restarts, and it holds its last value through standby. The user holds EN low for that long where the output must not show them.

benches/bbl_restart.sp checks that promise for four stages. Two chains of four buffers, each read by a converter, run four periods, stop with PC at its trough (PC_b falls to its trough half a period later), stay in standby for ten periods and restart, one with PC first and one with PC_b first. Z is checked on every window before the stop, through the whole standby, and on every window from three periods after the restart.

| corner | command | checked | wrong | last wrong window after the restart |
|---|---|---|---|---|
| tt | `benches/study/run.sh benches/bbl_restart.sp tt` | 20 | 0 | 2 periods |
| ss | `benches/study/run.sh benches/bbl_restart.sp ss` | 20 | 0 | 2 periods |
| ss, 1 us of standby | `benches/study/run.sh benches/bbl_restart.sp ss standby=500` | 20 | 0 | 2 periods |
| tt, checked from two periods | `benches/study/run.sh benches/bbl_restart.sp tt stages=3` | 20 | 1 | 2 periods |

The last row checks from two periods after the restart and fails, so the bench catches a promise one period too short. signoff runs the bench on the extracted cells at tt and ss with 10 mismatch samples (row restart_z_wrong_bits).

## Capacitance of Z with the driver off

benches/tbuf_cap.sp holds Z of two converters with EN low, one holding q = 0 and one q = 1, and Z of two sg13g2_ebufn_2 with TE_B high and A low and high, on one ideal ramp from 0 to the supply and back over 10 ns. Each Z has its own zero-volt source, and the capacitance is the charge over both ramps divided by twice the swing. A plain 10 fF capacitor on the same ramp checks the method.

| netlists | command | corner | q = 0 (fF) | q = 1 (fF) | sg13g2_ebufn_2, A = 0, 1 (fF) | ratio of the larger | 10 fF check |
|---|---|---|---|---|---|---|---|
| study copy, kit schematic | `benches/study/run.sh benches/tbuf_cap.sp tt` | tt | 2.856 | 3.337 | 4.557, 5.526 | 0.604 | 10.00 |
| study copy, kit schematic | the same with ss | ss | 2.912 | 3.301 | 4.566, 5.511 | 0.599 | 10.00 |
| extracted, both cells | `signoff sim signoff/el_cells.toml tbuf_cap --corner tt` | tt | 3.236 | 3.219 | 4.952, 5.358 | 0.604 | 10.00 |
| extracted, both cells | the same with `--corner ss` | ss | 3.298 | 3.283 | 5.018, 5.435 | 0.607 | 10.00 |

signoff holds the ratio to at most 1 (row tbuf_zcap_ratio) and the check capacitor to 10 fF within 1% (row tbuf_cap_check), at tt and ss. Longer and shorter ramps (2 and 40 ns) moved the figures by 1.3% or less on the first circuit and were not rerun.

In the netlist of `signoff extract`, Z couples 0.34 fF to Q, against 0.16 fF in the ratioed cell of 2c02541, because Q now also reaches the N diffusion of XCUT next to the output stage. That accounts for the 0.16 fF that Z gained. On the study copy the latch's series devices added 0.11 fF at tt with q = 1 and nothing at ss, which we did not trace.

We compared the tt figure of the extracted cell of b62dc2d, whose output stage is the one drawn now, once with a hand calculation from its extracted netlist, evaluated in a scratch script. The junction terms use the JUNCAP2 charge of the lv model cards at 25 C over the 0 to 1.2 V swing, and the overlap terms the PSP overlap charge with its depletion and the outer fringe. The threshold and gate capacitance of the on pass device come from the model's operating point, and the swing of the node behind it (ZN reaches 0.868 V, ZP falls to 0.335 V) from the extracted run.

| term | q = 0 (fF) | q = 1 (fF) |
|---|---|---|
| wiring on Z, without the capacitance to ZN or ZP, which moves with Z | 0.824 | 0.823 |
| junction of the NMOS drain on Z (ad 0.2516 um2, pd 2.16 um) | 0.257 | 0.257 |
| junction of the PMOS drain on Z (0.374 um2, 2.88 um) | 0.344 | 0.344 |
| NMOS overlap and fringe, Z side | 0.369 | 0.336 |
| PMOS overlap and fringe, Z side | 0.347 | 0.405 |
| channel of the on pass device, cgg (vdd - vth) | 0.212 | 0.184 |
| node behind it: wiring, two junctions, two overlaps | 0.742 | 0.712 |
| total | 3.097 | 3.061 |
| bench, extracted b62dc2d, tt | 3.073 | 3.057 |

The two agree within 0.8%. The wiring, the drain junctions and the overlaps alone give 2.14 and 2.17 fF, and the on pass device with the node behind it makes up the rest. The same method on the kit's schematic netlist gives 4.639 and 5.559 fF against the bench's 4.557 and 5.526 fF.

## Standby

benches/study/cvt_standby.cir sets q with a pulse on A or A_N, applies every state of A, A_N and EN, and averages the currents over the last 1 ms of a 10 ms transient, because Z behind an off driver settles by leakage. Z carries 4.5 fF and nothing else. sg13g2_ebufn_2 sits on its own supply in the same deck. `benches/study/run.sh benches/study/cvt_standby.cir CORNER`, study copy:

| A, A_N | EN | q | from VDD, tt (pA) | from VDD, ss (pA) |
|---|---|---|---|---|
| 0, 0 (the driver in standby) | 0 | 0 | 135.9 | 803 |
| 0, 0 | 0 | 1 | 141.6 | 736 |
| 0, 0 | 1 | 0 | 220.4 | 1355 |
| 0, 0 | 1 | 1 | 188.3 | 1046 |
| 0, 1 | 0 | 0 | 136.0 | 725 |
| 0, 1 | 1 | 0 | 220.5 | 1276 |
| 1, 0 | 0 | 1 | 141.7 | 657 |
| 1, 0 | 1 | 1 | 188.4 | 967 |

| sg13g2_ebufn_2, A | TE_B | from VDD, tt (pA) | from VDD, ss (pA) |
|---|---|---|---|
| 0 | 0 (on) | 267.1 | 1102 |
| 1 | 0 (on) | 213.4 | 756 |
| 0 | 1 (off) | 90.1 | 696 |
| 1 | 1 (off) | 113.7 | 849 |

In the standby state of its driver the converter draws 136 to 142 pA at tt and 736 to 803 pA at ss with the output off, against 90 to 114 pA and 696 to 849 pA for the kit cell with its driver off, and at most 220.5 pA and 1355 pA with the output on. It grows with the width of the latch pull-downs (section Latch write). A held input at VDD draws 13 to 46 pA at tt and up to 107 pA at ss of gate and junction leakage, which its driver supplies. The same deck with the extracted cell (`CVT=build/extracted/el_cvt_tbuf_x1.spice`) was within about 5% of every row. The signoff bench standby_leakage, which will take these rows over, is not written yet.
