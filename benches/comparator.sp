comparator testbench: offset, hysteresis, resolve time, kickback, DAC enables and power
*-------------------------------------------------------------------------------
* comparator.sp   comparator offset, speed, kickback and power testbench
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Timing
*-------------------------------------------------------------------------------
* Cycle k starts at the clock rise t0 + k*tper. phi1 rises tlead later, and
* with it the evaluation window P3B (te wide) and the phi1' ramps (td long).
* START covers cycles 0 and 1, which take no decision. The input is parked
* below the ramp in cycle 2, climbs and falls back over nramp steps each,
* then alternates for nsquare cycles and ends low. EN falls in the low clock
* half of the last cycle. Input steps fall tstep after a clock rise, once the
* window has closed at every corner. t_d and t_e follow the phase generator at
* each corner, which the supply names.
.param tper     = 3906.25n
.param t0       = 2u
.param tedge    = 2n
.param tlead    = 30n
.param tstep    = 400n
.param td       = {vdd < 1.14 ? 234n : (vdd > 1.26 ? 131n : 163n)}
.param te       = {vdd < 1.14 ? 48.3n : (vdd > 1.26 ? 32.8n : 36.5n)}
.param nramp    = 80
.param nsquare  = 10
.param vramp    = 20m
.param vsquare  = 10m
.param vstep    = {2*vramp/nramp}
.param nlast    = {2 + 2*nramp + nsquare}
.param vbottom  = {-vramp - vstep/2}
.param vlift    = {vramp + vstep/2 - vsquare}
.param tramp    = {t0 + 2*tper + tstep}
.param tfall    = {tramp + nramp*tper}
.param tsquare  = {tfall + nramp*tper}
.param tstandby = {t0 + (nlast + 0.75)*tper}
.param tsettle  = 10u
.param tstop    = {tstandby + 2*tsettle}

* feed resistor and C0 as drawn, for the kickback
.param rfeed    = 250k
.param c0       = {30*(6.27*6.27*cap_carea + 4*6.27*40e-18)}

.csparam tper     = {tper}
.csparam t0       = {t0}
.csparam tlead    = {tlead}
.csparam te       = {te}
.csparam nramp    = {nramp}
.csparam nsquare  = {nsquare}
.csparam tstandby = {tstandby}
.csparam tsettle  = {tsettle}
.csparam tstop    = {tstop}
.csparam rfeed    = {rfeed}
.csparam c0       = {c0}
.csparam supply   = {vdd}

*-------------------------------------------------------------------------------
* Phases and START
*-------------------------------------------------------------------------------
* The window runs from cycle 2 on, because the phase generator holds P3B low
* under START. The phi1' ramps run in every cycle and return with phi1.
vp3b    p3bs   0  pulse(0 {vdd} {t0+2*tper+tlead} {tedge} {tedge} {te-tedge} {tper} {nlast-1})
vp3     p3s    0  pulse({vdd} 0 {t0+2*tper+tlead} {tedge} {tedge} {te-tedge} {tper} {nlast-1})
vp1d    p1ds   0  pulse(0 {vdd} {t0+tlead} {td} {tedge} {tper/2-tlead-td} {tper} {nlast+1})
vp1db   p1dbs  0  pulse({vdd} 0 {t0+tlead} {td} {tedge} {tper/2-tlead-td} {tper} {nlast+1})

* START ends at the phi1 fall of cycle 1 and returns when EN falls
vstb    stbs   0  pwl(0 0 {t0+1.5*tper} 0 {t0+1.5*tper+tedge} {vdd}
+                     {tstandby} {vdd} {tstandby+tedge} 0)

*-------------------------------------------------------------------------------
* Differential input
*-------------------------------------------------------------------------------
* The ramps are staircases on a grid of vstep that is centred on zero, and
* both pass the same levels. The steps come from a behavioural source,
* because a current integrated by the gear method drifts by about 0.3 % a
* step at a 50 ns step limit.
bstair  stair  0     v = ({vbottom}) + ({vlift})*u(time - ({tsquare})) +
+                      ({vstep})*min(max(floor((time - ({tramp}))/({tper})) + 1, 0), ({nramp})) -
+                      ({vstep})*min(max(floor((time - ({tfall}))/({tper})) + 1, 0), ({nramp}))
vsquare dif    stair pulse(0 {2*vsquare} {tsquare} {tedge} {tedge} {tper-tedge} {2*tper} {nsquare/2})

*-------------------------------------------------------------------------------
* Comparator with its drive and loads
*-------------------------------------------------------------------------------
.subckt fixture vps vns p1ds p1dbs p3s p3bs stbs vp vn y yb dh dhb dl dlb bs vdd
rp1d    p1ds   p1d   1k
rp1db   p1dbs  p1db  1k
rp3     p3s    p3    1k
rp3b    p3bs   p3b   1k
rstb    stbs   stb   1k

rvp     vps    vp    {rfeed}
rvn     vns    vn    {rfeed}
xc0p    vp     0     cap_cmim w=6.27u l=6.27u m=30
xc0n    vn     0     cap_cmim w=6.27u l=6.27u m=30

xdut    vp vn p1d p1db p3 p3b stb y yb dh dhb dl dlb bs vdd 0 comparator

* DAC switch gates of both channels and the bitstream pin
cdh     dh     0     10f
cdhb    dhb    0     10f
cdl     dl     0     10f
cdlb    dlb    0     10f
cbs     bs     0     20f
.ends fixture

*-------------------------------------------------------------------------------
* Three copies at 0.1, 0.5 and 0.9 of VDD
*-------------------------------------------------------------------------------
vsup1   vdd1   0     {vdd}
vcm1    cm1    0     {0.1*vdd}
eplus1  vps1   cm1   dif 0  0.5
eminus1 vns1   cm1   dif 0 -0.5
xcopy1  vps1 vns1 p1ds p1dbs p3s p3bs stbs vp1 vn1 y1 yb1 dh1 dhb1 dl1 dlb1 bs1 vdd1 fixture

vsup2   vdd2   0     {vdd}
vcm2    cm2    0     {0.5*vdd}
eplus2  vps2   cm2   dif 0  0.5
eminus2 vns2   cm2   dif 0 -0.5
xcopy2  vps2 vns2 p1ds p1dbs p3s p3bs stbs vp2 vn2 y2 yb2 dh2 dhb2 dl2 dlb2 bs2 vdd2 fixture

vsup3   vdd3   0     {vdd}
vcm3    cm3    0     {0.9*vdd}
eplus3  vps3   cm3   dif 0  0.5
eminus3 vns3   cm3   dif 0 -0.5
xcopy3  vps3 vns3 p1ds p1dbs p3s p3bs stbs vp3 vn3 y3 yb3 dh3 dhb3 dl3 dlb3 bs3 vdd3 fixture

.control
set num_threads=1
save v(xcopy1.p3b)
+    v(vps1) v(vns1) v(vp1) v(vn1) v(y1) v(yb1) v(dh1) v(dhb1) v(dl1) v(dlb1) v(bs1) i(vsup1)
+    v(vps2) v(vns2) v(vp2) v(vn2) v(y2) v(yb2) v(dh2) v(dhb2) v(dl2) v(dlb2) v(bs2) i(vsup2)
+    v(vps3) v(vns3) v(vp3) v(vn3) v(y3) v(yb3) v(dh3) v(dhb3) v(dl3) v(dlb3) v(bs3) i(vsup3)
* At a 50 ns step limit the run at the fast corner stopped with "timestep too
* small" right at the start of a window (134.84 us), so the step is held to
* 20 ns.
tran 1n $&tstop 0 20n

let half    = supply/2
let tol     = supply/10
let index   = vector(length(time))
let ilast   = length(time) - 1
let last    = 2 + 2*nramp + nsquare
let ncycle  = last + 1
let first_square = last - nsquare + 1
let missing = 0

*-------------------------------------------------------------------------------
* Window edges of every cycle
*-------------------------------------------------------------------------------
* The copies share the phase sources, so one copy's pin serves for all three.
* A window whose rise is not found is counted and voids the resolve time.
let p3bv  = v(xcopy1.p3b)
let ipre  = vector(ncycle)*0
let iheld = vector(ncycle)*0
let ipost = vector(ncycle)*0
let idec  = vector(ncycle)*0
let irise = vector(ncycle)*0
let trise = vector(ncycle)*0
let cycle = 0
while cycle < ncycle
  let start = t0 + cycle*tper + tlead
  let ipre[cycle]  = vecmax(index*(time le start - 1e-9))
  let iheld[cycle] = vecmax(index*(time le start + te))
  let ipost[cycle] = vecmax(index*(time le start + te + 200e-9))
  let idec[cycle]  = vecmax(index*(time le t0 + (cycle + 0.5)*tper - 20e-9))
  let ia = ipre[cycle]
  let ib = iheld[cycle]
  let found = 0
  if (cycle >= 2) and (ib > ia)
    let pv = p3bv[ia,ib]
    let tv = time[ia,ib]
    let nw = length(pv)
    let above = pv ge half
    if (vecmax(above) > 0) and (pv[0] < half)
      let j = vecmin(vector(nw) + nw*(1 - above))
      let trise[cycle] = tv[j-1] + (half - pv[j-1])*(tv[j] - tv[j-1])/(pv[j] - pv[j-1])
      let irise[cycle] = ia + j
      let found = 1
    end
  end
  if (cycle >= 2) and (found eq 0)
    let missing = missing + 1
  end
  let cycle = cycle + 1
end

*-------------------------------------------------------------------------------
* Per copy
*-------------------------------------------------------------------------------
let resolve    = 0
let kick       = 0
let kickheld   = 0
let overlap    = 0
let forcebad   = 0
let flips      = 0
let wrong      = 0
let active     = 0
let idle       = 0
let hysteresis = 0

foreach k 1 2 3
  let dif    = v(vp$k) - v(vn$k)
  let yv     = v(y$k)
  let ybv    = v(yb$k)
  let dhv    = v(dh$k)
  let dhbv   = v(dhb$k)
  let dlv    = v(dl$k)
  let dlbv   = v(dlb$k)
  let bsv    = v(bs$k)
  let charge = integ(i(vsup$k))

  * C0 differential less what the feed resistors brought, the step that a
  * floating C0 would show
  let feed     = integ((v(vps$k) - v(vp$k)) - (v(vns$k) - v(vn$k)))/rfeed
  let floating = dif - feed/c0

  * decisions and output levels, cycle by cycle
  let decision = vector(ncycle)*0
  let level    = vector(ncycle)*0
  let cycle = 0
  while cycle < ncycle
    let ia = ipre[cycle]
    let id = idec[cycle]
    let decision[cycle] = yv[id] gt half
    let level[cycle]    = dif[ia]
    let yrail  = decision[cycle]*supply
    let ybrail = supply - yrail

    * Y at a rail, YB, bitstream and enables against Y at the top of phi1'
    let errors = (abs(yv[id] - yrail) gt tol) + (abs(ybv[id] - ybrail) gt tol)
    let errors = errors + (abs(bsv[id] - yrail) gt tol)
    let errors = errors + (abs(dhv[id] - yrail) gt tol) + (abs(dhbv[id] - ybrail) gt tol)
    let errors = errors + (abs(dlv[id] - ybrail) gt tol) + (abs(dlbv[id] - yrail) gt tol)

    * Y holds, and every enable is off, until the next window
    if cycle < last
      let inext = ipre[cycle+1]
      let errors = errors + (abs(yv[inext] - yrail) gt tol)
      let errors = errors + (dhv[inext] gt tol) + (dlv[inext] gt tol)
      let errors = errors + (dhbv[inext] lt supply - tol) + (dlbv[inext] lt supply - tol)
    end
    let wrong = wrong + errors

    if cycle >= 2
      * kickback at the end of the window and left after it
      let ih = iheld[cycle]
      let ip = ipost[cycle]
      let swing = abs(floating[ih] - floating[ia])
      if swing > kickheld
        let kickheld = swing
      end
      let swing = abs(floating[ip] - floating[ia])
      if swing > kick
        let kick = swing
      end
    end

    if cycle >= first_square
      let flips = flips + (decision[cycle] ne (level[cycle] gt 0))
    end

    * Y and YB within tol of their rails, from the P3B rise, by interpolation
    * of the last point outside
    if (cycle >= first_square) and (irise[cycle] > 0) and (id > irise[cycle] + 1)
      let ib  = irise[cycle]
      let tw  = time[ib,id]
      let dy  = abs(yv[ib,id] - yrail)
      let dyb = abs(ybv[ib,id] - ybrail)
      let dev = (dy gt dyb)*dy + (dy le dyb)*dyb - tol
      let nw  = length(tw)
      let outside = vecmax((dev gt 0)*vector(nw))
      let settle = 0
      if dev[nw-1] > 0
        let settle = tw[nw-1] - trise[cycle]
      else
        if (outside > 0) or (dev[0] > 0)
          let tcross = tw[outside] + (tw[outside+1] - tw[outside])*dev[outside]/(dev[outside] - dev[outside+1])
          let settle = tcross - trise[cycle]
        end
      end
      if settle > resolve
        let resolve = settle
      end
    end
    let cycle = cycle + 1
  end

  * The parked cycle decides low, and Y moves only where the decision does.
  let flips = flips + decision[2]
  let ia = ipre[2]
  let ib = ipre[last] + 1
  let above = yv[ia,ib] gt half
  let nw = length(above)
  let edges = floor(mean(abs(above[1,nw-1] - above[0,nw-2]))*(nw - 1) + 0.5)
  let changes = 1 - decision[2]
  let cycle = 3
  while cycle < last
    let changes = changes + (decision[cycle] ne decision[cycle-1])
    let cycle = cycle + 1
  end
  let wrong = wrong + abs(edges - changes)

  * thresholds of the rising and the falling ramp. A ramp must change the
  * decision exactly once, from the level before it, or it gives no offset.
  let up = 0
  let changes = 0
  let cycle = 3
  while cycle < 3 + nramp
    if decision[cycle] ne decision[cycle-1]
      let changes = changes + 1
      let up = (level[cycle] + level[cycle-1])/2
    end
    let cycle = cycle + 1
  end
  let valid = (changes eq 1)*(decision[2] eq 0)
  let flips = flips + (changes gt 1)*(changes - 1)

  let down = 0
  let changes = 0
  while cycle < 3 + 2*nramp
    if decision[cycle] ne decision[cycle-1]
      let changes = changes + 1
      let down = (level[cycle] + level[cycle-1])/2
    end
    let cycle = cycle + 1
  end
  let valid = valid*(changes eq 1)*(decision[2+nramp] eq 1)
  let flips = flips + (changes gt 1)*(changes - 1)

  if valid
    let upmv   = up*1e3
    let downmv = down*1e3
    echo "copy $k thresholds: up $&upmv mV, down $&downmv mV"
    let off$k = (up + down)/2
    if abs(up - down) > abs(hysteresis)
      let hysteresis = up - down
    end
  else
    echo "copy $k: the ramps found no single threshold"
    let off$k = 1
    let hysteresis = 1
  end

  * time with a DAC switch of each level on together
  let high = ((dhv gt half) + (dhbv lt half)) gt 0
  let low  = ((dlv gt half) + (dlbv lt half)) gt 0
  let both = integ(high*low)
  let overlap = overlap + both[ilast]

  * Y high and YB low under START, from power-up and from EN low
  let ia = vecmax(index*(time le 100e-9))
  let ib = vecmax(index*(time le t0 + 1.5*tper))
  let bad = (vecmin(yv[ia,ib]) lt supply - tol) + (vecmax(ybv[ia,ib]) gt tol)
  let ia = vecmax(index*(time le tstandby + 200e-9))
  let bad = bad + (vecmin(yv[ia,ilast]) lt supply - tol) + (vecmax(ybv[ia,ilast]) gt tol)
  let forcebad = forcebad + bad

  * standby levels of the enables and the bitstream
  let errors = (dhv[ilast] gt tol) + (dlv[ilast] gt tol) + (bsv[ilast] lt supply - tol)
  let errors = errors + (dhbv[ilast] lt supply - tol) + (dlbv[ilast] lt supply - tol)
  let wrong = wrong + errors

  * power over eight alternating cycles, clock rise to clock rise
  let ia = vecmax(index*(time le t0 + (first_square + 1)*tper))
  let ib = vecmax(index*(time le t0 + (first_square + 9)*tper))
  let power = -supply*(charge[ib] - charge[ia])/(time[ib] - time[ia])
  if power > active
    let active = power
  end

  * standby current, once the leakage has settled
  let ia = vecmax(index*(time le tstandby + tsettle))
  let current = -(charge[ilast] - charge[ia])/(time[ilast] - time[ia])
  if current > idle
    let idle = current
  end
end

if missing > 0
  echo "$&missing window rises missing"
  let resolve = 1
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
let offset_lo_mv  = off1*1e3
let offset_mid_mv = off2*1e3
let offset_hi_mv  = off3*1e3
let hysteresis_mv = hysteresis*1e3
let resolve_ns    = resolve*1e9
let kick_mv       = kick*1e3
let kick_held_mv  = kickheld*1e3
let overlap_ns    = overlap*1e9
let active_nw     = active*1e9
let idle_na       = idle*1e9
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "resolve_ns = $&resolve_ns"
echo "kick_mv = $&kick_mv"
echo "kick_held_mv = $&kick_held_mv"
echo "dac_overlap_ns = $&overlap_ns"
echo "start_errors = $&forcebad"
echo "decision_errors = $&flips"
echo "output_errors = $&wrong"
echo "active_nw = $&active_nw"
echo "idle_na = $&idle_na"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
