channel testbench: charge equation, top-plate excursion, settling and leakage
*-------------------------------------------------------------------------------
* channel.sp   filter channel charge equation and top-plate testbench
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Timing
*-------------------------------------------------------------------------------
* Cycle k starts at the clock rise t0 + k*tper. Edge starts within a cycle:
* phi2 falls at 2 ns, phi2' at 10 ns, phi1 rises at 20 ns, phi1 falls 3 ns
* after the clock fall and the DAC enable 2 ns later, phi2 rises 20 ns after
* phi1 and phi2' 8 ns after phi2. START falls 1 ns after the DAC enable of
* cycle 0.
.param tper   = 3906.25n
.param t0     = 200n
.param tedge  = 1n
.param thalf  = {tper/2}
.param tp2f   = 2n
.param tp2df  = 10n
.param tp1r   = 20n
.param tp1f   = {thalf + 3n}
.param tdacf  = {thalf + 5n}
.param tp2r   = {thalf + 23n}
.param tp2dr  = {thalf + 31n}

vdd   vdd   0   {vdd}

*-------------------------------------------------------------------------------
* Phases and START through 1 kohm
*-------------------------------------------------------------------------------
* Before t0 the sources hold the standby state: phi2 and phi2' high, phi1 low
* and START high, so every plate is driven at the operating point.
vp1   sp1   0   pulse(0 {vdd} {t0+tp1r} {tedge} {tedge} {tp1f-tp1r-tedge} {tper})
vp1b  sp1b  0   pulse({vdd} 0 {t0+tp1r} {tedge} {tedge} {tp1f-tp1r-tedge} {tper})
vp2   sp2   0   pulse({vdd} 0 {t0+tp2f} {tedge} {tedge} {tp2r-tp2f-tedge} {tper})
vp2b  sp2b  0   pulse(0 {vdd} {t0+tp2f} {tedge} {tedge} {tp2r-tp2f-tedge} {tper})
vp2d  sp2d  0   pulse({vdd} 0 {t0+tp2df} {tedge} {tedge} {tp2dr-tp2df-tedge} {tper})
vp2db sp2db 0   pulse(0 {vdd} {t0+tp2df} {tedge} {tedge} {tp2dr-tp2df-tedge} {tper})
vst   sst   0   pwl(0 {vdd} {t0+tdacf+1n} {vdd} {t0+tdacf+1n+tedge} 0)
vstb  sstb  0   pwl(0 0 {t0+tdacf+1n} 0 {t0+tdacf+1n+tedge} {vdd})

rp1   sp1   p1    1k
rp1b  sp1b  p1b   1k
rp2   sp2   p2    1k
rp2b  sp2b  p2b   1k
rp2d  sp2d  p2d   1k
rp2db sp2db p2db  1k
rst   sst   st    1k
rstb  sstb  stb   1k

*-------------------------------------------------------------------------------
* DAC enables through 1 kohm
*-------------------------------------------------------------------------------
* The enable pair follows the phi1' ramp of the phase generator at tt, which
* reaches mid-supply 150 ns after phi1 rises and then slows. It drops 2 ns
* after phi1 falls, so S1 opens before the DAC switch.
vdac  sdac  0   pwl(0 0 90n {0.3*vdd} 150n {0.5*vdd} 215n {0.7*vdd} 330n {0.9*vdd}
+                   400n {0.95*vdd} 700n {vdd} {tdacf-tp1r} {vdd}
+                   {tdacf-tp1r+tedge} 0 {tper} 0) r=0 td={t0+tp1r}
vdacb sdacb 0   pwl(0 {vdd} 90n {0.7*vdd} 150n {0.5*vdd} 215n {0.3*vdd} 330n {0.1*vdd}
+                   400n {0.05*vdd} 700n 0 {tdacf-tp1r} 0
+                   {tdacf-tp1r+tedge} {vdd} {tper} {vdd}) r=0 td={t0+tp1r}
voff  soff  0   0
voffb soffb 0   {vdd}

rdac  sdac  dac   1k
rdacb sdacb dacb  1k
roff  soff  off   1k
roffb soffb offb  1k

*-------------------------------------------------------------------------------
* Bridge levels through the cable
*-------------------------------------------------------------------------------
.subckt cable source line
rcable source line 100
ccable line   0    100p
.ends cable

vlow  slow  0   {0.1*vdd}
vmid  smid  0   {0.5*vdd}
vhigh shigh 0   {0.9*vdd}
vtop  stop  0   {vdd}
vbot  sbot  0   0

* X of the leakage channel moves from mid-rail to 0.1 VDD after START, so
* that the open start switch holds 0.4 VDD.
vxf   sxf   0   pwl(0 {0.5*vdd} {t0+tper} {0.5*vdd} {t0+tper+100n} {0.1*vdd})

*-------------------------------------------------------------------------------
* Comparator input load
*-------------------------------------------------------------------------------
* One side of the comparator input as through phi2, while V moves, and the
* core's wire to it. The input pair at rest measures 21.5 to 23 fF at every
* corner. It is a plain capacitor here, because its gate current belongs to
* the comparator and would hide the channel's own charge error.
.subckt inputload in
xwire in   0    cparasitic c=2f
cgate in   0    22f
.ends inputload

*-------------------------------------------------------------------------------
* Channels under test
*-------------------------------------------------------------------------------
* mid-rail, DAC high: pole and settling
xcia  smid  ina   cable
xcxa  smid  xa    cable
xcta  stop  btsa  cable
xcba  sbot  bba   cable
xcha  ina  xa  btsa bba  va  p1 p1b p2 p2b p2d p2db dac dacb off offb st stb vdd 0 channel
xlda  va   inputload

* pair on one X and one DAC level (BB), inputs 0.9 and 0.1 VDD
xcip  shigh inp   cable
xcin  slow  inn   cable
xcxb  slow  xb    cable
xctb  stop  btsb  cable
xcbb  sbot  bbb   cable
xchp  inp  xb  btsb bbb  vp  p1 p1b p2 p2b p2d p2db off offb dac dacb st stb vdd 0 channel
xchn  inn  xb  btsb bbb  vn  p1 p1b p2 p2b p2d p2db off offb dac dacb st stb vdd 0 channel
xldp  vp   inputload
xldn  vn   inputload

* X at 0.1 VDD, bottom plate returns from BTS to 0.1 VDD on phi2'
xcic  slow  inc   cable
xcxc  slow  xc    cable
xctc  stop  btsc  cable
xcbc  sbot  bbc   cable
xchc  inc  xc  btsc bbc  vc  p1 p1b p2 p2b p2d p2db dac dacb off offb st stb vdd 0 channel
xldc  vc   inputload

* X at 0.9 VDD, bottom plate steps from 0.1 VDD to BTS on phi1'
xcid  slow  ind   cable
xcxd  shigh xd    cable
xctd  stop  btsd  cable
xcbd  sbot  bbd   cable
xchd  ind  xd  btsd bbd  vd  p1 p1b p2 p2b p2d p2db dac dacb off offb st stb vdd 0 channel
xldd  vd   inputload

* X at 0.9 VDD, bottom plate returns from BB to 0.9 VDD on phi2'
xcie  shigh ine   cable
xcxe  shigh xe    cable
xcte  stop  btse  cable
xcbe  sbot  bbe   cable
xche  ine  xe  btse bbe  ve  p1 p1b p2 p2b p2d p2db off offb dac dacb st stb vdd 0 channel
xlde  ve   inputload

* leakage onto V: phi2 and phi2' follow START, then only phi1 runs and the
* bottom plate floats
xcif  smid  inf   cable
xcxf  sxf   xf    cable
xctf  stop  btsf  cable
xcbf  sbot  bbf   cable
xchf  inf  xf  btsf bbf  vf  p1 p1b st stb st stb off offb off offb st stb vdd 0 channel
xldf  vf   inputload

*-------------------------------------------------------------------------------
* Capacitance references
*-------------------------------------------------------------------------------
* One unit cell, and the load that V carries besides C0 (its 3 fF wire and the
* comparator input). Each is swept up and down, so that DC leakage cancels.
vrcs  rcs   0   pwl(0 {0.35*vdd} 100n {0.35*vdd} 200n {0.55*vdd} 300n {0.55*vdd} 400n {0.35*vdd})
vrld  rld   0   pwl(0 {0.35*vdd} 100n {0.35*vdd} 200n {0.55*vdd} 300n {0.55*vdd} 400n {0.35*vdd})
xrcs  rcs   0   cap_cmim w=6.27u l=6.27u
xrwv  rld   0   cparasitic c=3f
xrld  rld   inputload

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vdd p1 p2 va vp vn vf ina xa btsa inp inn xb bbb
+    xcha.top xcha.bot xchp.top xchc.top xchd.top xche.top vrcs#branch vrld#branch
tran 1n 33.6u 0 10n

let supply  = v(vdd)[0]
let half    = supply/2
let high    = 0.9*supply
let tper    = 3906.25e-9
let t0      = 200e-9
let nsamp   = 8
let missing = 0

*-------------------------------------------------------------------------------
* Capacitance references
*-------------------------------------------------------------------------------
* Every measure starts from a sentinel, because a failed measure keeps its
* old value.
let qcs_up = 1
let qcs_dn = 1
let qld_up = 1
let qld_dn = 1
meas tran qcs_up integ i(vrcs) from=100e-9 to=250e-9 > /dev/null
meas tran qcs_dn integ i(vrcs) from=250e-9 to=400e-9 > /dev/null
meas tran qld_up integ i(vrld) from=100e-9 to=250e-9 > /dev/null
meas tran qld_dn integ i(vrld) from=250e-9 to=400e-9 > /dev/null
let swing = 0.4*supply
let cs    = (qcs_dn - qcs_up)/swing
let cload = (qld_dn - qld_up)/swing
if (cs < 30e-15) | (cs > 90e-15) | (cload < 0) | (cload > 100e-15)
  echo "error: capacitance references out of range"
  let missing = missing + 1
  let cs    = 60e-15
  let cload = 0
end
* C0 is 30 units by construction. The ratio adds the measured load on V.
let ratio = 30 + cload/cs

*-------------------------------------------------------------------------------
* V after each cycle
*-------------------------------------------------------------------------------
* V is taken as phi1 falls in cycles 1 to 8, when it has been isolated since
* phi2 of the cycle before. START ends in cycle 0.
let samp_a = vector(nsamp)
let samp_p = vector(nsamp)
let samp_n = vector(nsamp)
let samp_f = vector(nsamp)
let k = 0
while k < nsamp
  let tfrom = t0 + (k + 1)*tper
  let tfall = -1
  meas tran tfall when v(p1)=$&half fall=1 from=$&tfrom > /dev/null
  if (tfall < tfrom) | (tfall > tfrom + 0.6*tper)
    echo "error: phi1 fall of cycle $&k missing"
    let missing = missing + 1
    let tfall = tfrom + tper/2
  end
  foreach ch a p n f
    let vs_$ch = 1e3
    meas tran vs_$ch find v(v$ch) at=$&tfall > /dev/null
    if vs_$ch > 1e2
      echo "error: sample of V in channel $ch missing"
      let missing = missing + 1
    end
  end
  let samp_a[k] = vs_a
  let samp_p[k] = vs_p
  let samp_n[k] = vs_n
  let samp_f[k] = vs_f
  let k = k + 1
end

* bridge levels as phi1 of the last cycle falls
foreach node xa ina btsa xb inp inn bbb
  let lev_$node = 1e3
  meas tran lev_$node find v($node) at=$&tfall > /dev/null
  if lev_$node > 1e2
    echo "error: level of $node missing"
    let missing = missing + 1
  end
end

*-------------------------------------------------------------------------------
* Pole
*-------------------------------------------------------------------------------
* regression of the cycle step on V, then Cp from C0 + load = ratio*Cs
let m   = nsamp - 1
let sx  = 0
let sy  = 0
let sxx = 0
let sxy = 0
let k = 0
while k < m
  let xv  = samp_a[k]
  let yv  = samp_a[k+1] - samp_a[k]
  let sx  = sx + xv
  let sy  = sy + yv
  let sxx = sxx + xv*xv
  let sxy = sxy + xv*yv
  let k = k + 1
end
let pole  = 1 + (m*sxy - sx*sy)/(m*sxx - sx*sx)
let cp_ff = 1e15*cs*(ratio/pole - ratio - 1)

*-------------------------------------------------------------------------------
* Charge equation
*-------------------------------------------------------------------------------
let gain = pole/ratio
let erra = 0
let errd = 0
let k = 0
while k < m
  let ea   = samp_a[k+1] - pole*samp_a[k] - (1-pole)*lev_xa - gain*(lev_ina - lev_btsa)
  let ep   = samp_p[k+1] - pole*samp_p[k] - (1-pole)*lev_xb - gain*(lev_inp - lev_bbb)
  let en   = samp_n[k+1] - pole*samp_n[k] - (1-pole)*lev_xb - gain*(lev_inn - lev_bbb)
  let erra = erra + ea/m
  let errd = errd + (ep - en)/m
  let k = k + 1
end
let err_uv      = 1e6*erra
let diff_err_uv = 1e6*errd

*-------------------------------------------------------------------------------
* Leakage
*-------------------------------------------------------------------------------
let drift_uv = 1e6*(samp_f[m] - samp_f[m-1])

*-------------------------------------------------------------------------------
* Top-plate extremes
*-------------------------------------------------------------------------------
* cycles 0 and 1, while V is still near its preset
let tend = t0 + 2*tper
let top_min_v = 1e3
let top_max_v = -1e3
foreach plate xchp.top xchc.top
  let ext = 1e3
  meas tran ext min v($plate) from=0 to=$&tend > /dev/null
  if ext > 1e2
    echo "error: extreme of $plate missing"
    let missing = missing + 1
  end
  if ext < top_min_v
    let top_min_v = ext
  end
end
foreach plate xchd.top xche.top
  let ext = -1e3
  meas tran ext max v($plate) from=0 to=$&tend > /dev/null
  if ext < -1e2
    echo "error: extreme of $plate missing"
    let missing = missing + 1
  end
  if ext > top_max_v
    let top_max_v = ext
  end
end

*-------------------------------------------------------------------------------
* Settling
*-------------------------------------------------------------------------------
* charge left across S1 and S3 as phi1 starts to fall in cycle 5, and across
* S2 and S5 as phi2 starts to fall at the end of it
let tc5 = t0 + 5*tper
let tc6 = t0 + 6*tper
let tend1 = -1
let tend2 = -1
meas tran tend1 when v(p1)=$&high fall=1 from=$&tc5 > /dev/null
meas tran tend2 when v(p2)=$&high fall=1 from=$&tc6 > /dev/null
let settle_mv = 1e3
if (tend1 > tc5) & (tend1 < tc6) & (tend2 > tc6) & (tend2 < tc6 + 0.1*tper)
  foreach probe bts1 bot1 top1 x1 in2 bot2 top2 v2
    let $probe = 1e3
  end
  meas tran bts1 find v(btsa) at=$&tend1 > /dev/null
  meas tran bot1 find v(xcha.bot) at=$&tend1 > /dev/null
  meas tran top1 find v(xcha.top) at=$&tend1 > /dev/null
  meas tran x1 find v(xa) at=$&tend1 > /dev/null
  meas tran in2 find v(ina) at=$&tend2 > /dev/null
  meas tran bot2 find v(xcha.bot) at=$&tend2 > /dev/null
  meas tran top2 find v(xcha.top) at=$&tend2 > /dev/null
  meas tran v2 find v(va) at=$&tend2 > /dev/null
  let res1 = abs((bts1 - bot1) + (top1 - x1))
  let res2 = abs((in2 - bot2) + (top2 - v2))
  let settle_mv = 1e3*res1
  if res2 > res1
    let settle_mv = 1e3*res2
  end
  if bts1 + bot1 + top1 + x1 + in2 + bot2 + top2 + v2 > 1e2
    echo "error: plate voltages of cycle 5 missing"
    let missing = missing + 1
  end
else
  echo "error: phase ends of cycle 5 missing"
  let missing = missing + 1
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
* A missing event leaves every figure at a value that no limit accepts.
if missing > 0
  let pole        = 0
  let cp_ff       = 1e6
  let err_uv      = 1e6
  let diff_err_uv = 1e6
  let drift_uv    = 1e6
  let settle_mv   = 1e6
  let top_min_v   = -1e3
  let top_max_v   = 1e3
end
let cs_ff    = 1e15*cs
let cload_ff = 1e15*cload
echo "references: Cs $&cs_ff fF, load on V besides C0 $&cload_ff fF"
echo "pole = $&pole"
echo "cp_ff = $&cp_ff"
echo "err_uv = $&err_uv"
echo "diff_err_uv = $&diff_err_uv"
echo "drift_uv = $&drift_uv"
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "settle_mv = $&settle_mv"
echo "missing_events = $&missing"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
