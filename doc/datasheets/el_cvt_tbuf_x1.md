# el_cvt_tbuf_x1

Dual-rail to single-rail converter with a three-state output. It reads the boosted outputs of a BBL gate, holds their value in a latch and drives Z to full swing while EN is high. The cell has no clock pin and works behind a P gate or an N gate.

| pin | direction | function |
|---|---|---|
| A, A_N | input | dual-rail data from a BBL gate |
| EN | input | output enable, active high |
| Z | output, three-state | q while EN is high, high impedance while EN is low |
| VDD, VSS | supply | |

## Function

q is set when A is boosted above A_N and reset when A_N is boosted above A, and it holds while both are low, equalised or evaluating. Z = EN ? q : z. EN does not freeze q: q follows every boosted value while EN is low too.

Z changes after the rising clock of the driving gate and holds from its falling clock through the next evaluation. Both rails high is not a legal input.

## Restart from standby

After both clocks have been stopped low and restarted, with either clock first, the first stages of a pipeline boost values that were never evaluated from valid data, and the converter takes them for data. Behind a pipeline of n BBL stages fed from an input-defined source, Z is undefined for n - 1 periods after the first clock restarts, and valid from then on. Through the standby itself Z keeps the last value. Hold EN low for those periods where the output must not show them.

The bench bbl_restart checks this for four stages at tt and ss (Converter study, section Restart).

## Operating conditions

The cell is specified with 500 MHz sinusoidal power clocks on its driver, from -40 to 125 C. signoff checks it on the extracted cells at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) in the sign-off ring, and at ss at 25, 0 and -40 C behind el_bbl_mux2_x1, with 40 mismatch samples at each point and no wrong Z in any of them (Converter study, section Sign-off). The cell is not specified at lower clock frequencies. At 100 MHz the converter takes 3 wrong values at fs, 1.32 V and 125 C, and at 50 MHz its drivers compute wrong bits at ff and at fs, 1.32 V and 125 C, in the sign-off ring with nominal models.

## Figures

Behind the drawn el_bbl_buf_x1, extracted cells, worst of 40 mismatch samples, 5 fF on Z. The tt and ss columns come from the sign-off ring and the ss, -40 C column from the chain behind the mux (Converter study, section Sign-off).

| figure | tt, 1.2 V, 25 C | ss, 1.08 V, 125 C | ss, 1.08 V, -40 C |
|---|---|---|---|
| rising clock of the driver to Z at half swing | 573 ps | 753 ps | 807 ps |
| time left from Z settled to the falling clock | 362 ps | 153 ps | 105 ps |

The study table below is for the schematic study copies of this converter and of a fourteen-device el_bbl_buf_x1 that the library does not ship, in benches/bbl_chain.sp with nominal models (Converter study, sections Hold and setup and Delay). Use the table above for a budget.

| figure | tt, 1.2 V, 25 C | ss, 1.08 V, 125 C |
|---|---|---|
| rising clock of the driver to Z at half swing, 5 fF | 509 ps | 660 ps |
| the same, 20 fF | 599 ps | 803 ps, does not settle before the falling clock |
| time left from Z settled to the falling clock, 5 fF | 430 ps | 252 ps |

Load Z with at most 5 fF at 500 MHz at ss.
