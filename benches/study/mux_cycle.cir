el_bbl_mux2_x1 evaluation, boost and charge per cycle behind real N-phase drivers

.include study/el_bbl_buf_x1.sp
.include study/el_bbl_mux2_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f
.param per={1/freq}
.csparam per={per}
.csparam supply={vdd}

* CLOCKS
* PC starts at its trough, so P gates evaluate around every multiple of the period.
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* METERED SUPPLIES OF THE CELL UNDER TEST
VDDM    VDDM  0  {vdd}
VPCM    PCM   0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCBM   PCBM  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* DATA
* Input state k (S D1 D0, read as 4 S + 2 D1 + D0) is held from k - 1/2 to k + 1/2 periods.
* The states after the first two form a de Bruijn sequence, so the 64 checked cycles hold
* every transition between two states once.
VBITS   bit_s 0  PWL(0 1 {1.5*per} 1 {1.5*per+1p} 0 {9.5*per} 0 {9.5*per+1p} 1
+                   {10.5*per} 1 {10.5*per+1p} 0 {11.5*per} 0 {11.5*per+1p} 1
+                   {12.5*per} 1 {12.5*per+1p} 0 {13.5*per} 0 {13.5*per+1p} 1
+                   {14.5*per} 1 {14.5*per+1p} 0 {15.5*per} 0 {15.5*per+1p} 1
+                   {16.5*per} 1 {16.5*per+1p} 0 {22.5*per} 0 {22.5*per+1p} 1
+                   {23.5*per} 1 {23.5*per+1p} 0 {24.5*per} 0 {24.5*per+1p} 1
+                   {25.5*per} 1 {25.5*per+1p} 0 {26.5*per} 0 {26.5*per+1p} 1
+                   {27.5*per} 1 {27.5*per+1p} 0 {28.5*per} 0 {28.5*per+1p} 1
+                   {29.5*per} 1 {29.5*per+1p} 0 {33.5*per} 0 {33.5*per+1p} 1
+                   {34.5*per} 1 {34.5*per+1p} 0 {35.5*per} 0 {35.5*per+1p} 1
+                   {36.5*per} 1 {36.5*per+1p} 0 {37.5*per} 0 {37.5*per+1p} 1
+                   {38.5*per} 1 {38.5*per+1p} 0 {39.5*per} 0 {39.5*per+1p} 1
+                   {40.5*per} 1 {40.5*per+1p} 0 {42.5*per} 0 {42.5*per+1p} 1
+                   {43.5*per} 1 {43.5*per+1p} 0 {44.5*per} 0 {44.5*per+1p} 1
+                   {45.5*per} 1 {45.5*per+1p} 0 {46.5*per} 0 {46.5*per+1p} 1
+                   {47.5*per} 1 {47.5*per+1p} 0 {48.5*per} 0 {48.5*per+1p} 1)
VBITD1  bit_d1 0  PWL(0 1 {1.5*per} 1 {1.5*per+1p} 0 {5.5*per} 0 {5.5*per+1p} 1
+                   {6.5*per} 1 {6.5*per+1p} 0 {7.5*per} 0 {7.5*per+1p} 1 {8.5*per} 1 {8.5*per+1p} 0
+                   {13.5*per} 0 {13.5*per+1p} 1 {14.5*per} 1 {14.5*per+1p} 0
+                   {15.5*per} 0 {15.5*per+1p} 1 {16.5*per} 1 {16.5*per+1p} 0
+                   {18.5*per} 0 {18.5*per+1p} 1 {19.5*per} 1 {19.5*per+1p} 0
+                   {20.5*per} 0 {20.5*per+1p} 1 {21.5*per} 1 {21.5*per+1p} 0
+                   {26.5*per} 0 {26.5*per+1p} 1 {27.5*per} 1 {27.5*per+1p} 0
+                   {28.5*per} 0 {28.5*per+1p} 1 {33.5*per} 1 {33.5*per+1p} 0
+                   {34.5*per} 0 {34.5*per+1p} 1 {35.5*per} 1 {35.5*per+1p} 0
+                   {36.5*per} 0 {36.5*per+1p} 1 {42.5*per} 1 {42.5*per+1p} 0
+                   {43.5*per} 0 {43.5*per+1p} 1 {44.5*per} 1 {44.5*per+1p} 0
+                   {45.5*per} 0 {45.5*per+1p} 1 {49.5*per} 1 {49.5*per+1p} 0
+                   {53.5*per} 0 {53.5*per+1p} 1 {54.5*per} 1 {54.5*per+1p} 0
+                   {55.5*per} 0 {55.5*per+1p} 1 {56.5*per} 1 {56.5*per+1p} 0
+                   {58.5*per} 0 {58.5*per+1p} 1 {59.5*per} 1 {59.5*per+1p} 0
+                   {60.5*per} 0 {60.5*per+1p} 1)
VBITD0  bit_d0 0  PWL(0 1 {1.5*per} 1 {1.5*per+1p} 0 {3.5*per} 0 {3.5*per+1p} 1
+                   {4.5*per} 1 {4.5*per+1p} 0 {7.5*per} 0 {7.5*per+1p} 1 {8.5*per} 1 {8.5*per+1p} 0
+                   {11.5*per} 0 {11.5*per+1p} 1 {12.5*per} 1 {12.5*per+1p} 0
+                   {15.5*per} 0 {15.5*per+1p} 1 {18.5*per} 1 {18.5*per+1p} 0
+                   {19.5*per} 0 {19.5*per+1p} 1 {22.5*per} 1 {22.5*per+1p} 0
+                   {23.5*per} 0 {23.5*per+1p} 1 {26.5*per} 1 {26.5*per+1p} 0
+                   {27.5*per} 0 {27.5*per+1p} 1 {29.5*per} 1 {29.5*per+1p} 0
+                   {31.5*per} 0 {31.5*per+1p} 1 {32.5*per} 1 {32.5*per+1p} 0
+                   {35.5*per} 0 {35.5*per+1p} 1 {36.5*per} 1 {36.5*per+1p} 0
+                   {39.5*per} 0 {39.5*per+1p} 1 {42.5*per} 1 {42.5*per+1p} 0
+                   {43.5*per} 0 {43.5*per+1p} 1 {46.5*per} 1 {46.5*per+1p} 0
+                   {47.5*per} 0 {47.5*per+1p} 1 {49.5*per} 1 {49.5*per+1p} 0
+                   {51.5*per} 0 {51.5*per+1p} 1 {52.5*per} 1 {52.5*per+1p} 0
+                   {55.5*per} 0 {55.5*per+1p} 1 {58.5*per} 1 {58.5*per+1p} 0
+                   {59.5*per} 0 {59.5*per+1p} 1 {61.5*per} 1 {61.5*per+1p} 0
+                   {63.5*per} 0 {63.5*per+1p} 1)

* Each input is an ideal N-phase output that follows PC_b, then a real P stage and a real
* N driver, so the cell under test is fed as in a pipeline.
BS      src_s    0  V = v(PC_b)*v(bit_s)
BSN     src_s_n  0  V = v(PC_b)*(1-v(bit_s))
BD1     src_d1   0  V = v(PC_b)*v(bit_d1)
BD1N    src_d1_n 0  V = v(PC_b)*(1-v(bit_d1))
BD0     src_d0   0  V = v(PC_b)*v(bit_d0)
BD0N    src_d0_n 0  V = v(PC_b)*(1-v(bit_d0))
XPRES   src_s  src_s_n  PC PC_b pre_s  pre_s_n  VDD VSS el_bbl_buf_x1
XPRED1  src_d1 src_d1_n PC PC_b pre_d1 pre_d1_n VDD VSS el_bbl_buf_x1
XPRED0  src_d0 src_d0_n PC PC_b pre_d0 pre_d0_n VDD VSS el_bbl_buf_x1
CPS     pre_s    0  {load}
CPSN    pre_s_n  0  {load}
CPD1    pre_d1   0  {load}
CPD1N   pre_d1_n 0  {load}
CPD0    pre_d0   0  {load}
CPD0N   pre_d0_n 0  {load}

* DRIVERS
XDRVS   pre_s  pre_s_n  PC_b PC s  s_n  VDD VSS el_bbl_buf_x1
XDRVD1  pre_d1 pre_d1_n PC_b PC d1 d1_n VDD VSS el_bbl_buf_x1
XDRVD0  pre_d0 pre_d0_n PC_b PC d0 d0_n VDD VSS el_bbl_buf_x1
CS      s     0  {load}
CSN     s_n   0  {load}
CD1     d1    0  {load}
CD1N    d1_n  0  {load}
CD0     d0    0  {load}
CD0N    d0_n  0  {load}

* CELL UNDER TEST AND RECEIVER
XDUT    d0 d0_n d1 d1_n s s_n PCM PCBM y y_n VDDM VSS el_bbl_mux2_x1
XRCV    y y_n PC_b PC z z_n VDD VSS el_bbl_buf_x1
CY      y     0  {load}
CYN     y_n   0  {load}
CZ      z     0  {load}
CZN     z_n   0  {load}

* Gear integration as in cycle.cir, so that the charge figures of the two decks compare.
.option method=gear

.control
set noaskquit
let t_stop = (66 + 0.9)*per
let t_step = per/500
tran $&t_step $&t_stop

* POSITIVE PART OF WHAT EACH SUPPLY DELIVERS
let ipc = -i(VPCM)
let ipcb = -i(VPCBM)
let idd = -i(VDDM)
let ipc_pos = (ipc + abs(ipc))/2
let ipcb_pos = (ipcb + abs(ipcb))/2
let idd_pos = (idd + abs(idd))/2
let diff_y = v(y) - v(y_n)
let diff_s = v(s) - v(s_n)
let diff_d1 = v(d1) - v(d1_n)
let diff_d0 = v(d0) - v(d0_n)

compose states values 7 7 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 1 2 1 3 1 4 1 5 1 6 1 7 2 2 3 2 4 2 5 2 6 2 7 3 3 4 3 5 3 6 3 7 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7
let first = 3
let count = 66 - first + 1
let diffs = vector(count)
let swings = vector(count)
let changes = vector(count)
let q_pc = vector(count)
let q_pcb = vector(count)
let q_vdd = vector(count)
let state_diff = 0*vector(8) + supply
let state_swing = 0*vector(8) + supply
let wrong = 0
let driver_diff = supply
let driver_swing = supply

* ONE ROW PER CYCLE OF THE CELL UNDER TEST
* Cycle c evaluates state c - 1 around c periods and boosts it at c + 1/2. Its charge is counted
* from the falling PC crossing before the evaluation to the one after the boost. The drivers
* evaluate the same state around c - 1/2 periods and boost it at c.
echo "CYCLE  c S D1 D0 Y change  diff_eval  y_boost  y_n_boost  q_pc q_pcb q_vdd (fC)"
let c = first
while c <= 66
  let i = c - first
  let t_eval = c*per + per/4
  let t_boost = c*per + per/2
  let t_from = (c - 1)*per + 3*per/4
  let t_to = c*per + 3*per/4
  let t_driver_eval = (c - 1)*per + 3*per/4
  let t_driver_boost = c*per

  let state = states[c-1]
  let sel = floor(state/4)
  let data1 = floor(state/2) - 2*sel
  let data0 = state - 2*floor(state/2)
  let value = sel*data1 + (1 - sel)*data0
  let old = states[c-2]
  let old_sel = floor(old/4)
  let old_value = old_sel*(floor(old/2) - 2*old_sel) + (1 - old_sel)*(old - 2*floor(old/2))
  let changes[$&i] = abs(value - old_value)

  * cell under test
  meas tran d find diff_y at=$&t_eval
  meas tran yb find v(y) at=$&t_boost
  meas tran ynb find v(y_n) at=$&t_boost
  meas tran qpc integ ipc_pos from=$&t_from to=$&t_to
  meas tran qpcb integ ipcb_pos from=$&t_from to=$&t_to
  meas tran qdd integ idd_pos from=$&t_from to=$&t_to
  let sense = 2*value - 1
  let diffs[$&i] = sense*d
  let swings[$&i] = sense*(yb - ynb)
  let q_pc[$&i] = qpc*1e15
  let q_pcb[$&i] = qpcb*1e15
  let q_vdd[$&i] = qdd*1e15
  if swings[$&i] < supply/2
    let wrong = wrong + 1
  end
  if diffs[$&i] < state_diff[$&state]
    let state_diff[$&state] = diffs[$&i]
  end
  if swings[$&i] < state_swing[$&state]
    let state_swing[$&state] = swings[$&i]
  end

  * drivers
  meas tran ds find diff_s at=$&t_driver_eval
  meas tran dd1 find diff_d1 at=$&t_driver_eval
  meas tran dd0 find diff_d0 at=$&t_driver_eval
  meas tran bs find diff_s at=$&t_driver_boost
  meas tran bd1 find diff_d1 at=$&t_driver_boost
  meas tran bd0 find diff_d0 at=$&t_driver_boost
  let driver = vector(6)
  let driver[0] = (2*sel - 1)*ds
  let driver[1] = (2*data1 - 1)*dd1
  let driver[2] = (2*data0 - 1)*dd0
  let driver[3] = (2*sel - 1)*bs
  let driver[4] = (2*data1 - 1)*bd1
  let driver[5] = (2*data0 - 1)*bd0
  if vecmin(driver[0,2]) < driver_diff
    let driver_diff = vecmin(driver[0,2])
  end
  if vecmin(driver[3,5]) < driver_swing
    let driver_swing = vecmin(driver[3,5])
  end

  let row = vector(6)
  let row[0] = diffs[$&i]
  let row[1] = yb
  let row[2] = ynb
  let row[3] = q_pc[$&i]
  let row[4] = q_pcb[$&i]
  let row[5] = q_vdd[$&i]
  let change = changes[$&i]
  echo CYCLE  $&c $&sel $&data1 $&data0 $&value $&change  $&row
  let c = c + 1
end

* EVALUATION AND BOOST
* A boosted difference below half the supply is not a valid level for the next stage.
echo "STATE  S D1 D0  min_diff_eval  min_swing"
let state = 0
while state < 8
  let sel = floor(state/4)
  let data1 = floor(state/2) - 2*sel
  let data0 = state - 2*floor(state/2)
  let row = vector(2)
  let row[0] = state_diff[$&state]
  let row[1] = state_swing[$&state]
  echo STATE  $&sel $&data1 $&data0  $&row
  let state = state + 1
end
let min_diff_mv = vecmin(diffs)*1000
let min_swing = vecmin(swings)
let driver_diff_mv = driver_diff*1000
echo "checked_cycles = $&count"
echo "wrong_values = $&wrong"
echo "min_eval_diff_mV = $&min_diff_mv"
echo "min_swing_V = $&min_swing"
echo "min_driver_eval_diff_mV = $&driver_diff_mv"
echo "min_driver_swing_V = $&driver_swing"

* CHARGE PER CYCLE
* Spread is the largest less the smallest over every checked cycle. The mean and spread of the
* cycles in which Y changes and of those in which it repeats are printed beside it.
let q_all = q_pc + q_pcb + q_vdd
let repeats = 1 - changes
echo "CHARGE  supply  min max spread (fC)  change: mean min max  repeat: mean min max"
foreach supply_name pc pcb vdd all
  let q = q_{$supply_name}
  let row = vector(9)
  let row[0] = vecmin(q)
  let row[1] = vecmax(q)
  let row[2] = vecmax(q) - vecmin(q)
  let row[3] = mean(q*changes)/mean(changes)
  let row[4] = vecmin(q*changes + 1e3*repeats)
  let row[5] = vecmax(q*changes - 1e3*repeats)
  let row[6] = mean(q*repeats)/mean(repeats)
  let row[7] = vecmin(q*repeats + 1e3*changes)
  let row[8] = vecmax(q*repeats - 1e3*changes)
  echo CHARGE  $supply_name  $&row
end
.endc

.end
