el_cvt_tbuf_x1 standby current in every input state and held value, beside sg13g2_ebufn_2

.include study/el_cvt_tbuf_x1.sp
.include sg13g2_stdcell.spice
.param vdd=1.2 load=4.5f
.param a=0 a_n=0 en=0 q=0
.param set_at=1n edge=100p width=2n apply_at=5n settle=10m window=1m
.csparam supply={vdd}
.csparam settle={settle}
.csparam window={window}
.csparam window_from={settle-window}

* Currents go down to pA at tt, so the default floor of 1 pA is lowered.
.option abstol=1e-16 gmin=1e-15 method=gear

* SUPPLIES
VSS     VSS   0  0
VDD     VDD   0  {vdd}

* INPUTS
* A pulse on A sets q, one on A_N resets it. Both are low again until apply_at,
* when A and A_N take the state under test. EN holds its state throughout.
VA      A     0  PWL(0 0 {set_at} 0 {set_at+edge} {q*vdd} {set_at+width} {q*vdd}
+                    {set_at+width+edge} 0 {apply_at} 0 {apply_at+edge} {a*vdd})
VAN     A_N   0  PWL(0 0 {set_at} 0 {set_at+edge} {(1-q)*vdd} {set_at+width} {(1-q)*vdd}
+                    {set_at+width+edge} 0 {apply_at} 0 {apply_at+edge} {a_n*vdd})
VEN     EN    0  {en*vdd}
XDUT    A A_N EN Z VDD VSS el_cvt_tbuf_x1
CZ      Z     0  {load}

* KIT CELL ON ITS OWN SUPPLY
VDDK    VDDK  0  {vdd}
VSSK    VSSK  0  0
VAK     AK    0  0
VTEK    TEK   0  0
XKIT    ZK AK TEK VDDK VSSK sg13g2_ebufn_2
CK      ZK    VSSK  {load}

.control
set noaskquit
set num_threads=1

* CONVERTER
* State n holds A, A_N, EN and q in its bits, q lowest. Z behind an off driver
* settles by leakage over some hundred microseconds at tt, so each state runs for
* a long transient and the currents are averaged over its last window. The drift
* of Z over that window shows whether it has settled.
echo "STANDBY  A A_N EN q  Z Q QB  Z drift (V)  from VDD  from A  from A_N  from EN  into VSS (A)"
let n = 0
while n < 16
  let a_now = floor(n/8)
  let a_n_now = floor(n/4) - 2*floor(n/8)
  let en_now = floor(n/2) - 2*floor(n/4)
  let q_now = n - 2*floor(n/2)
  alterparam a = $&a_now
  alterparam a_n = $&a_n_now
  alterparam en = $&en_now
  alterparam q = $&q_now
  reset
  tran 10p $&settle 0 $&window
  meas tran from_vdd avg i(VDD) from=$&window_from to=$&settle
  meas tran from_a avg i(VA) from=$&window_from to=$&settle
  meas tran from_a_n avg i(VAN) from=$&window_from to=$&settle
  meas tran from_en avg i(VEN) from=$&window_from to=$&settle
  meas tran into_vss avg i(VSS) from=$&window_from to=$&settle
  meas tran z_from find v(Z) at=$&window_from
  let last = length(time) - 1
  let levels = vector(4)
  let levels[0] = v(Z)[last]
  let levels[1] = v(xdut.q)[last]
  let levels[2] = v(xdut.qb)[last]
  let levels[3] = v(Z)[last] - z_from
  let currents = vector(5)
  let currents[0] = -from_vdd
  let currents[1] = -from_a
  let currents[2] = -from_a_n
  let currents[3] = -from_en
  let currents[4] = into_vss
  echo STANDBY  $&a_now $&a_n_now $&en_now $&q_now  $&levels  $&currents

  * Vectors made in a transient plot vanish with it, so the count stays in the
  * constants plot.
  destroy all
  let n = n + 1
end

* KIT CELL
echo "KIT  A TE_B  Z (V)  from VDDK (A)"
foreach te_b 0 1
  foreach level 0 1
    alter VAK dc = $level*supply
    alter VTEK dc = $te_b*supply
    op
    let z_kit = v(ZK)
    let kit = -i(VDDK)
    echo "KIT  $level $te_b  $&z_kit  $&kit"
  end
end
.endc

.end
