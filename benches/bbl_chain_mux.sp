el_bbl_mux2_x1 in a ring of el_bbl_buf_x1 stages, its select driven by a second ring

* A study ring for benches/study/run.sh. signoff runs benches/bbl_ring.sp instead.
.include study/el_bbl_buf_x1.sp
.include study/el_bbl_mux2_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f cycles=24
.csparam per={1/freq}
.csparam supply={vdd}
.csparam cycles_run={cycles}

* CLOCKS
* PC starts at its trough, so the N stages are at the top of their boost at t = 0.
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* DATA RING
* Stage 2 is the mux. D1 takes the rails of D0 crossed, so the two data inputs
* always differ and every bit shows which one was selected.
X0      y3_n y3   PC   PC_b y0 y0_n VDD VSS el_bbl_buf_x1
X1      y0   y0_n PC_b PC   y1 y1_n VDD VSS el_bbl_buf_x1
X2      y1   y1_n y1_n y1   y13  y13_n PC PC_b y2 y2_n VDD VSS el_bbl_mux2_x1
X3      y2   y2_n PC_b PC   y3 y3_n VDD VSS el_bbl_buf_x1

* SELECT RING
* Ten stages without crossing carry 1 1 0 0 0, so the select repeats every five
* periods against the data ring's four, and in 24 periods the mux sees every
* pair of successive (S, D0) values.
X4      y13  y13_n PC   PC_b y4  y4_n  VDD VSS el_bbl_buf_x1
X5      y4   y4_n  PC_b PC   y5  y5_n  VDD VSS el_bbl_buf_x1
X6      y5   y5_n  PC   PC_b y6  y6_n  VDD VSS el_bbl_buf_x1
X7      y6   y6_n  PC_b PC   y7  y7_n  VDD VSS el_bbl_buf_x1
X8      y7   y7_n  PC   PC_b y8  y8_n  VDD VSS el_bbl_buf_x1
X9      y8   y8_n  PC_b PC   y9  y9_n  VDD VSS el_bbl_buf_x1
X10     y9   y9_n  PC   PC_b y10 y10_n VDD VSS el_bbl_buf_x1
X11     y10  y10_n PC_b PC   y11 y11_n VDD VSS el_bbl_buf_x1
X12     y11  y11_n PC   PC_b y12 y12_n VDD VSS el_bbl_buf_x1
X13     y12  y12_n PC_b PC   y13 y13_n VDD VSS el_bbl_buf_x1

* LOADS
C0      y0    0  {load}
C0N     y0_n  0  {load}
C1      y1    0  {load}
C1N     y1_n  0  {load}
C2      y2    0  {load}
C2N     y2_n  0  {load}
C3      y3    0  {load}
C3N     y3_n  0  {load}
C4      y4    0  {load}
C4N     y4_n  0  {load}
C5      y5    0  {load}
C5N     y5_n  0  {load}
C6      y6    0  {load}
C6N     y6_n  0  {load}
C7      y7    0  {load}
C7N     y7_n  0  {load}
C8      y8    0  {load}
C8N     y8_n  0  {load}
C9      y9    0  {load}
C9N     y9_n  0  {load}
C10     y10   0  {load}
C10N    y10_n 0  {load}
C11     y11   0  {load}
C11N    y11_n 0  {load}
C12     y12   0  {load}
C12N    y12_n 0  {load}
C13     y13   0  {load}
C13N    y13_n 0  {load}

* PATTERN
* Every N stage is clamped at t = 0 and released after the operating point.
.ic v(y1)={vdd} v(y1_n)=0 v(y3)={vdd} v(y3_n)=0
.ic v(y5)={vdd} v(y5_n)=0 v(y7)={vdd} v(y7_n)=0
.ic v(y9)=0 v(y9_n)={vdd} v(y11)=0 v(y11_n)={vdd} v(y13)=0 v(y13_n)={vdd}

.control
set noaskquit

* This ngspice evaluates devices on several threads even with OMP_NUM_THREADS=1.
set num_threads=1

* Samples fall on a grid of 1/64 period, so every check time is an index.
let step = per/64
let t_stop = (2*cycles_run + 1)*per/2
tran $&step $&t_stop 0 $&step
linearize
let half = 32
let stages = 14

* VALUES HELD BY EACH STAGE
let held = vector(stages)*0
let held[1] = 1
let held[3] = 1
let held[5] = 1
let held[7] = 1

let checked = 0
let wrong = 0
let min_diff = supply
let min_swing = supply
let max_level = 0
let mux_diff = supply
let mux_swing = supply

* One boost top per half period, P stages (even numbers) on odd ones and
* N stages (odd numbers) on even ones. The first two periods settle from the
* released clamp and are not checked.
let h = 1
while h <= 2*cycles_run
  let odd = h - 2*floor(h/2)
  if odd = 1
    let held[0] = 1 - held[3]

    * S high selects D1, which is D0 inverted
    if held[13] = 1
      let held[2] = 1 - held[1]
    else
      let held[2] = held[1]
    end

    let held[4] = held[13]
    let k = 6
    while k < stages
      let held[k] = held[k-1]
      let k = k + 2
    end
    let s = 0
  else
    let k = 1
    while k < stages
      let held[k] = held[k-1]
      let k = k + 2
    end
    let s = 1
  end
  let at_top = h*half
  let at_cross = at_top - half/2
  let at_open = at_top - 3*half/2
  if h > 4
    while s < stages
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

      * the mux on its own
      if s = 2
        if diff < mux_diff
          let mux_diff = diff
        end
        if swing < mux_swing
          let mux_swing = swing
        end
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
let mux_diff_mv = mux_diff*1000
echo "checked_bits = $&checked"
echo "wrong_bits = $&wrong"
echo "min_eval_diff_mV = $&min_diff_mv"
echo "min_swing_V = $&min_swing"
echo "max_eval_level_V = $&max_level"
echo "mux_eval_diff_mV = $&mux_diff_mv"
echo "mux_swing_V = $&mux_swing"
.endc

.end
