el_bbl_mux2_x1 boost-phase path through the evaluation networks, ss 1.08 V 125 C

.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08

* EVALUATION NETWORKS
.subckt mux2_eval VE VF OUT OUT_N S S_N D1 D1_N D0 D0_N VSS
XUS     VE   S    a    VSS sg13_lv_nmos w=0.5u l=0.13u
XUSN    VE   S_N  b    VSS sg13_lv_nmos w=0.5u l=0.13u
XUD1    a    D1   OUT  VSS sg13_lv_nmos w=0.5u l=0.13u
XUD1N   a    D1_N OUT_N VSS sg13_lv_nmos w=0.5u l=0.13u
XUD0    b    D0   OUT  VSS sg13_lv_nmos w=0.5u l=0.13u
XUD0N   b    D0_N OUT_N VSS sg13_lv_nmos w=0.5u l=0.13u
XDD1N   OUT  D1_N c    VSS sg13_lv_nmos w=0.5u l=0.13u
XDD1    OUT_N D1  c    VSS sg13_lv_nmos w=0.5u l=0.13u
XDD0N   OUT  D0_N d    VSS sg13_lv_nmos w=0.5u l=0.13u
XDD0    OUT_N D0  d    VSS sg13_lv_nmos w=0.5u l=0.13u
XDS     c    S    VF   VSS sg13_lv_nmos w=0.5u l=0.13u
XDSN    d    S_N  VF   VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* BRIDGE AND BOOST
.subckt bbl_boost Y Y_N PC PC_b VDD VSS
XBRIDGE   Y    PC_b Y_N  VSS sg13_lv_nmos w=0.5u l=0.13u
XBOOSTP   Y    Y_N  PC   VDD sg13_lv_pmos w=0.5u l=0.13u
XBOOSTP_N Y_N  Y    PC   VDD sg13_lv_pmos w=0.5u l=0.13u
XBOOSTN   Y    Y_N  PC_b VSS sg13_lv_nmos w=0.5u l=0.13u
XBOOSTN_N Y_N  Y    PC_b VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* CELL AS IN THE ARCHITECTURE
.subckt mux2_gated Y Y_N S S_N D1 D1_N D0 D0_N PC PC_b VDD VSS
XHEADER   VDD  PC_b VE   VSS sg13_lv_nmos w=0.5u l=0.13u
XFOOTER   VF   PC_b VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XEVAL     VE VF Y Y_N S S_N D1 D1_N D0 D0_N VSS mux2_eval
XBOOST    Y Y_N PC PC_b VDD VSS bbl_boost
.ends

* CELL WITH ISOLATION DEVICES
.subckt mux2_isolated Y Y_N S S_N D1 D1_N D0 D0_N PC PC_b VDD VSS
XHEADER   VDD  PC_b VE   VSS sg13_lv_nmos w=0.5u l=0.13u
XFOOTER   VF   PC_b VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XISO      Y    PC_b YE   VSS sg13_lv_nmos w=0.5u l=0.13u
XISON     Y_N  PC_b YE_N VSS sg13_lv_nmos w=0.5u l=0.13u
XEVAL     VE VF YE YE_N S S_N D1 D1_N D0 D0_N VSS mux2_eval
XBOOST    Y Y_N PC PC_b VDD VSS bbl_boost
.ends

* SUPPLIES AND INPUTS
VSS     VSS  0    0
VS      S    0    0
VSN     S_N  0    0
VD1     D1   0    0
VD1N    D1_N 0    0
VD0     D0   0    0
VD0N    D0_N 0    0

VDDG    VDDG  0   'vdd'
VPCG    PCG   0   0
VPCBG   PCBG  0   'vdd'
XG      YG YG_N S S_N D1 D1_N D0 D0_N PCG PCBG VDDG VSS mux2_gated

VDDI    VDDI  0   'vdd'
VPCI    PCI   0   0
VPCBI   PCBI  0   'vdd'
XI      YI YI_N S S_N D1 D1_N D0 D0_N PCI PCBI VDDI VSS mux2_isolated

* Op on the latch can land on its metastable point, so the held state is set by .ic.
* The transient starts from the bias point with the outputs clamped there and releases them.
.ic v(YG)=1.08 v(YG_N)=0 v(YI)=1.08 v(YI_N)=0

.control
set noaskquit

* Loop vectors live in a plot of their own because every analysis opens a new one.
setplot new
set cases = $curplot

* EVALUATE, FULL-SWING INPUTS
echo "EVALUATE  S D1 D0  expect  gated Y-Y_N  isolated Y-Y_N"
compose e_s  values 0 0 0 0 1.08 1.08 1.08 1.08
compose e_d1 values 0 0 1.08 1.08 0 0 1.08 1.08
compose e_d0 values 0 1.08 0 1.08 0 1.08 0 1.08
let n = 0
while n < 8
  alter VS dc = {$cases}.e_s[{$cases}.n]
  alter VSN dc = 1.08 - {$cases}.e_s[{$cases}.n]
  alter VD1 dc = {$cases}.e_d1[{$cases}.n]
  alter VD1N dc = 1.08 - {$cases}.e_d1[{$cases}.n]
  alter VD0 dc = {$cases}.e_d0[{$cases}.n]
  alter VD0N dc = 1.08 - {$cases}.e_d0[{$cases}.n]
  op
  let expect = (v(S)*v(D1) + v(S_N)*v(D0)) / 1.08
  let dg = v(YG) - v(YG_N)
  let di = v(YI) - v(YI_N)
  echo "EVALUATE  $&v(S) $&v(D1) $&v(D0)  $&expect  $&dg  $&di"
  setplot $cases
  let n = n + 1
end

* BOOST AND HOLD, Y HIGH, AVERAGE OVER 1.5 TO 2 NS
alter VPCG dc = 1.08
alter VPCBG dc = 0
alter VPCI dc = 1.08
alter VPCBI dc = 0

* data cases as D1 D1_N D0 D0_N
compose h_d1  values 1.08 1.08 0    0    0.58 0.38 0.58 0.58 0.38 0.38
compose h_d1n values 0    0    1.08 1.08 0.58 0.38 0.38 0.38 0.58 0.58
compose h_d0  values 1.08 0    1.08 0    0.58 0.38 0.58 0.38 0.58 0.38
compose h_d0n values 0    1.08 0    1.08 0.58 0.38 0.38 0.58 0.38 0.58
* select cases as S S_N
compose h_s   values 1.08 0    0.58
compose h_sn  values 0    1.08 0.38

* currents drawn from PC and VDD and flowing into PC_b
echo "HOLD  S S_N D1 D1_N D0 D0_N  gated: Y Y_N I(PC) I(PC_b) I(VDD)  isolated: Y Y_N I(PC) I(PC_b) I(VDD)"
let m = 0
while m < 3
  alter VS dc = {$cases}.h_s[{$cases}.m]
  alter VSN dc = {$cases}.h_sn[{$cases}.m]
  let n = 0
  while n < 10
    alter VD1 dc = {$cases}.h_d1[{$cases}.n]
    alter VD1N dc = {$cases}.h_d1n[{$cases}.n]
    alter VD0 dc = {$cases}.h_d0[{$cases}.n]
    alter VD0N dc = {$cases}.h_d0n[{$cases}.n]
    tran 10p 2n
    meas tran ipcg avg i(VPCG) from=1.5n to=2n
    meas tran ipcbg avg i(VPCBG) from=1.5n to=2n
    meas tran iddg avg i(VDDG) from=1.5n to=2n
    meas tran ipci avg i(VPCI) from=1.5n to=2n
    meas tran ipcbi avg i(VPCBI) from=1.5n to=2n
    meas tran iddi avg i(VDDI) from=1.5n to=2n
    let last = length(time) - 1
    let in = vector(6)
    let in[0] = v(S)[0]
    let in[1] = v(S_N)[0]
    let in[2] = v(D1)[0]
    let in[3] = v(D1_N)[0]
    let in[4] = v(D0)[0]
    let in[5] = v(D0_N)[0]
    let gated = vector(5)
    let gated[0] = v(YG)[last]
    let gated[1] = v(YG_N)[last]
    let gated[2] = -ipcg
    let gated[3] = ipcbg
    let gated[4] = -iddg
    let isolated = vector(5)
    let isolated[0] = v(YI)[last]
    let isolated[1] = v(YI_N)[last]
    let isolated[2] = -ipci
    let isolated[3] = ipcbi
    let isolated[4] = -iddi
    echo HOLD $&in $&gated $&isolated
    setplot $cases
    let n = n + 1
  end
  let m = m + 1
end
.endc

.end
