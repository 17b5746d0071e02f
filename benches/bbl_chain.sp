el_bbl_buf_x1 ring of four P and N stages carrying a pattern at the PC frequency, read out by el_cvt_tbuf_x1

* A study ring for benches/study/run.sh. signoff runs benches/bbl_ring.sp instead.
.include study/el_bbl_buf_x1.sp
.include study/el_cvt_tbuf_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f zload=5f cycles=16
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

* CONVERTER
* It reads the last stage, an N stage, and drives Z with the output enabled.
XZ      y3 y3_n VDD z VDD VSS el_cvt_tbuf_x1
CZ      z     0  {zload}

* PATTERN
* Both N stages hold a one at t = 0. The clamp is released after the operating point.
.ic v(y1)={vdd} v(y1_n)=0 v(y3)={vdd} v(y3_n)=0

.control
set noaskquit

* Samples fall on a grid of 1/64 period, so every check time is an index.
let step = per/64
let t_stop = (2*cycles_run + 3)*per/2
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
let z_checked = 0
let z_wrong = 0
let z_worst = 0
let z_hold = per
let z_setup = per
let z_delay = 0
let z_last = -1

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
      if s = 3
        let z_expect = held[3]*supply

        * Z from the falling PC pin of stage 3 to its next rising one
        let z_error = vecmax(abs(v(z)[at_top + half/2, at_top + 3*half/2] - z_expect))
        if z_error > z_worst
          let z_worst = z_error
        end
        if z_error > supply/10
          let z_wrong = z_wrong + 1
        end
        let z_checked = z_checked + 1

        * TIMING OF A CHANGE
        * Times are from the rising PC pin of stage 3 crossing half the supply and
        * are interpolated between samples. The latch must not flip before it
        * (hold), and Z must be within a tenth of the supply of its rail before
        * the falling PC pin takes the inputs away (setup).
        if z_last ge 0
          if held[3] ne z_last
            let latch = sense*(v(xz.q) - v(xz.qb))
            let z_far = abs(v(z) - z_expect) - supply/10
            let z_mid = sense*(v(z) - supply/2)

            * A search that reaches the falling PC pin stops there and takes
            * that time, which leaves the setup margin at zero. A value that
            * has already changed at the start of the search, a half period
            * early, takes minus a half period.
            let last = at_cross + half
            let i = at_cross - half
            while latch[i] < 0 and i < last
              let i = i + 1
            end
            let t_flip = half*step
            if i < last
              let t_flip = (i - 1 - at_cross + latch[i - 1]/(latch[i - 1] - latch[i]))*step
            end
            if i = at_cross - half
              let t_flip = -half*step
            end
            let i = at_cross - half
            while z_mid[i] < 0 and i < last
              let i = i + 1
            end
            let t_mid = half*step
            if i < last
              let t_mid = (i - 1 - at_cross + z_mid[i - 1]/(z_mid[i - 1] - z_mid[i]))*step
            end
            if i = at_cross - half
              let t_mid = -half*step
            end
            let i = at_cross - half
            while z_far[i] > 0 and i < last
              let i = i + 1
            end
            let t_settle = half*step
            if i < last
              let t_settle = (i - 1 - at_cross + z_far[i - 1]/(z_far[i - 1] - z_far[i]))*step
            end
            if i = at_cross - half
              let t_settle = -half*step
            end
            if t_flip < z_hold
              let z_hold = t_flip
            end
            if per/2 - t_settle < z_setup
              let z_setup = per/2 - t_settle
            end
            if t_mid > z_delay
              let z_delay = t_mid
            end
          end
        end
        let z_last = held[3]
      end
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
let z_hold_ps = z_hold*1e12
let z_setup_ps = z_setup*1e12
let z_delay_ps = z_delay*1e12
echo "z_checked_bits = $&z_checked"
echo "z_wrong_bits = $&z_wrong"
echo "z_worst_error_V = $&z_worst"
echo "z_hold_margin_ps = $&z_hold_ps"
echo "z_setup_margin_ps = $&z_setup_ps"
echo "z_delay_ps = $&z_delay_ps"
.endc

.end
