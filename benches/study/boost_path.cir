el_bbl_buf_x1 path from PC through the evaluation networks into PC_b while the driver evaluates

.include study/el_bbl_buf_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f w_isolation=1.9u
.param per={1/freq}
.csparam per={per}
.csparam supply={vdd}

* EVALUATION STAGE ALONE
* Header, footer and the four evaluation devices of el_bbl_buf_x1, with the isolation devices where iso = 1.
.subckt network Y Y_N A A_N PC_b VDD VSS iso=0
XHEADER   VDD  PC_b VE   VSS sg13_lv_nmos w={w_header} l=0.13u ng=2
XFOOTER   VF   PC_b VSS  VSS sg13_lv_nmos w={w_footer} l=0.13u ng=2
XUP       VE   A    YE   VSS sg13_lv_nmos w={w_pullup} l={l_eval}
XDOWN     YE   A_N  VF   VSS sg13_lv_nmos w={w_pulldown} l={l_eval}
XUP_N     VE   A_N  YE_N VSS sg13_lv_nmos w={w_pullup} l={l_eval}
XDOWN_N   YE_N A    VF   VSS sg13_lv_nmos w={w_pulldown} l={l_eval}
.if (iso == 1)
XISO      Y    PC_b YE   VSS sg13_lv_nmos w={w_isolation} l=0.13u
XISON     Y_N  PC_b YE_N VSS sg13_lv_nmos w={w_isolation} l=0.13u
.else
RSHORT    Y    YE   1m
RSHORTN   Y_N  YE_N 1m
.endif
.ends

* BRIDGE AND BOOST
.subckt boost Y Y_N PC PC_b VDD VSS
XBRIDGE   Y    PC_b Y_N  VSS sg13_lv_nmos w={w_bridge} l={l_bridge} ng=2
XBOOSTP   Y    Y_N  PC   VDD sg13_lv_pmos w={w_boostp} l=0.13u
XBOOSTP_N Y_N  Y    PC   VDD sg13_lv_pmos w={w_boostp} l=0.13u
XBOOSTN   Y    Y_N  PC_b VSS sg13_lv_nmos w={w_boostn} l=0.13u
XBOOSTN_N Y_N  Y    PC_b VSS sg13_lv_nmos w={w_boostn} l=0.13u
.ends

* CELL WITH ISOLATION DEVICES
.subckt buf_isolated A A_N PC PC_b Y Y_N VDD VSS
XNET    Y Y_N A A_N PC_b VDD VSS network iso=1
XBOOST  Y Y_N PC PC_b VDD VSS boost
.ends

* CLOCKS
VSS     VSS   0  0
VDD     VDD   0  {vdd}
VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* METERED CLOCKS OF THE TWO CELLS UNDER TEST
VPCG    PCG   0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCBG   PCBG  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)
VPCI    PCI   0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)
VPCBI   PCBI  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)

* DATA
* Pattern 0 0 1 1 1 0 0 1 0 1 1 0 as an ideal N-phase output, bit k held from k - 1/2 to k + 1/2 periods
VBIT    bit   0  PWL(0 0 {1.5*per} 0 {1.5*per+1p} 1 {4.5*per} 1 {4.5*per+1p} 0 {6.5*per} 0 {6.5*per+1p} 1
+                    {7.5*per} 1 {7.5*per+1p} 0 {8.5*per} 0 {8.5*per+1p} 1 {10.5*per} 1 {10.5*per+1p} 0)
BA      src   0  V = v(PC_b)*v(bit)
BAN     src_n 0  V = v(PC_b)*(1-v(bit))

* GATED CELLS, AS IN THE ARCHITECTURE
XPREG   src src_n PC PC_b pg pg_n VDD VSS el_bbl_buf_x1
XDRVG   pg pg_n PC_b PC ag ag_n VDD VSS el_bbl_buf_x1
XDUTG   ag ag_n PCG PCBG yg yg_n VDD VSS el_bbl_buf_x1
XRCVG   yg yg_n PC_b PC zg zg_n VDD VSS el_bbl_buf_x1
CPG     pg    0  {load}
CPGN    pg_n  0  {load}
CAG     ag    0  {load}
CAGN    ag_n  0  {load}
CYG     yg    0  {load}
CYGN    yg_n  0  {load}
CZG     zg    0  {load}
CZGN    zg_n  0  {load}

* ISOLATED CELLS THROUGHOUT
XPREI   src src_n PC PC_b pi pi_n VDD VSS buf_isolated
XDRVI   pi pi_n PC_b PC ai ai_n VDD VSS buf_isolated
XDUTI   ai ai_n PCI PCBI yi yi_n VDD VSS buf_isolated
XRCVI   yi yi_n PC_b PC zi zi_n VDD VSS buf_isolated
CPI     pi    0  {load}
CPIN    pi_n  0  {load}
CAI     ai    0  {load}
CAIN    ai_n  0  {load}
CYI     yi    0  {load}
CYIN    yi_n  0  {load}
CZI     zi    0  {load}
CZIN    zi_n  0  {load}

* QUASI-STATIC COPIES
* Each evaluation stage is set to the voltages that the cell under test sees at one instant,
* so the current through it is the static path alone, without the charging of its junctions.
VSY     sy    0  0
VSYN    sy_n  0  0
VSA     sa    0  0
VSAN    sa_n  0  0
VSPCB   spcb  0  0
XSTATG  sy sy_n sa sa_n spcb VDD VSS network iso=0
VTY     ty    0  0
VTYN    ty_n  0  0
VTA     ta    0  0
VTAN    ta_n  0  0
VTPCB   tpcb  0  0
XSTATI  ty ty_n ta ta_n tpcb VDD VSS network iso=1

.control
set noaskquit
let step = per/64
let t_stop = 12.9*per
tran $&step $&t_stop 0 $&step
linearize
set wave = $curplot
let ipcg = -i(VPCG)
let ipci = -i(VPCI)
let ipcg_pos = (ipcg + abs(ipcg))/2
let ipci_pos = (ipci + abs(ipci))/2
let yg = v(yg)
let yg_n = v(yg_n)
let ag = v(ag)
let ag_n = v(ag_n)
let pcbg = v(PCBG)
let yi = v(yi)
let yi_n = v(yi_n)
let ai = v(ai)
let ai_n = v(ai_n)
let pcbi = v(PCBI)

setplot new
set table = $curplot
compose bits values 0 0 1 1 1 0 0 1 0 1 1 0

echo "BOOST  c held new  gated: path peak (uA), path charge (fC), swing (V), PC charge (fC), evaluated difference (mV)  isolated: the same"
let c = 3
while c < 12
  let held = bits[c-1]
  let new = bits[c]
  let sense = 2*held - 1

  * middle of the boost, PC above three quarters of the supply, where header, footer and bridge are off
  let from = c*64 + 22
  let top = c*64 + 32
  let to = c*64 + 42
  let peak_g = 0
  let peak_i = 0
  let charge_g = 0
  let charge_i = 0
  let k = from
  while k <= to
    alter VSY dc = {$wave}.yg[{$table}.k]
    alter VSYN dc = {$wave}.yg_n[{$table}.k]
    alter VSA dc = {$wave}.ag[{$table}.k]
    alter VSAN dc = {$wave}.ag_n[{$table}.k]
    alter VSPCB dc = {$wave}.pcbg[{$table}.k]
    alter VTY dc = {$wave}.yi[{$table}.k]
    alter VTYN dc = {$wave}.yi_n[{$table}.k]
    alter VTA dc = {$wave}.ai[{$table}.k]
    alter VTAN dc = {$wave}.ai_n[{$table}.k]
    alter VTPCB dc = {$wave}.pcbi[{$table}.k]
    op
    set static = $curplot
    setplot $table
    let into_y_g = {$static}.i(VSY)
    let into_y_n_g = {$static}.i(VSYN)
    let into_y_i = {$static}.i(VTY)
    let into_y_n_i = {$static}.i(VTYN)
    destroy $static

    * current that the network delivers into the low output
    let into_g = held*into_y_n_g + (1 - held)*into_y_g
    let into_i = held*into_y_n_i + (1 - held)*into_y_i
    let peak_g = (peak_g + into_g + abs(peak_g - into_g))/2
    let peak_i = (peak_i + into_i + abs(peak_i - into_i))/2
    let weight = 1
    if k = from
      let weight = 0.5
    end
    if k = to
      let weight = 0.5
    end
    let charge_g = charge_g + weight*into_g*per/64
    let charge_i = charge_i + weight*into_i*per/64
    let k = k + 1
  end
  let at_cross = c*64 + 16
  let g = vector(5)
  let g[0] = peak_g*1e6
  let g[1] = charge_g*1e15
  let g[2] = sense*({$wave}.yg[top] - {$wave}.yg_n[top])
  let g[3] = mean({$wave}.ipcg_pos[top - 16, top + 16])*per/2*1e15
  let g[4] = sense*({$wave}.yg[at_cross] - {$wave}.yg_n[at_cross])*1e3
  let d = vector(5)
  let d[0] = peak_i*1e6
  let d[1] = charge_i*1e15
  let d[2] = sense*({$wave}.yi[top] - {$wave}.yi_n[top])
  let d[3] = mean({$wave}.ipci_pos[top - 16, top + 16])*per/2*1e15
  let d[4] = sense*({$wave}.yi[at_cross] - {$wave}.yi_n[at_cross])*1e3
  echo BOOST $&c $&held $&new  $&g  $&d
  let c = c + 1
end
.endc

.end
