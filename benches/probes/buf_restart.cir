el_bbl_buf_x1 restart from standby with PC first, tt 1.2 V 25 C

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param wp_true=0.5u wp_false=0.5u

* CELL AS IN THE ARCHITECTURE
.subckt bbl_buf Y Y_N A A_N PC PC_b VDD VSS
XHEADER   VDD  PC_b VE   VSS sg13_lv_nmos w=0.5u l=0.13u
XFOOTER   VF   PC_b VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XUP       VE   A    Y    VSS sg13_lv_nmos w=0.5u l=0.13u
XDOWN     Y    A_N  VF   VSS sg13_lv_nmos w=0.5u l=0.13u
XUP_N     VE   A_N  Y_N  VSS sg13_lv_nmos w=0.5u l=0.13u
XDOWN_N   Y_N  A    VF   VSS sg13_lv_nmos w=0.5u l=0.13u
XBRIDGE   Y    PC_b Y_N  VSS sg13_lv_nmos w=0.5u l=0.13u
XBOOSTP   Y    Y_N  PC   VDD sg13_lv_pmos w={wp_true} l=0.13u
XBOOSTP_N Y_N  Y    PC   VDD sg13_lv_pmos w={wp_false} l=0.13u
XBOOSTN   Y    Y_N  PC_b VSS sg13_lv_nmos w=0.5u l=0.13u
XBOOSTN_N Y_N  Y    PC_b VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* SUPPLIES
VSS     VSS  0    0
VDD     VDD  0    'vdd'

* RESTART, PC RISES FROM STANDBY WITH PC_B LOW
VPCR    PCR  0    PWL(0 0 1n 0 1.5n 'vdd')
VPCBR   PCBR 0    0
VAR     AR   0    0
VANR    ANR  0    0
XR      YR YR_N AR ANR PCR PCBR VDD VSS bbl_buf
CYR     YR   0    4.5f
CYNR    YR_N 0    4.5f

* NORMAL CYCLE, EVALUATE THEN BOOST, DATA 1 AND DATA 0
VPCC    PCC  0    PWL(0 0 1n 0 1.5n 'vdd')
VPCBC   PCBC 0    PWL(0 0 0.5n 'vdd' 1n 'vdd' 1.5n 0)
VHI     HI   0    'vdd'
X1      Y1 Y1_N HI  VSS PCC PCBC VDD VSS bbl_buf
X0      Y0 Y0_N VSS HI  PCC PCBC VDD VSS bbl_buf
CY1     Y1   0    4.5f
CYN1    Y1_N 0    4.5f
CY0     Y0   0    4.5f
CYN0    Y0_N 0    4.5f

* STANDBY, EVERY INTERNAL NODE AT VSS
.ic v(YR)=0 v(YR_N)=0 v(xr.ve)=0 v(xr.vf)=0
.ic v(Y1)=0 v(Y1_N)=0 v(x1.ve)=0 v(x1.vf)=0
.ic v(Y0)=0 v(Y0_N)=0 v(x0.ve)=0 v(x0.vf)=0

.control
set noaskquit

setplot new
set cases = $curplot

* ASYMMETRIES OF THE RESTART CELL, ONE PER RUN
compose offset_a      values 0  1m 0  0  0  0    0
compose offset_a_n    values 0  0  1m 0  0  0    0
compose extra_y       values 0  0  0  1f 0  0    0
compose extra_y_n     values 0  0  0  0  1f 0    0
compose width_true    values 0.5u 0.5u 0.5u 0.5u 0.5u 0.51u 0.5u
compose width_false   values 0.5u 0.5u 0.5u 0.5u 0.5u 0.5u  0.51u

echo "RESTART  A A_N C(Y) C(Y_N) W(boost p true) W(boost p false)  Y Y_N at 1.5n  Y Y_N Y-Y_N at 2n"
let n = 0
while n < 7
  let in_a = offset_a[n]
  let in_a_n = offset_a_n[n]
  let load_y = 4.5f + extra_y[n]
  let load_y_n = 4.5f + extra_y_n[n]
  let wp_t = width_true[n]
  let wp_f = width_false[n]
  set run = $&n
  set case = "$&in_a $&in_a_n $&load_y $&load_y_n $&wp_t $&wp_f"

  * The boost PMOS are PDK subcircuits, so their widths change through alterparam and reset.
  alterparam wp_true = $&wp_t
  alterparam wp_false = $&wp_f
  reset
  alter VAR dc = $&in_a
  alter VANR dc = $&in_a_n
  alter CYR c = $&load_y
  alter CYNR c = $&load_y_n

  tran 1p 2n
  meas tran yr_ramp find v(YR) at=1.5n
  meas tran ynr_ramp find v(YR_N) at=1.5n
  meas tran yr_end find v(YR) at=2n
  meas tran ynr_end find v(YR_N) at=2n
  let ydiff = v(YR) - v(YR_N)
  meas tran diff_end find ydiff at=2n
  echo "RESTART  $case  $&yr_ramp $&ynr_ramp  $&yr_end $&ynr_end  $&diff_end"

  * NORMAL CYCLES, FROM THE SYMMETRIC RUN
  if $run = 0
    meas tran y1_eval find v(Y1) at=1n
    meas tran yn1_eval find v(Y1_N) at=1n
    meas tran y1_end find v(Y1) at=2n
    meas tran yn1_end find v(Y1_N) at=2n
    meas tran y0_eval find v(Y0) at=1n
    meas tran yn0_eval find v(Y0_N) at=1n
    meas tran y0_end find v(Y0) at=2n
    meas tran yn0_end find v(Y0_N) at=2n
    set cycle_one = "$&y1_eval $&yn1_eval  $&y1_end $&yn1_end"
    set cycle_zero = "$&y0_eval $&yn0_eval  $&y0_end $&yn0_end"
  end

  setplot $cases
  let n = n + 1
end

echo "CYCLE  A  Y Y_N at 1n  Y Y_N at 2n"
echo "CYCLE  1  $cycle_one"
echo "CYCLE  0  $cycle_zero"
.endc

.end
