el_bbl_buf_x1 offset, bisected on the input difference of one evaluation

.include cell.sp
.param vdd=1.2 freq=500e6 load=4.5f
.param delta=0 history=1 span=0.15 probe=0
.csparam per={1/freq}
.csparam span_v={span}
.csparam probe_v={probe}

* CLOCKS
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* INPUTS
* The first evaluation latches a full-swing value, which is the history. While that
* value is boosted the inputs move to vdd/2 split by delta for the evaluation under test.
VA      A     0  PWL(0 {vdd*(1+history)/2} {0.4/freq} {vdd*(1+history)/2} {0.6/freq} {vdd/2+delta/2})
VAN     A_N   0  PWL(0 {vdd*(1-history)/2} {0.4/freq} {vdd*(1-history)/2} {0.6/freq} {vdd/2-delta/2})

* GATE UNDER TEST AND RECEIVER
XDUT    A  A_N  PC   PC_b Y  Y_N  VDD VSS el_bbl_buf_x1
XNEXT   Y  Y_N  PC_b PC   Z  Z_N  VDD VSS el_bbl_buf_x1
CY      Y    0  {load}
CYN     Y_N  0  {load}
CZ      Z    0  {load}
CZN     Z_N  0  {load}

.control
set noaskquit

* This ngspice evaluates devices on several threads even with OMP_NUM_THREADS=1.
set num_threads=1

* Samples fall on a grid of 1/128 period. The evaluation under test ends at
* 1.25 periods, where PC crosses PC_b, and its boost tops at 1.5 periods.
let step = per/128
let t_stop = 1.5*per
let at_cross = 160
let at_top = 192

let flip = vector(2)
let own = vector(2)
let bracket_errors = 0
let top = 0
let cross = 0
let d = 0
let lo = 0
let hi = 0

* BISECTION, ONCE FOR EACH HISTORY
let h = 0
while h < 2
  let history_now = 1 - 2*h
  alterparam history = $&history_now
  let lo = -span_v
  let hi = span_v
  let k = 0
  while k < 11
    if k = 0
      let d = hi
    else
      if k = 1
        let d = lo
      else
        let d = (lo + hi)/2
      end
    end
    alterparam delta = $&d
    reset
    tran $&step $&t_stop 0 $&step
    linearize
    let top_now = v(y)[at_top] - v(y_n)[at_top]
    let cross_now = v(y)[at_cross] - v(y_n)[at_cross]
    set top_text = "$&top_now"
    set cross_text = "$&cross_now"

    * Vectors made in a transient plot vanish with it, so the results are carried
    * across in strings and the state is kept in the constants plot.
    destroy all
    let top = $top_text
    let cross = $cross_text

    if k = 0
      if top <= 0
        let bracket_errors = bracket_errors + 1
      end
    else
      if k = 1
        if top >= 0
          let bracket_errors = bracket_errors + 1
        end
      else
        if top > 0
          let hi = d
        else
          let lo = d
        end
      end
    end
    let k = k + 1
  end
  let flip[h] = (lo + hi)/2
  let own[h] = cross
  let h = h + 1
end

let flip_high_mv = 1000*flip[0]
let flip_low_mv = 1000*flip[1]
let flip_mv = 500*(flip[0] + flip[1])
let own_mv = 500*(own[0] + own[1])
echo "bracket_errors = $&bracket_errors"
echo "flip_high_mV = $&flip_high_mv"
echo "flip_low_mV = $&flip_low_mv"
echo "flip_mV = $&flip_mv"
echo "own_diff_mV = $&own_mv"

* GAIN
* Evaluated difference at +probe less that at -probe, over both histories.
if probe_v > 0
  let sum = 0
  let h = 0
  while h < 4
    let history_now = 1 - 2*floor(h/2)
    let d = probe_v*(1 - 2*(h - 2*floor(h/2)))
    alterparam history = $&history_now
    alterparam delta = $&d
    reset
    tran $&step $&t_stop 0 $&step
    linearize
    let cross_now = v(y)[at_cross] - v(y_n)[at_cross]
    set cross_text = "$&cross_now"
    destroy all
    let cross = $cross_text
    let sum = sum + cross*(1 - 2*(h - 2*floor(h/2)))
    let h = h + 1
  end
  let gain = sum/(4*probe_v)
  echo "gain = $&gain"
end
.endc

.end
