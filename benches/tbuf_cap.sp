el_cvt_tbuf_x1 capacitance of Z with its driver off, beside sg13g2_ebufn_2

* signoff drops these copies of the cells and simulates their extracted netlists.
.include study/el_cvt_tbuf_x1.sp
.include sg13g2_stdcell.spice
.param vdd=1.2 check=10f
.param rise_at=10n fall_at=30n ramp=10n margin=2n
.csparam supply={vdd}
.csparam rise_from={rise_at-margin}
.csparam rise_to={rise_at+ramp+margin}
.csparam fall_from={fall_at-margin}
.csparam fall_to={fall_at+ramp+margin}

* SUPPLIES
VSS     VSS   0  0
VDD     VDD   0  {vdd}

* RAMP ON Z
* Every Z and the check capacitor hang on one ideal ramp, each through its
* own zero-volt source, which meters the charge.
VRAMP   RAMP  0  PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

* CONVERTER, q HELD AT 0 AND AT 1
* One pulse resets the first instance through A_N and sets the second through A.
* Both inputs are low from then on, so each latch holds its value.
VSET    SET   0  PULSE(0 {vdd} 1n 100p 100p 2n 1)
XQ0     VSS SET VSS Z_Q0 VDD VSS el_cvt_tbuf_x1
XQ1     SET VSS VSS Z_Q1 VDD VSS el_cvt_tbuf_x1
VZ_Q0   RAMP  Z_Q0  0
VZ_Q1   RAMP  Z_Q1  0

* KIT CELL, TE_B HIGH, A LOW AND HIGH
XA0     Z_A0 VSS VDD VDD VSS sg13g2_ebufn_2
XA1     Z_A1 VDD VDD VDD VSS sg13g2_ebufn_2
VZ_A0   RAMP  Z_A0  0
VZ_A1   RAMP  Z_A1  0

* CHECK CAPACITOR
CCHECK  Z_CHECK  0  {check}
VZ_CHECK RAMP Z_CHECK 0

.control
set noaskquit
tran 10p $&fall_to 0 100p

* CHARGE OVER EACH RAMP
* Each window holds its ramp and the same margin at 0 and at vdd, so a leakage
* that follows the voltage of Z adds the same charge to both and cancels.
foreach meter q0 q1 a0 a1 check
  meas tran rise_$meter integ i(vz_$meter) from=$&rise_from to=$&rise_to
  meas tran fall_$meter integ i(vz_$meter) from=$&fall_from to=$&fall_to
  let cap_$meter = 1e15*(rise_$meter - fall_$meter)/(2*supply)
end

* FIGURES
let cvt = cap_q0
if cap_q1 > cvt
  let cvt = cap_q1
end
let kit = cap_a0
if cap_a1 > kit
  let kit = cap_a1
end
let ratio = cvt/kit
echo "cvt_zcap_q0_fF = $&cap_q0"
echo "cvt_zcap_q1_fF = $&cap_q1"
echo "cvt_zcap_fF = $&cvt"
echo "kit_zcap_a0_fF = $&cap_a0"
echo "kit_zcap_a1_fF = $&cap_a1"
echo "kit_zcap_fF = $&kit"
echo "zcap_ratio = $&ratio"
echo "check_cap_fF = $&cap_check"
.endc

.end
