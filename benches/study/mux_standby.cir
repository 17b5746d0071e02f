el_bbl_mux2_x1 standby current in every input state

.include study/mux.sp
.param vdd=1.2 load=4.5f

* Currents go down to pA at tt, so the default floor of 1 pA is lowered.
.option abstol=1e-16 gmin=1e-15

* STANDBY, PC AND PC_B AT VSS
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  0
VPCB    PC_b  0  0
VD0     D0    0  0
VD0N    D0_N  0  0
VD1     D1    0  0
VD1N    D1_N  0  0
VS      S     0  0
VSN     S_N   0  0
XDUT    D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS el_bbl_mux2_x1
CY      Y     0  {load}
CYN     Y_N   0  {load}

* Each pair is both low, true high or false high: 27 states, pair k is digit k
* of the state in base 3 (D0, D1, S).
.control
set noaskquit
let supply = 0
op
let supply = v(VDD)
setplot new
set table = $curplot
echo "STANDBY  state  D0 D0_N D1 D1_N S S_N  from VDD, PC, PC_b, into VSS (A)"
let n = 0
while n < 27
  let d0 = ({$table}.n % 3)
  let d1 = (floor({$table}.n / 3) % 3)
  let s = (floor({$table}.n / 9) % 3)
  let t0 = (d0 eq 1)*{$table}.supply
  let f0 = (d0 eq 2)*{$table}.supply
  let t1 = (d1 eq 1)*{$table}.supply
  let f1 = (d1 eq 2)*{$table}.supply
  let ts = (s eq 1)*{$table}.supply
  let fs = (s eq 2)*{$table}.supply
  alter VD0 dc = $&t0
  alter VD0N dc = $&f0
  alter VD1 dc = $&t1
  alter VD1N dc = $&f1
  alter VS dc = $&ts
  alter VSN dc = $&fs
  op
  let inputs = vector(6)
  let inputs[0] = v(D0)
  let inputs[1] = v(D0_N)
  let inputs[2] = v(D1)
  let inputs[3] = v(D1_N)
  let inputs[4] = v(S)
  let inputs[5] = v(S_N)
  let currents = vector(4)
  let currents[0] = -i(VDD)
  let currents[1] = -i(VPC)
  let currents[2] = -i(VPCB)
  let currents[3] = i(VSS)
  let state = {$table}.n
  echo STANDBY  $&state  $&inputs  $&currents
  setplot $table
  let n = n + 1
end
.endc

.end
