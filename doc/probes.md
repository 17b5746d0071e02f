# Probes for the second review

These probes settle three cases of the second review before the cells exist. Case 1 runs a schematic-level netlist of el_bbl_mux2_x1 in ngspice, case 2 one of el_bbl_buf_x1, and case 3 runs two behavioural buffer models in Icarus Verilog. The decks and models are in benches/probes. Their netlists are written out in the decks, not exported from xschem, and every width is untuned. Nothing here is part of the build.

## Case 1: path from Y to Y_N through the evaluation networks during boost

### Netlist

mux2_boost_path.cir holds two versions of el_bbl_mux2_x1, both driven by the same data sources.

- The gated cell follows the architecture, with a header and a footer gated by PC_b, a bridge, the boost stage and the fully connected networks.
- The isolated cell adds one NMOS gated by PC_b between Y and YE and one between Y_N and YE_N. The networks then end on YE and YE_N, and the bridge stays on Y and Y_N.

The pull-up is as in the architecture. We derived the pull-down so that the output opposite the pulled-up one is pulled down:

| device | drain | gate | source |
|---|---|---|---|
| pull-down, true, data 1 | Y | D1_N | c |
| pull-down, false, data 1 | Y_N | D1 | c |
| pull-down, true, data 0 | Y | D0_N | d |
| pull-down, false, data 0 | Y_N | D0 | d |
| select | c | S | VF |
| select, false | d | S_N | VF |

Every device is w=0.5u l=0.13u, NMOS and PMOS alike (header, footer, bridge, boost, evaluation and isolation devices). PMOS bulks are on VDD and NMOS bulks on VSS. The corner is mos_ss at 1.08 V and 125 C.

The operating point alone is not usable for the held state. In several input cases op settled on the metastable point of the latch (Y = Y_N = 0.528 V, 6 uA through the boost stage) in spite of a nodeset. The deck therefore clamps Y to 1.08 V and Y_N to 0 V with .ic, releases them in a 2 ns transient and averages the supply currents over the last 0.5 ns. For full-swing data this gives 0.545 nA from PC, the same as a 10 us settling run from 0 V internal nodes (0.55 nA).

Run:

    run=$(mktemp -d)
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/probes/mux2_boost_path.cir $run
    cd $run && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b mux2_boost_path.cir | grep -E 'EVALUATE|HOLD'

### Function in evaluation

With PC = 0, PC_b = 1.08 V and full-swing inputs, Y is above Y_N exactly when the selected data is 1, in all eight input states.

| cell | Y - Y_N, selected data 1 | Y - Y_N, selected data 0 |
|---|---|---|
| gated | +55 mV | -55 mV |
| isolated | +42 mV | -42 mV |

Both are well below the evaluated-difference target (Sizing of el_bbl_buf_x1, section Offset with mismatch). The widths are untuned and the pull-up stack is three devices deep (header, select, data), so this is expected, but the isolation devices cost a further 13 mV.

### Held state

PC = 1.08 V, PC_b = 0, Y held high. I(PC) is drawn from PC and I(PC_b) flows into PC_b. Charge is I(PC) over a 1 ns boost phase. S = 1.08 V and S = 0 give the same figures to four digits, so the first rows cover both.

| S, S_N | D1, D1_N and D0, D0_N | gated I(PC) | gated I(PC_b) | gated Y, Y_N | charge in 1 ns | isolated I(PC), I(PC_b) |
|---|---|---|---|---|---|---|
| full swing | full swing, four data values | 0.55 to 0.72 nA | 0.60 to 0.78 nA | 1.080 V, 2 uV | 0.0007 fC at most | 0.29 nA, 0.35 nA |
| full swing | all four at 0.58 V | 8.05 uA | 8.05 uA | 1.033 V, 21 mV | 8.05 fC | 0.30 nA, 0.35 nA |
| full swing | all four at 0.38 V | 0.340 uA | 0.339 uA | 1.078 V, 0.8 mV | 0.34 fC | 0.30 nA, 0.35 nA |
| full swing | 0.58/0.38 per pair, four data values | 0.9018 uA, spread 52 pA | 0.9008 uA | 1.075 V, 2.1 mV | 0.90 fC, spread 0.00005 fC | 0.30 nA, 0.35 nA |
| 0.58/0.38 | full swing, D1 = D0 | 0.55 to 0.59 nA | 0.59 to 0.66 nA | 1.080 V, 1 uV | 0.0006 fC | 0.29 nA, 0.34 nA |
| 0.58/0.38 | full swing, D1 different from D0 | 0.363 uA | 0.363 uA | 1.078 V, 0.8 mV | 0.36 fC | 0.30 nA, 0.35 nA |
| 0.58/0.38 | 0.58/0.38 per pair, D1 = D0 | 0.902 uA | 0.901 uA | 1.075 V, 2.1 mV | 0.90 fC | 0.30 nA, 0.35 nA |
| 0.58/0.38 | 0.58/0.38 per pair, D1 different from D0 | 1.053 uA | 1.052 uA | 1.074 V, 2.5 mV | 1.05 fC | 0.30 nA, 0.35 nA |

VDD delivers at most 0.12 nA in every case, so the current in the gated cell goes from PC through the boost PMOS, Y, the data devices and Y_N to PC_b, as the reviewers stated. It is a real path whenever a data pair sits between the rails, and it is largest with both rails of every pair at 0.58 V (8 uA, with Y pulled down by 47 mV).

At fixed levels the current hardly depends on the data value when S is full swing (52 pA), because exchanging D1 and D1_N maps the pull-up path through a onto the pull-down path through c. A select pair between the rails opens a second path through VE and VF between a and b, and the current then depends on whether D1 and D0 agree (0.15 uA at 0.58/0.38, 0.36 uA with full-swing data). Over a 1 ns boost this is 0.15 to 0.36 fC of spread, against the reviewers' budget of about 1.3 fC. The level dependence is larger still, 0.34 to 8.05 fC between the 0.38 V and the 0.58 V cases.

The isolation devices reduce every case to leakage, 0.29 to 0.30 nA from PC and 0.34 to 0.35 nA into PC_b, with a spread below 0.01 nA.

| condition | figure | result |
|---|---|---|
| function in evaluation, both cells | correct in 8 of 8 states, 55 mV and 42 mV | holds, margin short of the target |
| path PC to PC_b, gated cell, data between rails | 0.34 to 8.05 uA | claim holds |
| path PC to PC_b, gated cell, full-swing data and select | 0.55 to 0.72 nA | leakage |
| data spread over 1 ns, gated cell | 0.00005 fC (select full swing), 0.15 to 0.36 fC (select between rails) | a quarter of the 1.3 fC budget at worst |
| path PC to PC_b, isolated cell, every case | 0.29 to 0.30 nA | fix works |

## Case 2: restart from standby with PC rising first

### Netlist

buf_restart.cir holds three copies of el_bbl_buf_x1 with the eleven devices of the architecture. Every device is w=0.5u l=0.13u, PMOS bulks are on VDD and NMOS bulks on VSS, and each output carries 4.5 fF, the load of the charge probe. The corner is mos_tt at 1.2 V and 25 C.

Every run starts in standby, with PC and PC_b at 0 V and Y, Y_N, VE and VF set to 0 V by .ic.

- The restart cell keeps PC_b at 0 V and both inputs at 0 V, as they are when the driver is in standby. PC ramps from 0 to 1.2 V between 1 ns and 1.5 ns.
- The two cycle cells get full-swing data (A = 1.2 V and A = 0). PC_b rises to 1.2 V by 0.5 ns and the cells evaluate until 1 ns. PC_b then falls while PC rises, both between 1 ns and 1.5 ns.

The boost phase ends at 2 ns, half a period at 500 MHz after PC starts to rise, and Y and Y_N are read there. The restart cell is run seven times, once symmetric and then with one asymmetry at a time in each sense: 1 mV on A or on A_N, 1 fF extra on Y or on Y_N, and one boost PMOS 2% wider (0.51 um). The cycle cells are read from the symmetric run.

Run:

    run=$(mktemp -d)
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/probes/buf_restart.cir $run
    cd $run && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b buf_restart.cir | grep -E 'RESTART|CYCLE'

### Results

| restart cell | Y, Y_N at end of PC ramp | Y, Y_N at end of boost | Y - Y_N at end of boost | latched |
|---|---|---|---|---|
| symmetric | 0.461 V, 0.461 V | 0.585 V, 0.585 V | +25 pV | none, metastable |
| A at 1 mV | 0.461 V, 0.461 V | 0.585 V, 0.585 V | +9.8 nV | none |
| A_N at 1 mV | 0.461 V, 0.461 V | 0.585 V, 0.585 V | -9.8 nV | none |
| 1 fF extra on Y | 0.381 V, 0.528 V | 0 V, 1.200 V | -1.200 V | 0 |
| 1 fF extra on Y_N | 0.528 V, 0.381 V | 1.200 V, 0 V | +1.200 V | 1 |
| true boost PMOS 2% wider | 0.471 V, 0.454 V | 1.1997 V, 30 uV | +1.1997 V | 1 |
| false boost PMOS 2% wider | 0.454 V, 0.471 V | 30 uV, 1.1997 V | -1.1997 V | 0 |

| cycle cell | Y, Y_N at end of evaluation | Y, Y_N at end of boost | latched |
|---|---|---|---|
| A = 1.2 V, A_N = 0 | 0.230 V, 0.139 V | 1.1996 V, 2.6 uV | 1 |
| A = 0, A_N = 1.2 V | 0.139 V, 0.230 V | 2.6 uV, 1.1996 V | 0 |

When PC rises first, both boost PMOS have their gates at 0 V and charge Y and Y_N together. Header, footer, bridge and evaluation devices are all off, so nothing in the cell separates the outputs. The symmetric cell stays on the metastable point for the whole boost phase and ends it with both outputs at 0.585 V, so the next gate sees both rails of its input near mid-rail.

An input offset hardly separates them. Each input gates one evaluation device on each output (A drives the true pull-up and the false pull-down), and with the header and footer off VE and VF float near 0 V, so 1 mV on one input loads both outputs almost equally. It leaves 10 nV between them at the end of the boost, in the data's sense. With PC held high past the phase (tran stop at 4n) the 1 mV cases reach 0.6 V of difference at 3.3 ns and the symmetric one at 3.7 ns, in the sense of its 25 pV residue.

Asymmetry on the output nodes decides the value during the ramp. With 1 fF extra (a fifth of the load) the heavier output rises more slowly and ends low, and with a 2% wider boost PMOS the output that it charges ends high. Both latch to full swing well before the end of the boost.

The claim holds. After standby with PC first, the buffer latches a value set by output capacitance or boost PMOS mismatch, or stays at mid-rail through the boost when those match. The input pair takes no part. With PC_b first the same cell evaluates 91 mV of difference and latches the data to 1.1996 V and 2.6 uV.

## Case 3: the register model samples its driver's return to zero

### Models

model_race.v holds the buffer in two forms, with the same ports.

| model | q | Y, Y_N |
|---|---|---|
| bbl_buf_edge | A sampled on the rising PC pin, as in the architecture | PC & q, PC & !q |
| bbl_buf_eval | follows A while PC is low, PC_b is high and A differs from A_N, holds otherwise | PC & q, PC & !q |

Both carry a specify block from PC to Y and Y_N with 50 ps rise and 40 ps fall (`T_RISE`, `T_FALL`). Icarus applies it only with `-gspecify`, so the same source gives the runs with and without delays.

model_race_tb.v builds the chain P0 -> N1 -> P1 -> N2 -> P2 at 500 MHz. P0 is fed with held full-swing data from a 16-bit pattern, so every stage input returns to zero like a real BBL output. N stages have their PC pin on PC_b and their PC_b pin on PC. Each output is checked in the middle of its own boost phase against the pattern, both rails, for 62 cycles. `SKEW` sets how many picoseconds PC_b leads PC (negative when it lags). At zero skew, `PCB_FIRST` makes the testbench assign PC_b before PC in the same time step. The pattern holds 31 ones in the checked cycles, so 31 errors means that a stage latched 0 every cycle.

Run all rows (each run compiles in its own temporary folder):

    benches/probes/model_race.sh

A single row, for example the register model with PC_b leading by 20 ps and delays on:

    iverilog -gspecify -DSKEW=20 -o race.vvp benches/probes/model_race.v benches/probes/model_race_tb.v && vvp -n race.vvp

### Results

| model | clock condition | output delays | errors n1, p1, n2, p2 | result |
|---|---|---|---|---|
| register | same time step, PC assigned first | none | 31, 31, 31, 31 | N stages latch the P outputs' return to zero |
| register | same time step, PC_b assigned first | none | 0, 31, 31, 31 | P1 latches N1's return to zero |
| register | PC_b leads by 20 ps | none | 0, 31, 31, 31 | P1 latches N1's return to zero |
| register | PC_b lags by 20 ps | none | 31, 31, 31, 31 | N1 latches P0's return to zero |
| register | same time step, either order | fall 40 ps | 0, 0, 0, 0 | correct |
| register | PC_b leads or lags by 20 ps | fall 40 ps | 0, 0, 0, 0 | correct |
| register | PC_b leads by 20 ps | fall 10 ps | 0, 31, 31, 31 | P1 latches N1's return to zero |
| evaluation latch | same time step, either order | none | 0, 0, 0, 0 | correct |
| evaluation latch | PC_b leads or lags by 20 ps | none | 0, 0, 0, 0 | correct |
| evaluation latch | same time step in either order, or PC_b leading or lagging by 20 ps | fall 40 ps | 0, 0, 0, 0 | correct |

A trace with `-DTRACE` (register model, PC_b leading by 20 ps) shows the mechanism. N1 holds a 1 from 6000 ps, PC_b falls at 7000 ps and takes N1 to 0 0, and at 7020 ps P1 latches 0. The evaluation latch takes the 1 at 6020 ps, when PC falls with N1 still boosted, and keeps it through both edges.

The claim holds. With zero-delay outputs the register model latches the driver's return to zero whenever the driver's clock moves first, and at zero skew the result depends only on the order in which the simulator runs two processes of one time step. Output delays mask this only while the driver's fall delay exceeds the clock skew (40 ps against 20 ps passes, 10 ps fails), which is a hold margin that the circuit does not have. The circuit resolves the difference that it evaluated before its PC_b fell, which is what the evaluation latch describes. The evaluation latch carries the pattern through four stages in every condition tried. Adopting it would turn the Liberty `ff` group into a level-sensitive latch enabled by !PC & PC_b, with constraints against the closing edge.
