el_bbl_buf_x1 restart from standby, ring of four and a chain of four from an ideal source

.include study/el_bbl_buf_x1.sp
.param vdd=1.2 freq=500e6 load=4.5f
.param per={1/freq}
.param halt={4*per} standby=10 go={halt + standby*per}
.param pc_first=1
.csparam per={per}
.csparam supply={vdd}
.csparam go={go}

* CLOCKS
* Normal cycles until halt, when PC is at its trough. PC stays low, PC_b falls to its trough and stays low.
* The restart keeps the phase grid, so the boost tops still fall on multiples of half a period.
* PC_b restarts from its trough half a period after go. PC restarts at go when it goes first, else a period after go.
.param pc_start={go + (1 - pc_first)*per}
.param pcb_start={go + per/2}
VSS     VSS   0  0
VDD     VDD   0  {vdd}
BPC     PC    0  V = time < halt ? vdd/2*(1 - cos(2*pi*freq*time)) :
+                    (time < pc_start ? 0 : vdd/2*(1 - cos(2*pi*freq*(time - pc_start))))
BPCB    PC_b  0  V = time < halt + per/2 ? vdd/2*(1 + cos(2*pi*freq*time)) :
+                    (time < pcb_start ? 0 : vdd/2*(1 - cos(2*pi*freq*(time - pcb_start))))

* RING, AS IN BBL_CHAIN
X0      y3_n y3   PC   PC_b y0 y0_n VDD VSS el_bbl_buf_x1
X1      y0   y0_n PC_b PC   y1 y1_n VDD VSS el_bbl_buf_x1
X2      y1   y1_n PC   PC_b y2 y2_n VDD VSS el_bbl_buf_x1
X3      y2   y2_n PC_b PC   y3 y3_n VDD VSS el_bbl_buf_x1
C0      y0    0  {load}
C0N     y0_n  0  {load}
C1      y1    0  {load}
C1N     y1_n  0  {load}
C2      y2    0  {load}
C2N     y2_n  0  {load}
C3      y3    0  {load}
C3N     y3_n  0  {load}
.ic v(y1)={vdd} v(y1_n)=0 v(y3)={vdd} v(y3_n)=0

* CHAIN FROM AN IDEAL N-PHASE SOURCE
* The source holds bit k from (k - 1/2) to (k + 1/2) periods, pattern 1 1 0 0, and follows PC_b like an N gate.
BBIT    bit   0  V = (floor(time/per + 0.5) - 4*floor(floor(time/per + 0.5)/4)) < 2 ? 1 : 0
BS      s     0  V = v(bit)*v(PC_b)
BSN     s_n   0  V = (1 - v(bit))*v(PC_b)
XC0     s    s_n  PC   PC_b c0 c0_n VDD VSS el_bbl_buf_x1
XC1     c0   c0_n PC_b PC   c1 c1_n VDD VSS el_bbl_buf_x1
XC2     c1   c1_n PC   PC_b c2 c2_n VDD VSS el_bbl_buf_x1
XC3     c2   c2_n PC_b PC   c3 c3_n VDD VSS el_bbl_buf_x1
CC0     c0    0  {load}
CC0N    c0_n  0  {load}
CC1     c1    0  {load}
CC1N    c1_n  0  {load}
CC2     c2    0  {load}
CC2N    c2_n  0  {load}
CC3     c3    0  {load}
CC3N    c3_n  0  {load}

.control
set noaskquit
let step = per/64
let t_stop = go + 8*per
tran $&step $&t_stop 0 $&step
linearize
let half = 32

* BOOST TOPS
* Each stage at its top: +1 or -1 for a valid level, 0 for a difference below half the supply.
* Odd half periods are P tops (stages 0 and 2), even ones N tops (stages 1 and 3).
* The expected column is what the chain's ideal source dictates, delayed by the stage's depth.
echo "TOPS  t/per  ring p, q  chain p, q  chain expected p, q"
let h = 0
while h*half <= length(time) - 1
  let at = h*half
  let ring = vector(4)
  let chain = vector(4)
  let expect = vector(4)
  let s = 0
  while s < 4
    set stage = "$&s"
    let d = v(y{$stage})[at] - v(y{$stage}_n)[at]
    let e = v(c{$stage})[at] - v(c{$stage}_n)[at]
    let ring[s] = (d gt supply/2) - (d lt -supply/2)
    let chain[s] = (e gt supply/2) - (e lt -supply/2)

    * stage s boosts bit k at k + 1/2 + s/2 periods
    let k = floor((h - 1 - s)/2 + 0.5)
    let expect[s] = 2*((k - 4*floor(k/4)) lt 2) - 1
    let s = s + 1
  end
  let p = 1 - (h - 2*floor(h/2))
  let q = p + 2
  let row = vector(6)
  let row[0] = ring[p]
  let row[1] = ring[q]
  let row[2] = chain[p]
  let row[3] = chain[q]
  let row[4] = expect[p]
  let row[5] = expect[q]
  let when = h/2
  echo TOPS $&when  $&row
  let h = h + 1
end
.endc

.end
