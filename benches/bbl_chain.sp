el_bbl_buf_x1 ring of four P and N stages carrying a pattern at the PC frequency

* signoff drops this copy of the cell and simulates the library's extracted one.
.include study/el_bbl_buf_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f cycles=16
.csparam per={1/freq}
.csparam supply={vdd}
.csparam cycles_run={cycles}

* CLOCKS
* PC starts at its trough, so the N stages are at the top of their boost at t = 0.
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* RING
* The last stage drives the first with its rails crossed, so with two ones loaded
* every stage sees 1 1 0 0 repeating, which holds all four transitions.
X0      y3_n y3   PC   PC_b y0 y0_n VDD VSS el_bbl_buf_x1
X1      y0   y0_n PC_b PC   y1 y1_n VDD VSS el_bbl_buf_x1
X2      y1   y1_n PC   PC_b y2 y2_n VDD VSS el_bbl_buf_x1
X3      y2   y2_n PC_b PC   y3 y3_n VDD VSS el_bbl_buf_x1

* LOADS
C0      y0    0  {load}
C0N     y0_n  0  {load}
C1      y1    0  {load}
C1N     y1_n  0  {load}
C2      y2    0  {load}
C2N     y2_n  0  {load}
C3      y3    0  {load}
C3N     y3_n  0  {load}

* PATTERN
* Both N stages hold a one at t = 0. The clamp is released after the operating point.
.ic v(y1)={vdd} v(y1_n)=0 v(y3)={vdd} v(y3_n)=0

.control
set noaskquit

* Samples fall on a grid of 1/64 period, so every check time is an index.
let step = per/64
let t_stop = (2*cycles_run + 1)*per/2
tran $&step $&t_stop 0 $&step
linearize
let half = 32

* VALUES HELD BY EACH STAGE
let held = vector(4)
let held[1] = 1
let held[3] = 1

let checked = 0
let wrong = 0
let min_diff = supply
let min_swing = supply
let max_level = 0

* One boost top per half period, P stages on odd ones and N stages on even ones.
* The first two periods settle from the released clamp and are not checked.
let h = 1
while h <= 2*cycles_run
  let odd = h - 2*floor(h/2)
  if odd = 1
    let held[0] = 1 - held[3]
    let held[2] = held[1]
    let s = 0
  else
    let held[1] = held[0]
    let held[3] = held[2]
    let s = 1
  end
  let at_top = h*half
  let at_cross = at_top - half/2
  let at_open = at_top - 3*half/2
  if h > 4
    while s < 4
      set stage = "$&s"
      let sense = 2*held[s] - 1

      * end of evaluation, the stage's PC pin crossing its PC_b pin
      let diff = sense*(v(y{$stage})[at_cross] - v(y{$stage}_n)[at_cross])
      if diff < min_diff
        let min_diff = diff
      end

      * highest output level while the stage's PC pin is below half the supply
      let level = vecmax(v(y{$stage})[at_open, at_cross])
      let level_n = vecmax(v(y{$stage}_n)[at_open, at_cross])
      if level > max_level
        let max_level = level
      end
      if level_n > max_level
        let max_level = level_n
      end

      * end of boost, the top of the stage's PC pin
      let swing = sense*(v(y{$stage})[at_top] - v(y{$stage}_n)[at_top])
      if swing < min_swing
        let min_swing = swing
      end

      * A boosted difference below half the supply is not a valid level for the next stage.
      if swing < supply/2
        let wrong = wrong + 1
      end
      let checked = checked + 1
      let s = s + 2
    end
  end
  let h = h + 1
end

let min_diff_mv = min_diff*1000
echo "checked_bits = $&checked"
echo "wrong_bits = $&wrong"
echo "min_eval_diff_mV = $&min_diff_mv"
echo "min_swing_V = $&min_swing"
echo "max_eval_level_V = $&max_level"
.endc

.end
