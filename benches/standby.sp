monsil standby bench, EN dropped in each phase with CLK running
*-------------------------------------------------------------------------------
* standby.sp   leakage after EN falls in each of four phases
*-------------------------------------------------------------------------------
.include $ROOT/spice/core.spice
.include $ROOT/spice/monsil.spice

*-------------------------------------------------------------------------------
* Bench settings
*-------------------------------------------------------------------------------
.param period = {1 / 256k}
.param ten    = 1u
.param half   = {vdd / 2}
* ten active cycles, then EN falls at the next edge of the chosen phase
.param tarm   = {period / 2 + 10 * period + 100n}
.param rarm   = 0.2m

*-------------------------------------------------------------------------------
* Clock, shared by the four copies
*-------------------------------------------------------------------------------
vclk   clk_src 0 pulse(0 {vdd} {period / 2} 5n 5n {period / 2 - 5n} {period})

*-------------------------------------------------------------------------------
* One copy: supply, clock, enable trigger, bridge at zero input
*-------------------------------------------------------------------------------
.subckt standby_copy clk_src trigger
vdd    vdd      0  {vdd}
rclk   clk_src  clk 1k
ben    en_src   0  v = {vdd} * min(1, max(0, (time - ten) / 5n)) * (1 - min(1, max(0, v(trigger))))
ren    en_src   en 1k
rbt    bt       btop 100
cbt    bt       0    100p
rbts   btop     bts  100
cbts   bts      0    100p
rbb    0        bb   100
cbb    bb       0    100p
rntcp  btop     np   20k
rfixp  np       0    20k
rfixn  btop     nn   20k
rntcn  nn       0    20k
rinp   np       inp  100
cinp   inp      0    100p
rinn   nn       inn  100
cinn   inn      0    100p
xdut   vdd 0 clk en bt bts bb inp inn bs monsil
xbsl   bs 0 cparasitic c=20f
.ends standby_copy

x1  clk_src trg1 standby_copy
x2  clk_src trg2 standby_copy
x3  clk_src trg3 standby_copy
x4  clk_src trg4 standby_copy

*-------------------------------------------------------------------------------
* Phase triggers: each charges its capacitor once its phase window opens
*-------------------------------------------------------------------------------
* phi1 before phi1', phi1' once its ramp is past mid-supply, phi2, and phi3,
* the comparator's evaluation window while P3 is low. A trigger keeps charging
* once started, because the falling EN ends its own phase and would otherwise
* leave EN stuck part way. It stops at 2 V.
btrg1  0 trg1 i = (time > tarm && (v(trg1) > 0.05 || v(x1.xdut.p1) > half && v(x1.xdut.p1d) < half)) && v(trg1) < 2 ? rarm : 0
btrg2  0 trg2 i = (time > tarm && (v(trg2) > 0.05 || v(x2.xdut.p1d) > half)) && v(trg2) < 2 ? rarm : 0
btrg3  0 trg3 i = (time > tarm && (v(trg3) > 0.05 || v(x3.xdut.p2) > half)) && v(trg3) < 2 ? rarm : 0
btrg4  0 trg4 i = (time > tarm && (v(trg4) > 0.05 || v(x4.xdut.p3) < half)) && v(trg4) < 2 ? rarm : 0
ctrg1  trg1 0 1p
ctrg2  trg2 0 1p
ctrg3  trg3 0 1p
ctrg4  trg4 0 1p
rtrg1  trg1 0 1T
rtrg2  trg2 0 1T
rtrg3  trg3 0 1T
rtrg4  trg4 0 1T

.control
set num_threads=1
save v(x1.vdd) i(v.x1.vdd) i(v.x2.vdd) i(v.x3.vdd) i(v.x4.vdd) v(x1.en) v(x2.en) v(x3.en) v(x4.en)
+ v(x1.xdut.p1) v(x1.xdut.p1d) v(x1.xdut.p2) v(x1.xdut.p3) v(x1.xdut.st) v(x1.xdut.y) v(x1.xdut.yb) v(x1.xdut.dh) v(x1.xdut.dl) v(x1.bs)
+ v(x2.xdut.p1) v(x2.xdut.p1d) v(x2.xdut.p2) v(x2.xdut.p3) v(x2.xdut.st) v(x2.xdut.y) v(x2.xdut.yb) v(x2.xdut.dh) v(x2.xdut.dl) v(x2.bs)
+ v(x3.xdut.p1) v(x3.xdut.p1d) v(x3.xdut.p2) v(x3.xdut.p3) v(x3.xdut.st) v(x3.xdut.y) v(x3.xdut.yb) v(x3.xdut.dh) v(x3.xdut.dl) v(x3.bs)
+ v(x4.xdut.p1) v(x4.xdut.p1d) v(x4.xdut.p2) v(x4.xdut.p3) v(x4.xdut.st) v(x4.xdut.y) v(x4.xdut.yb) v(x4.xdut.dh) v(x4.xdut.dl) v(x4.bs)
tran 10n 106u 0 40n
shell python3 $ROOT/scripts/cpu_seconds.py

let supply = v(x1.vdd)
let idd1 = -i(v.x1.vdd)
let idd2 = -i(v.x2.vdd)
let idd3 = -i(v.x3.vdd)
let idd4 = -i(v.x4.vdd)
let en1 = v(x1.en)
let en2 = v(x2.en)
let en3 = v(x3.en)
let en4 = v(x4.en)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata standby.txt supply idd1 idd2 idd3 idd4 en1 en2 en3 en4
+ v(x1.xdut.p1) v(x1.xdut.p1d) v(x1.xdut.p2) v(x1.xdut.p3) v(x1.xdut.st) v(x1.xdut.y) v(x1.xdut.yb) v(x1.xdut.dh) v(x1.xdut.dl) v(x1.bs)
+ v(x2.xdut.p1) v(x2.xdut.p1d) v(x2.xdut.p2) v(x2.xdut.p3) v(x2.xdut.st) v(x2.xdut.y) v(x2.xdut.yb) v(x2.xdut.dh) v(x2.xdut.dl) v(x2.bs)
+ v(x3.xdut.p1) v(x3.xdut.p1d) v(x3.xdut.p2) v(x3.xdut.p3) v(x3.xdut.st) v(x3.xdut.y) v(x3.xdut.yb) v(x3.xdut.dh) v(x3.xdut.dl) v(x3.bs)
+ v(x4.xdut.p1) v(x4.xdut.p1d) v(x4.xdut.p2) v(x4.xdut.p3) v(x4.xdut.st) v(x4.xdut.y) v(x4.xdut.yb) v(x4.xdut.dh) v(x4.xdut.dl) v(x4.bs)
.endc
.end
