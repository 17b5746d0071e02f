el_bbl_buf_x1 standby current in every input state, beside sg13g2_buf_1

.include study/el_bbl_buf_x1.sp
.include sg13g2_stdcell.spice
.param vdd=1.2 load=4.5f

* Currents go down to pA at tt, so the default floor of 1 pA is lowered.
.option abstol=1e-16 gmin=1e-15

* STANDBY, PC AND PC_B AT VSS
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  0
VPCB    PC_b  0  0
VA      A     0  0
VAN     A_N   0  0
XDUT    A A_N PC PC_b Y Y_N VDD VSS el_bbl_buf_x1
CY      Y     0  {load}
CYN     Y_N   0  {load}

* KIT BUFFER ON ITS OWN SUPPLY
VDDK    VDDK  0  {vdd}
VSSK    VSSK  0  0
VAK     AK    0  0
XKIT    XK AK VDDK VSSK sg13g2_buf_1
CK      XK    VSSK  {load}

.control
set noaskquit
let supply = 0
op
let supply = v(VDD)
setplot new
set table = $curplot
compose in_a   values 0 1 0 1
compose in_a_n values 0 0 1 1
echo "STANDBY  A A_N  Y Y_N VE VF (V)  from VDD  from PC  from PC_b  from A  from A_N  into VSS (A)"
let n = 0
while n < 4
  alter VA dc = {$table}.in_a[{$table}.n]*{$table}.supply
  alter VAN dc = {$table}.in_a_n[{$table}.n]*{$table}.supply
  op
  let a = {$table}.in_a[{$table}.n]
  let a_n = {$table}.in_a_n[{$table}.n]
  let levels = vector(4)
  let levels[0] = v(Y)
  let levels[1] = v(Y_N)
  let levels[2] = v(xdut.ve)
  let levels[3] = v(xdut.vf)
  let currents = vector(6)
  let currents[0] = -i(VDD)
  let currents[1] = -i(VPC)
  let currents[2] = -i(VPCB)
  let currents[3] = -i(VA)
  let currents[4] = -i(VAN)
  let currents[5] = i(VSS)
  echo STANDBY  $&a $&a_n  $&levels  $&currents
  setplot $table
  let n = n + 1
end

echo "KIT  A  from VDD (A)"
foreach level 0 1
  alter VAK dc = $level*{$table}.supply
  op
  let kit = -i(VDDK)
  echo "KIT  $level  $&kit"
end
.endc

.end
