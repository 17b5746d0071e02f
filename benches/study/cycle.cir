el_bbl_buf_x1 evaluation, boost and charge per cycle behind a real N-phase driver

.include study/el_bbl_buf_x1.sp
.include study/dut.sp
.include sg13g2_stdcell.spice
.param vdd=1.2 freq=500e6 load=4.5f
.param per={1/freq}
.csparam per={per}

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
* An ideal N-phase output that follows PC_b and changes at its trough, then a real P stage,
* so the driver of the cell under test is fed by a BBL stage as in a pipeline.
* Pattern 0 0 1 1 1 0 0 1 0 1 1 0, bit k held from k - 1/2 to k + 1/2 periods.
VBIT    bit   0  PWL(0 0 {1.5*per} 0 {1.5*per+1p} 1 {4.5*per} 1 {4.5*per+1p} 0 {6.5*per} 0 {6.5*per+1p} 1
+                    {7.5*per} 1 {7.5*per+1p} 0 {8.5*per} 0 {8.5*per+1p} 1 {10.5*per} 1 {10.5*per+1p} 0)
BA      src   0  V = v(PC_b)*v(bit)
BAN     src_n 0  V = v(PC_b)*(1-v(bit))
XPRE    src src_n PC PC_b pre pre_n VDD VSS el_bbl_buf_x1
CP      pre   0  {load}
CPN     pre_n 0  {load}

* DRIVER, CELL UNDER TEST, RECEIVER
XDRV    pre pre_n PC_b PC a a_n VDD VSS el_bbl_buf_x1
XDUT    a a_n PCM PCBM y y_n VDDM VSS el_bbl_buf_x1_dut
XRCV    y y_n PC_b PC z z_n VDD VSS el_bbl_buf_x1
CA      a     0  {load}
CAN     a_n   0  {load}
CY      y     0  {load}
CYN     y_n   0  {load}
CZ      z     0  {load}
CZN     z_n   0  {load}

* KIT BUFFER ON THE SAME DATA
* Full-swing data that changes at the PC_b trough, into sg13g2_buf_1 loaded like the BBL outputs.
VDDK    VDDK  0  {vdd}
BK      kin   0  V = {vdd}*v(bit)
XKIT    kout kin VDDK VSS sg13g2_buf_1
XKITRCV knext kout VDD VSS sg13g2_buf_1
CK      kout  0  {load}
CKN     knext 0  {load}

* Trapezoidal integration rings on the kit buffer's sharp input edge, and the positive part of
* the ringing adds up to several fC, so the deck uses gear integration.
.option method=gear

.control
set noaskquit
let t_stop = 12.9*per
let t_step = per/500
tran $&t_step $&t_stop

* POSITIVE PART OF WHAT EACH SUPPLY DELIVERS
let ipc = -i(VPCM)
let ipcb = -i(VPCBM)
let idd = -i(VDDM)
let ikit = -i(VDDK)
let ipc_pos = (ipc + abs(ipc))/2
let ipcb_pos = (ipcb + abs(ipcb))/2
let idd_pos = (idd + abs(idd))/2
let ikit_pos = (ikit + abs(ikit))/2
let diff = v(y) - v(y_n)

* ONE ROW PER CYCLE OF THE CELL UNDER TEST
* Cycle c evaluates bit c - 1 around c periods and boosts it at c + 1/2. Its charge is counted
* from the falling PC crossing before the evaluation to the one after the boost.
* The kit buffer's cycle is the period around its input edge at c - 3/2 periods.
compose bits values 0 0 1 1 1 0 0 1 0 1 1 0
echo "CYCLE  c bit  diff_eval  y_boost  y_n_boost  q_pc q_pcb q_vdd (fC)  q_kit (fC)"
let q_pc = vector(9)
let q_pcb = vector(9)
let q_vdd = vector(9)
let q_sum = vector(9)
let c = 3
while c < 12
  let t_eval = c*per + per/4
  let t_boost = c*per + per/2
  let t_from = (c - 1)*per + 3*per/4
  let t_to = c*per + 3*per/4
  let k_from = (c - 2)*per
  let k_to = (c - 1)*per
  meas tran d find diff at=$&t_eval
  meas tran yb find v(y) at=$&t_boost
  meas tran ynb find v(y_n) at=$&t_boost
  meas tran qpc integ ipc_pos from=$&t_from to=$&t_to
  meas tran qpcb integ ipcb_pos from=$&t_from to=$&t_to
  meas tran qdd integ idd_pos from=$&t_from to=$&t_to
  meas tran qkit integ ikit_pos from=$&k_from to=$&k_to
  let b = bits[c-1]
  let q = vector(4)
  let q[0] = qpc*1e15
  let q[1] = qpcb*1e15
  let q[2] = qdd*1e15
  let q[3] = qkit*1e15
  echo CYCLE  $&c $&b  $&d  $&yb  $&ynb  $&q
  let q_pc[c-3] = q[0]
  let q_pcb[c-3] = q[1]
  let q_vdd[c-3] = q[2]
  let q_sum[c-3] = q[0] + q[1] + q[2]
  let c = c + 1
end

* SPREAD AND MEAN OF EACH SUPPLY OVER THE CHECKED CYCLES (fC)
let spread = vector(4)
let spread[0] = vecmax(q_pc) - vecmin(q_pc)
let spread[1] = vecmax(q_pcb) - vecmin(q_pcb)
let spread[2] = vecmax(q_vdd) - vecmin(q_vdd)
let spread[3] = vecmax(q_sum) - vecmin(q_sum)
let average = vector(4)
let average[0] = mean(q_pc)
let average[1] = mean(q_pcb)
let average[2] = mean(q_vdd)
let average[3] = mean(q_sum)
echo SPREAD  pc pcb vdd sum  $&spread
echo MEAN    pc pcb vdd sum  $&average
.endc

.end
