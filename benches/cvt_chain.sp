el_cvt_tbuf_x1 behind el_bbl_mux2_x1 and an N-phase el_bbl_buf_x1, for every input transition of the mux
* Written by benches/pc_charge.tcl, so edit that and run it again.

* signoff drops these copies of the cells and simulates the library's extracted ones.
.include study/el_bbl_buf_x1.sp
.include study/el_bbl_mux2_x1.sp
.include study/el_cvt_tbuf_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f zload=5f edge=50p
.param per={1/freq}
.csparam per={per}
.csparam supply={vdd}

* CLOCKS
* PC starts at its trough, so P gates evaluate around every multiple of the period.
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* DATA
* Each input is an ideal N-phase output that follows PC_b, a P-phase BBL stage and
* the N-phase BBL driver of the mux. The bits change at the PC_b trough.

BBIT_D0 bit_d0 0 V = 0 + 0.5*(
+   + (1+tanh((time-{0.5*per})/{edge/2.197}))
+   - (1+tanh((time-{2.5*per})/{edge/2.197}))
+   + (1+tanh((time-{4.5*per})/{edge/2.197}))
+   - (1+tanh((time-{5.5*per})/{edge/2.197}))
+   + (1+tanh((time-{8.5*per})/{edge/2.197}))
+   - (1+tanh((time-{9.5*per})/{edge/2.197}))
+   + (1+tanh((time-{12.5*per})/{edge/2.197}))
+   - (1+tanh((time-{13.5*per})/{edge/2.197}))
+   + (1+tanh((time-{16.5*per})/{edge/2.197}))
+   - (1+tanh((time-{19.5*per})/{edge/2.197}))
+   + (1+tanh((time-{20.5*per})/{edge/2.197}))
+   - (1+tanh((time-{23.5*per})/{edge/2.197}))
+   + (1+tanh((time-{24.5*per})/{edge/2.197}))
+   - (1+tanh((time-{27.5*per})/{edge/2.197}))
+   + (1+tanh((time-{28.5*per})/{edge/2.197}))
+   - (1+tanh((time-{30.5*per})/{edge/2.197}))
+   + (1+tanh((time-{32.5*per})/{edge/2.197}))
+   - (1+tanh((time-{33.5*per})/{edge/2.197}))
+   + (1+tanh((time-{36.5*per})/{edge/2.197}))
+   - (1+tanh((time-{37.5*per})/{edge/2.197}))
+   + (1+tanh((time-{40.5*per})/{edge/2.197}))
+   - (1+tanh((time-{43.5*per})/{edge/2.197}))
+   + (1+tanh((time-{44.5*per})/{edge/2.197}))
+   - (1+tanh((time-{47.5*per})/{edge/2.197}))
+   + (1+tanh((time-{48.5*per})/{edge/2.197}))
+   - (1+tanh((time-{50.5*per})/{edge/2.197}))
+   + (1+tanh((time-{52.5*per})/{edge/2.197}))
+   - (1+tanh((time-{53.5*per})/{edge/2.197}))
+   + (1+tanh((time-{56.5*per})/{edge/2.197}))
+   - (1+tanh((time-{59.5*per})/{edge/2.197}))
+   + (1+tanh((time-{60.5*per})/{edge/2.197}))
+   - (1+tanh((time-{62.5*per})/{edge/2.197}))
+   + (1+tanh((time-{64.5*per})/{edge/2.197}))
+   - (1+tanh((time-{66.5*per})/{edge/2.197})))
BSRC_D0 src_d0 0 V = v(PC_b)*v(bit_d0)
BSRC_D0N src_d0_n 0 V = v(PC_b)*(1 - v(bit_d0))
XPRE_D0 src_d0 src_d0_n PC PC_b pre_d0 pre_d0_n VDD VSS el_bbl_buf_x1
XDRV_D0 pre_d0 pre_d0_n PC_b PC in_d0 in_d0_n VDD VSS el_bbl_buf_x1
CPRE_D0 pre_d0 0 {load}
CPRE_D0N pre_d0_n 0 {load}
CIN_D0 in_d0 0 {load}
CIN_D0N in_d0_n 0 {load}

BBIT_D1 bit_d1 0 V = 1 + 0.5*(
+   - (1+tanh((time-{2.5*per})/{edge/2.197}))
+   + (1+tanh((time-{6.5*per})/{edge/2.197}))
+   - (1+tanh((time-{7.5*per})/{edge/2.197}))
+   + (1+tanh((time-{8.5*per})/{edge/2.197}))
+   - (1+tanh((time-{9.5*per})/{edge/2.197}))
+   + (1+tanh((time-{14.5*per})/{edge/2.197}))
+   - (1+tanh((time-{15.5*per})/{edge/2.197}))
+   + (1+tanh((time-{16.5*per})/{edge/2.197}))
+   - (1+tanh((time-{17.5*per})/{edge/2.197}))
+   + (1+tanh((time-{19.5*per})/{edge/2.197}))
+   - (1+tanh((time-{20.5*per})/{edge/2.197}))
+   + (1+tanh((time-{21.5*per})/{edge/2.197}))
+   - (1+tanh((time-{22.5*per})/{edge/2.197}))
+   + (1+tanh((time-{27.5*per})/{edge/2.197}))
+   - (1+tanh((time-{28.5*per})/{edge/2.197}))
+   + (1+tanh((time-{29.5*per})/{edge/2.197}))
+   - (1+tanh((time-{34.5*per})/{edge/2.197}))
+   + (1+tanh((time-{35.5*per})/{edge/2.197}))
+   - (1+tanh((time-{36.5*per})/{edge/2.197}))
+   + (1+tanh((time-{37.5*per})/{edge/2.197}))
+   - (1+tanh((time-{43.5*per})/{edge/2.197}))
+   + (1+tanh((time-{44.5*per})/{edge/2.197}))
+   - (1+tanh((time-{45.5*per})/{edge/2.197}))
+   + (1+tanh((time-{46.5*per})/{edge/2.197}))
+   - (1+tanh((time-{50.5*per})/{edge/2.197}))
+   + (1+tanh((time-{54.5*per})/{edge/2.197}))
+   - (1+tanh((time-{55.5*per})/{edge/2.197}))
+   + (1+tanh((time-{56.5*per})/{edge/2.197}))
+   - (1+tanh((time-{57.5*per})/{edge/2.197}))
+   + (1+tanh((time-{59.5*per})/{edge/2.197}))
+   - (1+tanh((time-{60.5*per})/{edge/2.197}))
+   + (1+tanh((time-{61.5*per})/{edge/2.197}))
+   - (1+tanh((time-{66.5*per})/{edge/2.197})))
BSRC_D1 src_d1 0 V = v(PC_b)*v(bit_d1)
BSRC_D1N src_d1_n 0 V = v(PC_b)*(1 - v(bit_d1))
XPRE_D1 src_d1 src_d1_n PC PC_b pre_d1 pre_d1_n VDD VSS el_bbl_buf_x1
XDRV_D1 pre_d1 pre_d1_n PC_b PC in_d1 in_d1_n VDD VSS el_bbl_buf_x1
CPRE_D1 pre_d1 0 {load}
CPRE_D1N pre_d1_n 0 {load}
CIN_D1 in_d1 0 {load}
CIN_D1N in_d1_n 0 {load}

BBIT_S bit_s 0 V = 1 + 0.5*(
+   - (1+tanh((time-{2.5*per})/{edge/2.197}))
+   + (1+tanh((time-{10.5*per})/{edge/2.197}))
+   - (1+tanh((time-{11.5*per})/{edge/2.197}))
+   + (1+tanh((time-{12.5*per})/{edge/2.197}))
+   - (1+tanh((time-{13.5*per})/{edge/2.197}))
+   + (1+tanh((time-{14.5*per})/{edge/2.197}))
+   - (1+tanh((time-{15.5*per})/{edge/2.197}))
+   + (1+tanh((time-{16.5*per})/{edge/2.197}))
+   - (1+tanh((time-{17.5*per})/{edge/2.197}))
+   + (1+tanh((time-{23.5*per})/{edge/2.197}))
+   - (1+tanh((time-{24.5*per})/{edge/2.197}))
+   + (1+tanh((time-{25.5*per})/{edge/2.197}))
+   - (1+tanh((time-{26.5*per})/{edge/2.197}))
+   + (1+tanh((time-{27.5*per})/{edge/2.197}))
+   - (1+tanh((time-{28.5*per})/{edge/2.197}))
+   + (1+tanh((time-{29.5*per})/{edge/2.197}))
+   - (1+tanh((time-{30.5*per})/{edge/2.197}))
+   + (1+tanh((time-{34.5*per})/{edge/2.197}))
+   - (1+tanh((time-{35.5*per})/{edge/2.197}))
+   + (1+tanh((time-{36.5*per})/{edge/2.197}))
+   - (1+tanh((time-{37.5*per})/{edge/2.197}))
+   + (1+tanh((time-{38.5*per})/{edge/2.197}))
+   - (1+tanh((time-{39.5*per})/{edge/2.197}))
+   + (1+tanh((time-{40.5*per})/{edge/2.197}))
+   - (1+tanh((time-{41.5*per})/{edge/2.197}))
+   + (1+tanh((time-{43.5*per})/{edge/2.197}))
+   - (1+tanh((time-{44.5*per})/{edge/2.197}))
+   + (1+tanh((time-{45.5*per})/{edge/2.197}))
+   - (1+tanh((time-{46.5*per})/{edge/2.197}))
+   + (1+tanh((time-{47.5*per})/{edge/2.197}))
+   - (1+tanh((time-{48.5*per})/{edge/2.197}))
+   + (1+tanh((time-{49.5*per})/{edge/2.197}))
+   - (1+tanh((time-{66.5*per})/{edge/2.197})))
BSRC_S src_s 0 V = v(PC_b)*v(bit_s)
BSRC_SN src_s_n 0 V = v(PC_b)*(1 - v(bit_s))
XPRE_S src_s src_s_n PC PC_b pre_s pre_s_n VDD VSS el_bbl_buf_x1
XDRV_S pre_s pre_s_n PC_b PC in_s in_s_n VDD VSS el_bbl_buf_x1
CPRE_S pre_s 0 {load}
CPRE_SN pre_s_n 0 {load}
CIN_S in_s 0 {load}
CIN_SN in_s_n 0 {load}

* MUX, RECEIVER AND CONVERTER
* The converter reads the receiver, an N stage, and drives Z with the output enabled.
XMUX    in_d0 in_d0_n in_d1 in_d1_n in_s in_s_n PC PC_b y y_n VDD VSS el_bbl_mux2_x1
XRCV    y y_n PC_b PC a a_n VDD VSS el_bbl_buf_x1
XZ      a a_n VDD z VDD VSS el_cvt_tbuf_x1
CY      y     0  {load}
CYN     y_n   0  {load}
CA      a     0  {load}
CAN     a_n   0  {load}
CZ      z     0  {zload}

.control
set noaskquit

* This ngspice evaluates devices on several threads even with OMP_NUM_THREADS=1.
set num_threads=1

* Samples fall on a grid of 1/64 period, so every check time is an index. The
* run ends one sample after the last Z window, three quarters of a period after
* the receiver's last top.
let step = per/64
let t_stop = (69 + 3/4)*per + step
tran $&step $&t_stop 0 $&step
linearize
let half = 32

* SELECTED DATA VALUE OF EACH STATE
compose selected values 1 1 1 0 0 1 0 0 0 1 0 0 0 0 0 1 0 1 1 1 0 1 1 1 0 1 0 1 1 1 1 0 0 1 0 0 0 0 0 1 0 1 1 1 0 1 0 1 1 1 1 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0

* A run that stopped short, or lacks a node that the checks probe, prints no
* figure.
let reached = 0
let reached = vecmax(time)
let points = 0
let points = length(time)
let probed = 0
let probed = length(v(z)) + length(v(xz.q)) + length(v(xz.qb))
let complete = 0
if reached > t_stop - step and points > 0 and probed = 3*points
  let complete = 1
end

let z_checked = 0
let z_wrong = 0
let z_worst = 0
let z_hold = per
let z_setup = per
let z_delay = 0
let z_last = -1

* ONE CHECK PER TOP OF THE RECEIVER
* The source boosts state j at j periods, and XPRE, XDRV, the mux and the
* receiver each add half a period, so the receiver boosts it at j + 2.
let j = 3
while j <= 67 and complete = 1
  let z_expect = selected[j]*supply
  let sense = 2*selected[j] - 1
  let at_top = (j + 2)*2*half
  let at_cross = at_top - half/2

  * Z from the falling PC pin of the receiver to its next rising one
  let z_error = vecmax(abs(v(z)[at_top + half/2, at_top + 3*half/2] - z_expect))
  if z_error > z_worst
    let z_worst = z_error
  end
  if z_error > supply/10
    let z_wrong = z_wrong + 1
  end
  let z_checked = z_checked + 1

  * TIMING OF A CHANGE
  * Times are from the rising PC pin of the receiver crossing half the supply and
  * are interpolated between samples. The latch must not flip before it (hold),
  * and Z must be within a tenth of the supply of its rail before the falling PC
  * pin takes the inputs away (setup).
  if z_last ge 0
    if selected[j] ne z_last
      let latch = sense*(v(xz.q) - v(xz.qb))
      let z_far = abs(v(z) - z_expect) - supply/10
      let z_mid = sense*(v(z) - supply/2)

      * A search that reaches the falling PC pin stops there and takes that
      * time, which leaves the setup margin at zero. A value that has already
      * changed at the start of the search, a half period early, takes minus a
      * half period.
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
  let z_last = selected[j]
  let j = j + 1
end

* FIGURES
if complete = 1
  let z_hold_ps = z_hold*1e12
  let z_setup_ps = z_setup*1e12
  let z_delay_ps = z_delay*1e12
  echo "z_checked_bits = $&z_checked"
  echo "z_wrong_bits = $&z_wrong"
  echo "z_worst_error_V = $&z_worst"
  echo "z_hold_margin_ps = $&z_hold_ps"
  echo "z_setup_margin_ps = $&z_setup_ps"
  echo "z_delay_ps = $&z_delay_ps"
end
.endc

.end
