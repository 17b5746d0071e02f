pc_charge metering on a capacitor and resistors
* Written by benches/pc_charge.tcl, so edit that and run it again.

.param vdd=1.2 freq=500e6
.param per={1/freq}
.csparam per={per}
.param c_pc=10f r_pcb=50k r_vdd=400k r_kit=80k

* METERED SUPPLIES
VDDM    VDDM  0  {vdd}
VPCM    PCM   0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCBM   PCBM  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)
VDDK    VDDK  0  {vdd}

* LOADS
CPC     PCM   0  {c_pc}
RPCB    PCBM  0  {r_pcb}
RDD     VDDM  0  {r_vdd}
RKIT    VDDK  0  {r_kit}

.option method=gear

.control
set noaskquit
let t_step = per/250
let t_stop = (8 + 3/4)*per + t_step
tran $&t_step $&t_stop

* POSITIVE PART OF WHAT EACH SUPPLY DELIVERS
let i_pc = -i(VPCM)
let i_pc_pos = (i_pc + abs(i_pc))/2
let i_pcb = -i(VPCBM)
let i_pcb_pos = (i_pcb + abs(i_pcb))/2
let i_vdd = -i(VDDM)
let i_vdd_pos = (i_vdd + abs(i_vdd))/2
let i_kit = -i(VDDK)
let i_kit_pos = (i_kit + abs(i_kit))/2

* STATES, BIT k OF STATE s ON INPUT k
compose states values 0 1 1 0 0 1 1 0

* ONE ROW PER CYCLE OF THE CELL UNDER TEST
* Cycle c evaluates state c - 1 around c periods and boosts it at c + 1/2. It is
* counted from the falling PC crossing before the evaluation to the one after
* the boost. The kit cell's cycle is the period around its input edge at c - 3/2.
let c = 5
while c <= 8
  let t_from = (c - 1)*per + 3*per/4
  let t_to = c*per + 3*per/4
  let k_from = (c - 2)*per
  let k_to = (c - 1)*per
  meas tran q_pc integ i_pc_pos from=$&t_from to=$&t_to
  meas tran q_pcb integ i_pcb_pos from=$&t_from to=$&t_to
  meas tran q_vdd integ i_vdd_pos from=$&t_from to=$&t_to
  meas tran q_kit integ i_kit_pos from=$&k_from to=$&k_to
  let previous = states[c - 2]
  let current = states[c - 1]
  let row = vector(4)
  let row[0] = q_pc*1e15
  let row[1] = q_pcb*1e15
  let row[2] = q_vdd*1e15
  let row[3] = q_kit*1e15
  echo CHARGE $&c $&previous $&current $&row
  let c = c + 1
end
.endc

.end
