monsil conversion bench, whole circuit from EN rising, 248 cycles, and the channel pole
*-------------------------------------------------------------------------------
* conversion.sp   whole-circuit conversion of one ratio and its channel pole
*-------------------------------------------------------------------------------
.include $ROOT/spice/core.spice
.include $ROOT/spice/monsil.spice
.include $ROOT/benches/channel_fixture.sp

*-------------------------------------------------------------------------------
* Bench settings
*-------------------------------------------------------------------------------
.param ratio_set = {ratio}
.param rfix      = 20k
.param rntc      = {rfix * (1 - ratio_set) / (1 + ratio_set)}
.param rforce    = 100
.param rline     = 100
.param ccable    = 100p
.param period    = {1 / 256k}
.param ten       = 1u

* pair_run chooses between the whole circuit and the channel pair below. The
* control section sets it, and pair_cm, once the conversion has ended.
.param pair_run  = 0
.param pair_cm   = {0.5 * vdd}

*-------------------------------------------------------------------------------
* Supply, clock and enable
*-------------------------------------------------------------------------------
vdd    vdd     0  {vdd}

.if (pair_run == 0)
vclk   clk_src 0  pulse(0 {vdd} {period / 2} 5n 5n {period / 2 - 5n} {period})
rclk   clk_src clk 1k
ven    en_src  0  pwl(0 0 {ten} 0 {ten + 5n} {vdd})
ren    en_src  en  1k

*-------------------------------------------------------------------------------
* Twin-NTC bridge and its cable
*-------------------------------------------------------------------------------
* force line into the bridge top, sense lines back to the DAC
rbt    bt      btop    {rforce}
cbt    bt      0       {ccable}
rbts   btop    bts     {rline}
cbts   bts     0       {ccable}
rbb    0       bb      {rline}
cbb    bb      0       {ccable}

* ammeters on the two upper arms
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

* resistor ratio of the bridge, read by the figures script
vratio ratio_node 0 {(rfix - rntc) / (rfix + rntc)}

*-------------------------------------------------------------------------------
* Device under test and the decimator input it drives
*-------------------------------------------------------------------------------
xdut   vdd 0 clk en bt bts bb inp inn bs monsil
xbsl   bs  0 cparasitic c=20f

.else
*-------------------------------------------------------------------------------
* Channel pair on the comparator inputs
*-------------------------------------------------------------------------------
* the channel testbench's pair and phases at the conversion's common mode
xdrv   p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b channelphases
xpair  p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b vdd vp vn polepair cm={pair_cm}
.endif

* The core is simulated from its extracted layout, which is flat, so the
* channels' top plates are named xchp_top and xchn_top.
.control
set num_threads=1
save v(ratio_node) v(vdd) v(en) v(clk) v(bs) v(xdut.p1) v(xdut.p1d) v(xdut.vp) v(xdut.vn) v(xdut.y) v(xdut.yb)
+ v(xdut.dh) v(xdut.dl) v(xdut.xcore.xchp_top) v(xdut.xcore.xchn_top) i(vdd) i(vmp) i(vmn)
* cycle 248 starts at 970.7 us
tran 10n 972u 0 40n

let ratio = v(ratio_node)
let supply = v(vdd)
let en = v(en)
let clk = v(clk)
let bs = v(bs)
let p1 = v(xdut.p1)
let p1d = v(xdut.p1d)
let vp = v(xdut.vp)
let vn = v(xdut.vn)
let y = v(xdut.y)
let yb = v(xdut.yb)
let dh = v(xdut.dh)
let dl = v(xdut.dl)
let topp = v(xdut.xcore.xchp_top)
let topn = v(xdut.xcore.xchn_top)
let idd = -i(vdd)
let iup = i(vmp) + i(vmn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata conversion.txt ratio supply en clk p1 p1d bs vp vn idd iup y yb dh dl topp topn

*-------------------------------------------------------------------------------
* Pole of the channel pair
*-------------------------------------------------------------------------------
* The comparator's common mode over cycles 8 to 247, where the loop's pole is
* fitted, sets that of the pair. The netlist is then read again with the pair
* in place of the whole circuit, so the conversion never carries the pair's
* devices, and the pair runs the channel testbench's nine cycles.
let cm_p = -1
let cm_n = -1
meas tran cm_p avg v(xdut.vp) from=33.2e-6 to=970.7e-6 > /dev/null
meas tran cm_n avg v(xdut.vn) from=33.2e-6 to=970.7e-6 > /dev/null
if (cm_p < 0) | (cm_n < 0)
  echo "error: common mode of the comparator inputs missing"
end
let cm = (cm_p + cm_n)/2
alterparam pair_cm = $&cm
alterparam pair_run = 1
reset
save v(vdd) v(p1) v(vp) v(vn)
tran 1n 33.6u 0 10n
let supply = v(vdd)
let p1 = v(p1)
let vp = v(vp)
let vn = v(vn)
wrdata pole.txt supply p1 vp vn
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
