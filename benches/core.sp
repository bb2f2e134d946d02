monsil core bench, both channels and the comparator driven by ideal phases
*-------------------------------------------------------------------------------
* core.sp   drawn core converting one bridge ratio, 248 cycles
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Bench settings
*-------------------------------------------------------------------------------
.param ratio_set = {ratio}
.param rfix      = 20k
.param rntc      = {rfix * (1 - ratio_set) / (1 + ratio_set)}
.param rheader   = 200
.param rline     = 100
.param ccable    = 100p
.param period    = {1 / 256k}
.param ten       = 1u
.param tclk      = {period / 2}

*-------------------------------------------------------------------------------
* Phase timing
*-------------------------------------------------------------------------------
* Edge times within a cycle, from the clock rise, as the phase generator makes
* them at each corner in whole-circuit runs at r = 0 (the supply names the
* corner). Each phase reaches the core through rdrive, about the output
* resistance of the generator's last stage, with tedge edges.
.param slow      = {vdd < 1.14 ? 1 : 0}
.param fast      = {vdd > 1.26 ? 1 : 0}
.param tedge     = 3n
.param rdrive    = 2k
.param tp2f      = {slow ? 2.9n  : (fast ? 1.1n  : 1.9n)}
.param tp2df     = {slow ? 17.9n : (fast ? 11.7n : 13.6n)}
.param tp1r      = {slow ? 33.8n : (fast ? 25.2n : 26.9n)}
.param twin      = {slow ? 47.6n : (fast ? 32.8n : 36.6n)}
.param td        = {slow ? 217n  : (fast ? 122n  : 151n)}
.param tp1f      = {period / 2 + (slow ? 4.6n : (fast ? 2.7n : 3.4n))}
.param tp2r      = {tp1f + (slow ? 20.8n : (fast ? 10.3n : 13.4n))}
.param tp2dr     = {tp2r + (slow ? 13.6n : (fast ? 7.7n : 9.4n))}
.param tstart    = {tclk + period + tp1f}

vdd    vdd     0  {vdd}

* bench clock and enable, for the figures script only
vclk   clk     0  pulse(0 {vdd} {tclk} 5n 5n {period / 2 - 5n} {period})
ven    en      0  pwl(0 0 {ten} 0 {ten + 5n} {vdd})

* phases, cycle 0 starting at the first clock rise after EN
.param t0 = {tclk - period}
vp1    p1s     0  pulse(0 {vdd} {t0 + period + tp1r} {tedge} {tedge} {tp1f - tp1r - tedge} {period})
vp1b   p1bs    0  pulse({vdd} 0 {t0 + period + tp1r} {tedge} {tedge} {tp1f - tp1r - tedge} {period})
vp1d   p1ds    0  pulse(0 {vdd} {t0 + period + tp1r} {2 * td} {tedge} {tp1f - tp1r - 2 * td} {period})
vp1db  p1dbs   0  pulse({vdd} 0 {t0 + period + tp1r} {2 * td} {tedge} {tp1f - tp1r - 2 * td} {period})
vp2    p2s     0  pulse({vdd} 0 {t0 + period + tp2f} {tedge} {tedge} {tp2r - tp2f - tedge} {period})
vp2b   p2bs    0  pulse(0 {vdd} {t0 + period + tp2f} {tedge} {tedge} {tp2r - tp2f - tedge} {period})
vp2d   p2ds    0  pulse({vdd} 0 {t0 + period + tp2df} {tedge} {tedge} {tp2dr - tp2df - tedge} {period})
vp2db  p2dbs   0  pulse(0 {vdd} {t0 + period + tp2df} {tedge} {tedge} {tp2dr - tp2df - tedge} {period})
vst    sts     0  pwl(0 {vdd} {tstart} {vdd} {tstart + tedge} 0)
vstb   stbs    0  pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})

* the evaluation window opens with phi1 once START has ended
vp3b   p3bw    0  pulse(0 {vdd} {t0 + period + tp1r} {tedge} {tedge} {twin} {period})
vp3    p3w     0  pulse({vdd} 0 {t0 + period + tp1r} {tedge} {tedge} {twin} {period})
bp3b   p3bs    0  v = v(p3bw) * v(stbs) / {vdd}
bp3    p3s     0  v = {vdd} - v(p3bs)

rp1    p1s     p1     {rdrive}
rp1b   p1bs    p1b    {rdrive}
rp1d   p1ds    p1d    {rdrive}
rp1db  p1dbs   p1db   {rdrive}
rp2    p2s     p2     {rdrive}
rp2b   p2bs    p2b    {rdrive}
rp2d   p2ds    p2d    {rdrive}
rp2db  p2dbs   p2db   {rdrive}
rp3    p3s     p3     {rdrive}
rp3b   p3bs    p3b    {rdrive}
rst    sts     st     {rdrive}
rstb   stbs    stb    {rdrive}

*-------------------------------------------------------------------------------
* Twin-NTC bridge and its cable
*-------------------------------------------------------------------------------
* The header is a resistor here, because the transfer doesn't depend on the
* excitation.
rhdr   vdd     bt      {rheader}
rbt    bt      btop    100
cbt    bt      0       {ccable}
rbts   btop    bts     {rline}
cbts   bts     0       {ccable}
rbb    0       bb      {rline}
cbb    bb      0       {ccable}

vmp    btop    arm_p   0
vmn    btop    arm_n   0
rntcp  arm_p   np      {rntc}
rfixp  np      0       {rfix}
rfixn  arm_n   nn      {rfix}
rntcn  nn      0       {rntc}

rinp   np      inp     {rline}
cinp   inp     0       {ccable}
rinn   nn      inn     {rline}
cinn   inn     0       {ccable}

vratio ratio_node 0 {(rfix - rntc) / (rfix + rntc)}

*-------------------------------------------------------------------------------
* Core
*-------------------------------------------------------------------------------
xdut   inp inn bts bb vp vn p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b st stb
+      y yb dh dl bs vdd 0 core
xbsl   bs  0 cparasitic c=20f

* The core is simulated from its extracted layout, which is flat, so the
* channels' top plates are named xchp_top and xchn_top.
.control
set num_threads=1
save v(ratio_node) v(vdd) v(en) v(clk) v(bs) v(p1) v(p1d) v(vp) v(vn) v(y) v(yb)
+ v(dh) v(dl) v(xdut.xchp_top) v(xdut.xchn_top) i(vdd) i(vmp) i(vmn)
tran 10n 972u 0 40n
shell python3 $ROOT/scripts/cpu_seconds.py

let ratio = v(ratio_node)
let supply = v(vdd)
let en = v(en)
let clk = v(clk)
let bs = v(bs)
let p1 = v(p1)
let p1d = v(p1d)
let vp = v(vp)
let vn = v(vn)
let y = v(y)
let yb = v(yb)
let dh = v(dh)
let dl = v(dl)
let topp = v(xdut.xchp_top)
let topn = v(xdut.xchn_top)
let idd = -i(vdd)
let iup = i(vmp) + i(vmn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata core.txt ratio supply en clk p1 p1d bs vp vn idd iup y yb dh dl topp topn
.endc
.end
