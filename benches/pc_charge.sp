el_bbl_mux2_x1 charge per cycle for every input transition, beside sg13g2_mux2_1
* Written by benches/pc_charge.tcl, so edit that and run it again.

.param vdd=1.2 freq=500e6 load=4.5f edge=50p
.param per={1/freq}
.csparam per={per}
.csparam supply={vdd}

* CLOCKS
* PC starts at its trough, so P gates evaluate around every multiple of the period.
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* METERED SUPPLIES OF THE CELL UNDER TEST AND THE KIT CELL
VDDM    VDDM  0  {vdd}
VPCM    PCM   0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCBM   PCBM  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)
VDDK    VDDK  0  {vdd}

* DATA
* Each input is an ideal N-phase output that follows PC_b, a P-phase BBL stage and
* the N-phase BBL driver of the cell under test. The bits change at the PC_b trough.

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

* CELL UNDER TEST AND ITS RECEIVER
XDUT    in_d0 in_d0_n in_d1 in_d1_n in_s in_s_n PCM PCBM y y_n VDDM VSS el_bbl_mux2_x1
XRCV    y y_n PC_b PC z z_n VDD VSS el_bbl_buf_x1
CY      y     0  {load}
CYN     y_n   0  {load}
CZ      z     0  {load}
CZN     z_n   0  {load}

* KIT CELL ON THE SAME DATA
* Full-swing inputs with edges of {edge}. Its receiver's false input is an ideal
* complement, so the kit output carries the same load as Y.
BKIT_D0 kin_d0 0 V = {vdd}*v(bit_d0)
BKIT_D1 kin_d1 0 V = {vdd}*v(bit_d1)
BKIT_S kin_s 0 V = {vdd}*v(bit_s)
XKIT    kout kin_d0 kin_d1 kin_s VDDK VSS sg13g2_mux2_1
BKOUTN  kout_n 0 V = {vdd} - v(kout)
XKRCV   kout kout_n PC_b PC kz kz_n VDD VSS el_bbl_buf_x1
CK      kout  0  {load}
CKZ     kz    0  {load}
CKZN    kz_n  0  {load}

* The kit cell's sharp input edges make trapezoidal integration ring, and the
* positive part of the ringing adds up to several fC.
.option method=gear

.control
set noaskquit
let t_step = per/250
let t_stop = (68 + 3/4)*per + t_step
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
compose states values 6 7 7 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 1 2 1 3 1 4 1 5 1 6 1 7 2 2 3 2 4 2 5 2 6 2 7 3 3 4 3 5 3 6 3 7 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7 0

* CHECKED LEVELS
let y_level_wave = (v(y)-v(y_n))/supply
let kit_level_wave = v(kout)/supply

* ONE ROW PER CYCLE OF THE CELL UNDER TEST
* Cycle c evaluates state c - 1 around c periods and boosts it at c + 1/2. It is
* counted from the falling PC crossing before the evaluation to the one after
* the boost. The kit cell's cycle is the period around its input edge at c - 3/2.
let c = 5
while c <= 68
  let t_from = (c - 1)*per + 3*per/4
  let t_to = c*per + 3*per/4
  let k_from = (c - 2)*per
  let k_to = (c - 1)*per
  meas tran q_pc integ i_pc_pos from=$&t_from to=$&t_to
  meas tran q_pcb integ i_pcb_pos from=$&t_from to=$&t_to
  meas tran q_vdd integ i_vdd_pos from=$&t_from to=$&t_to
  meas tran q_kit integ i_kit_pos from=$&k_from to=$&k_to
  let t_y_level = (c + 0.5)*per
  meas tran y_level find y_level_wave at=$&t_y_level
  let t_kit_level = (c - 1)*per
  meas tran kit_level find kit_level_wave at=$&t_kit_level
  let previous = states[c - 2]
  let current = states[c - 1]
  let row = vector(6)
  let row[0] = q_pc*1e15
  let row[1] = q_pcb*1e15
  let row[2] = q_vdd*1e15
  let row[3] = q_kit*1e15
  let row[4] = y_level
  let row[5] = kit_level
  echo CHARGE $&c $&previous $&current $&row
  let c = c + 1
end
.endc

.end
