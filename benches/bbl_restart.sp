el_bbl_buf_x1 chains read out by el_cvt_tbuf_x1, stopped in standby and restarted with either clock first

* signoff drops these copies of the cells and simulates the library's extracted ones.
.include study/el_bbl_buf_x1.sp
.include study/el_cvt_tbuf_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f zload=5f
.param per={1/freq}
.param halt={4*per} standby=10 go={halt + standby*per}
.param stages=4
.csparam per={per}
.csparam supply={vdd}
.csparam go={go}
.csparam halt={halt}
.csparam stages={stages}

* CLOCKS
* Both pairs run until halt, when PC is at its trough; PC stays low and PC_b
* falls to its trough and stays low. Pair 1 restarts PC at go and PC_b half a
* period later; pair 2 restarts PC_b first, half a period after go, and PC a
* period after go. Boost tops stay on the grid of half periods.
VSS     VSS   0  0
VDD     VDD   0  {vdd}
BPC1    PC1   0  V = time < halt ? vdd/2*(1 - cos(2*pi*freq*time)) :
+                    (time < go ? 0 : vdd/2*(1 - cos(2*pi*freq*(time - go))))
BPCB1   PCB1  0  V = time < halt + per/2 ? vdd/2*(1 + cos(2*pi*freq*time)) :
+                    (time < go + per/2 ? 0 : vdd/2*(1 - cos(2*pi*freq*(time - go - per/2))))
BPC2    PC2   0  V = time < halt ? vdd/2*(1 - cos(2*pi*freq*time)) :
+                    (time < go + per ? 0 : vdd/2*(1 - cos(2*pi*freq*(time - go - per))))
BPCB2   PCB2  0  V = time < halt + per/2 ? vdd/2*(1 + cos(2*pi*freq*time)) :
+                    (time < go + per/2 ? 0 : vdd/2*(1 - cos(2*pi*freq*(time - go - per/2))))

* DATA
* An ideal N-phase source holds bit k from (k - 1/2) to (k + 1/2) periods,
* pattern 1 1 0 0, and follows its PC_b like an N gate.
BBIT    bit   0  V = (floor(time/per + 0.5) - 4*floor(floor(time/per + 0.5)/4)) < 2 ? 1 : 0
BS1     s1    0  V = v(bit)*v(PCB1)
BSN1    s1_n  0  V = (1 - v(bit))*v(PCB1)
BS2     s2    0  V = v(bit)*v(PCB2)
BSN2    s2_n  0  V = (1 - v(bit))*v(PCB2)

* CHAINS OF FOUR AND CONVERTERS
XA0     s1   s1_n PC1  PCB1 a0 a0_n VDD VSS el_bbl_buf_x1
XA1     a0   a0_n PCB1 PC1  a1 a1_n VDD VSS el_bbl_buf_x1
XA2     a1   a1_n PC1  PCB1 a2 a2_n VDD VSS el_bbl_buf_x1
XA3     a2   a2_n PCB1 PC1  a3 a3_n VDD VSS el_bbl_buf_x1
XZA     a3   a3_n VDD  za   VDD VSS el_cvt_tbuf_x1
XB0     s2   s2_n PC2  PCB2 b0 b0_n VDD VSS el_bbl_buf_x1
XB1     b0   b0_n PCB2 PC2  b1 b1_n VDD VSS el_bbl_buf_x1
XB2     b1   b1_n PC2  PCB2 b2 b2_n VDD VSS el_bbl_buf_x1
XB3     b2   b2_n PCB2 PC2  b3 b3_n VDD VSS el_bbl_buf_x1
XZB     b3   b3_n VDD  zb   VDD VSS el_cvt_tbuf_x1

* LOADS
CA0     a0    0  {load}
CA0N    a0_n  0  {load}
CA1     a1    0  {load}
CA1N    a1_n  0  {load}
CA2     a2    0  {load}
CA2N    a2_n  0  {load}
CA3     a3    0  {load}
CA3N    a3_n  0  {load}
CB0     b0    0  {load}
CB0N    b0_n  0  {load}
CB1     b1    0  {load}
CB1N    b1_n  0  {load}
CB2     b2    0  {load}
CB2N    b2_n  0  {load}
CB3     b3    0  {load}
CB3N    b3_n  0  {load}
CZA     za    0  {zload}
CZB     zb    0  {zload}

.control
set noaskquit
let step = per/64
let t_stop = go + (stages + 5)*per
tran $&step $&t_stop 0 $&step
linearize
let half = 32
let at_halt = halt/step
let at_go = go/step

* CHECKS OF Z
* The fourth stage boosts bit k at its top at k + 2 periods (half period h = 2k + 4).
* Z must carry that bit from the falling PC_b after the top to the next rising
* one. Checks run on tops from two periods after the start to the halt, and
* on tops from stages - 1 periods after go on, which is what the datasheet
* promises for a pipeline of that many stages. In standby Z must keep the bit
* of the last top before the halt. last_wrong is the latest top after go, in
* periods, whose window fails, checked or not. worst is the largest distance of
* Z from its expected level over the checked windows.
let checked = 0
let wrong = 0
let last_wrong = 0
let worst = 0
foreach chain za zb
  let h = 4
  while (h + 3/2)*half <= length(time) - 1
    let at = h*half
    let k = h/2 - 2
    let expect = supply*((k - 4*floor(k/4)) lt 2)
    let error = vecmax(abs(v($chain)[at + half/2, at + 3*half/2] - expect))
    let after = (at - at_go)/(2*half)
    if at < at_halt + 1 or after ge stages - 1
      let checked = checked + 1
      if error > supply/10
        let wrong = wrong + 1
      end
      if error > worst
        let worst = error
      end
    end
    if at > at_go and error > supply/10
      if after > last_wrong
        let last_wrong = after
      end
    end
    if at = at_halt
      let held = expect
    end
    let h = h + 2
  end

  * standby, from the falling PC_b after the last top to go
  let error = vecmax(abs(v($chain)[at_halt + half/2, at_go] - held))
  let checked = checked + 1
  if error > supply/10
    let wrong = wrong + 1
  end
  if error > worst
    let worst = error
  end
end

echo "restart_checked_bits = $&checked"
echo "restart_wrong_bits = $&wrong"
echo "restart_last_wrong_periods = $&last_wrong"
echo "restart_worst_error_V = $&worst"
.endc

.end
