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

## Figures

Nominal models, 500 MHz sinusoidal clocks, driven by the study copy of el_bbl_buf_x1 in benches/bbl_chain.sp (Converter study).

| figure | tt, 1.2 V, 25 C | ss, 1.08 V, 125 C |
|---|---|---|
| rising clock of the driver to Z at half swing, 5 fF | 509 ps | 660 ps |
| the same, 20 fF | 599 ps | 803 ps, does not settle before the falling clock |
| time left from Z settled to the falling clock, 5 fF | 430 ps | 252 ps |

Load Z with at most 5 fF at 500 MHz at ss.
