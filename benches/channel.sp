channel testbench: charge equation, top-plate excursion, settling, leakage and pole
*-------------------------------------------------------------------------------
* channel.sp   filter channel charge equation, top-plate and pole testbench
*-------------------------------------------------------------------------------

.include $ROOT/benches/channel_fixture.sp

vdd   vdd   0   {vdd}

*-------------------------------------------------------------------------------
* Phases, START, window and DAC enables
*-------------------------------------------------------------------------------
xdrv  p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b channelphases

*-------------------------------------------------------------------------------
* Bridge levels through the cable
*-------------------------------------------------------------------------------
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
* corner. The channels below carry it as a plain capacitor, because the
* comparator's gate current would hide their own charge error and leakage.
* The pole on the comparator's own input devices is measured on the pairs
* that follow them.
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
* Pole on the comparator inputs
*-------------------------------------------------------------------------------
* one pair and one comparator at each common mode
xplo  p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b vdd vplo vnlo polepair cm={0.1*vdd}
xpmid p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b vdd vpmid vnmid polepair cm={0.5*vdd}
xphi  p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b vdd vphi vnhi polepair cm={0.9*vdd}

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
save vdd p1 p2 va vp vn vf ina xa btsa inp inn xb bbb vplo vnlo vpmid vnmid vphi vnhi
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
* phi2 of the cycle before. START ends in cycle 0. Each comparator-loaded pair
* gives its difference.
let samp_a   = vector(nsamp)
let samp_p   = vector(nsamp)
let samp_n   = vector(nsamp)
let samp_f   = vector(nsamp)
let samp_lo  = vector(nsamp)
let samp_mid = vector(nsamp)
let samp_hi  = vector(nsamp)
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
  foreach pair lo mid hi
    let vs_p$pair = 1e3
    let vs_n$pair = 1e3
    meas tran vs_p$pair find v(vp$pair) at=$&tfall > /dev/null
    meas tran vs_n$pair find v(vn$pair) at=$&tfall > /dev/null
    if (vs_p$pair > 1e2) | (vs_n$pair > 1e2)
      echo "error: sample of pair $pair missing"
      let missing = missing + 1
    end
  end
  let samp_a[k]   = vs_a
  let samp_p[k]   = vs_p
  let samp_n[k]   = vs_n
  let samp_f[k]   = vs_f
  let samp_lo[k]  = vs_plo - vs_nlo
  let samp_mid[k] = vs_pmid - vs_nmid
  let samp_hi[k]  = vs_phi - vs_nhi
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
* Regression of the cycle step on V of channel a and on the difference of
* each pair, then Cp from C0 + load = ratio*Cs of channel a.
let m = nsamp - 1
foreach ch a lo mid hi
  let series = samp_$ch
  let sx  = 0
  let sy  = 0
  let sxx = 0
  let sxy = 0
  let k = 0
  while k < m
    let xv  = series[k]
    let yv  = series[k+1] - series[k]
    let sx  = sx + xv
    let sy  = sy + yv
    let sxx = sxx + xv*xv
    let sxy = sxy + xv*yv
    let k = k + 1
  end
  let pole_$ch = 1 + (m*sxy - sx*sy)/(m*sxx - sx*sx)
end
let pole  = pole_a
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
  let pole_lo     = 0
  let pole_mid    = 0
  let pole_hi     = 0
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
echo "pole_lo = $&pole_lo"
echo "pole_mid = $&pole_mid"
echo "pole_hi = $&pole_hi"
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
