comparator testbench: offset, resolve time, kickback, DAC enables and power
*-------------------------------------------------------------------------------
* comparator.sp   comparator offset, speed, kickback and power testbench
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Timing
*-------------------------------------------------------------------------------
* Cycle 0 starts at t0 and is the forced decision. The input parks below the
* ramp through cycle 2, ramps up and back down over nramp cycles each, then
* alternates for nsquare cycles. EN falls in the low clock half of the last
* cycle, and the standby current is taken from 5 us after that.
.param tper     = 3906.25n
.param t0       = 2u
.param tedge    = 5n
.param tlead    = 30n
.param td       = {vdd < 1.14 ? 200n : (vdd > 1.26 ? 120n : 150n)}
.param nramp    = 40
.param nsquare  = 10
.param vramp    = 10m
.param vsquare  = 10m
.param nlast    = {2 + 2*nramp + nsquare}
.param tramp    = {t0 + 2.5*tper + 300n}
.param tsquare  = {tramp + 2*nramp*tper}
.param tstandby = {t0 + (nlast + 0.75)*tper}
.param tstop    = {t0 + (nlast + 1)*tper + 15u}

* feed resistor and C0 as drawn, for the kickback
.param rfeed    = 250k
.param c0       = {30*(6.27*6.27*cap_carea + 4*6.27*40e-18)}

.csparam tper     = {tper}
.csparam t0       = {t0}
.csparam tlead    = {tlead}
.csparam tedge    = {tedge}
.csparam nramp    = {nramp}
.csparam nsquare  = {nsquare}
.csparam nlast    = {nlast}
.csparam tstandby = {tstandby}
.csparam tstop    = {tstop}
.csparam rfeed    = {rfeed}
.csparam c0       = {c0}
.csparam supply   = {vdd}

*-------------------------------------------------------------------------------
* Phases and START
*-------------------------------------------------------------------------------
* phi1 rises tlead (t_b plus t_nov) after the clock rise and falls at the clock
* fall, phi3 rises tlead after the clock fall and falls at the clock rise.
* P1D and P1DB are linear ramps that cross mid-supply t_d after phi1 rises.
* t_d follows the phase generator at each corner, which the supply names.
vp1     p1s    0  pulse(0 {vdd} {t0+tlead} {tedge} {tedge} {tper/2-tlead-tedge} {tper} {nlast+1})
vp1b    p1bs   0  pulse({vdd} 0 {t0+tlead} {tedge} {tedge} {tper/2-tlead-tedge} {tper} {nlast+1})
vp1d    p1ds   0  pulse(0 {vdd} {t0+tlead} {2*td} {tedge} {tper/2-tlead-2*td} {tper} {nlast+1})
vp1db   p1dbs  0  pulse({vdd} 0 {t0+tlead} {2*td} {tedge} {tper/2-tlead-2*td} {tper} {nlast+1})
vp3     p3s    0  pulse({vdd} 0 {t0} {tedge} {tedge} {tper/2+tlead-tedge} {tper} {nlast+1})
vp3b    p3bs   0  pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2+tlead-tedge} {tper} {nlast+1})

* START ends just after phi1 of cycle 0 falls and returns once EN is low
vst     sts    0  pwl(0 {vdd} {t0+tper/2+tedge} {vdd} {t0+tper/2+2*tedge} 0
+                     {tstandby} 0 {tstandby+tedge} {vdd})
vstb    stbs   0  pwl(0 0 {t0+tper/2+tedge} 0 {t0+tper/2+2*tedge} {vdd}
+                     {tstandby} {vdd} {tstandby+tedge} 0)

*-------------------------------------------------------------------------------
* Differential input
*-------------------------------------------------------------------------------
* Every step falls 300 ns after a phi1 fall, after the kickback of phi3 and
* early enough for C0 to settle before the next decision. The square ends low,
* so that Y must be forced high in standby.
vramp   ramp   0     pwl(0 {-vramp} {tramp} {-vramp} {tramp+nramp*tper} {vramp}
+                        {tsquare} {-vramp} {tsquare+tedge} {-vsquare})
vsquare dif    ramp  pulse(0 {2*vsquare} {tsquare} {tedge} {tedge} {tper-tedge} {2*tper} {nsquare/2})

*-------------------------------------------------------------------------------
* Comparator with its drive and loads
*-------------------------------------------------------------------------------
.subckt fixture vps vns p1s p1bs p1ds p1dbs p3s p3bs sts stbs vp vn y yb dh dhb dl dlb bs vdd
rp1     p1s    p1    1k
rp1b    p1bs   p1b   1k
rp1d    p1ds   p1d   1k
rp1db   p1dbs  p1db  1k
rp3     p3s    p3    1k
rp3b    p3bs   p3b   1k
rst     sts    st    1k
rstb    stbs   stb   1k

rvp     vps    vp    {rfeed}
rvn     vns    vn    {rfeed}
xc0p    vp     0     cap_cmim w=6.27u l=6.27u m=30
xc0n    vn     0     cap_cmim w=6.27u l=6.27u m=30

xdut    vp vn p1 p1b p1d p1db p3 p3b st stb y yb dh dhb dl dlb bs vdd 0 comparator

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
xcopy1  vps1 vns1 p1s p1bs p1ds p1dbs p3s p3bs sts stbs vp1 vn1 y1 yb1 dh1 dhb1 dl1 dlb1 bs1 vdd1 fixture

vsup2   vdd2   0     {vdd}
vcm2    cm2    0     {0.5*vdd}
eplus2  vps2   cm2   dif 0  0.5
eminus2 vns2   cm2   dif 0 -0.5
xcopy2  vps2 vns2 p1s p1bs p1ds p1dbs p3s p3bs sts stbs vp2 vn2 y2 yb2 dh2 dhb2 dl2 dlb2 bs2 vdd2 fixture

vsup3   vdd3   0     {vdd}
vcm3    cm3    0     {0.9*vdd}
eplus3  vps3   cm3   dif 0  0.5
eminus3 vns3   cm3   dif 0 -0.5
xcopy3  vps3 vns3 p1s p1bs p1ds p1dbs p3s p3bs sts stbs vp3 vn3 y3 yb3 dh3 dhb3 dl3 dlb3 bs3 vdd3 fixture

.control
set num_threads=1
save v(xcopy1.p1)
+    v(vps1) v(vns1) v(vp1) v(vn1) v(y1) v(yb1) v(dh1) v(dhb1) v(dl1) v(dlb1) v(bs1) i(vsup1)
+    v(vps2) v(vns2) v(vp2) v(vn2) v(y2) v(yb2) v(dh2) v(dhb2) v(dl2) v(dlb2) v(bs2) i(vsup2)
+    v(vps3) v(vns3) v(vp3) v(vn3) v(y3) v(yb3) v(dh3) v(dhb3) v(dl3) v(dlb3) v(bs3) i(vsup3)
* At a 40 ns step limit the run stops at tt with "timestep too small" at a
* phi1 rise, so the step is held to 10 ns.
tran 1n $&tstop 0 10n

let half    = supply/2
let tol     = supply/10
let index   = vector(length(time))
let ncycle  = nlast + 1
let first_square = nlast - nsquare + 1
let missing = 0

*-------------------------------------------------------------------------------
* phi1 edges of every cycle
*-------------------------------------------------------------------------------
* Each edge is searched in its own quarter-period window, and a missing edge
* is counted and replaced by its nominal time. The copies share the phase
* sources, so one copy's pin serves for all three.
let rises = vector(ncycle)*0
let falls = vector(ncycle)*0
let ipre  = vector(ncycle)*0
let irise = vector(ncycle)*0
let iend  = vector(ncycle)*0
let ipost = vector(ncycle)*0
let cycle = 0
while cycle < ncycle
  let start = t0 + cycle*tper
  let wa = start
  let wb = start + tper/4
  let wc = start + 3*tper/4
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise when v(xcopy1.p1)=$&half rise=1 from=$&wa to=$&wb > /dev/null
  meas tran edge_fall when v(xcopy1.p1)=$&half fall=1 from=$&wb to=$&wc > /dev/null
  if edge_rise < 0
    let missing = missing + 1
    let edge_rise = start + tlead + tedge/2
  end
  if edge_fall < 0
    let missing = missing + 1
    let edge_fall = start + tper/2 + tedge/2
  end
  let rises[cycle] = edge_rise
  let falls[cycle] = edge_fall
  let ipre[cycle]  = vecmax(index*(time le edge_rise - 5e-9))
  let irise[cycle] = vecmax(index*(time lt edge_rise)) + 1
  let iend[cycle]  = vecmax(index*(time le edge_fall - 20e-9))
  let ipost[cycle] = vecmax(index*(time le edge_fall + 200e-9))
  let cycle = cycle + 1
end

*-------------------------------------------------------------------------------
* Per copy
*-------------------------------------------------------------------------------
let resolve  = 0
let kick     = 0
let bothhigh = 0
let forcebad = 0
let flips    = 0
let wrong    = 0
let active   = 0
let idle     = 0
let hysteresis = 0

foreach k 1 2 3
  let dif   = v(vp$k) - v(vn$k)
  let yv    = v(y$k)
  let ybv   = v(yb$k)
  let dhv   = v(dh$k)
  let dhbv  = v(dhb$k)
  let dlv   = v(dl$k)
  let dlbv  = v(dlb$k)
  let bsv   = v(bs$k)
  let charge = integ(i(vsup$k))

  * C0 differential less what the feed resistors brought, the step that a
  * floating C0 would show
  let feed  = integ((v(vps$k) - v(vp$k)) - (v(vns$k) - v(vn$k)))/rfeed
  let floating = dif - feed/c0

  * decisions, kickback and outputs, cycle by cycle
  let decision = vector(ncycle)*0
  let level    = vector(ncycle)*0
  let cycle = 0
  while cycle < ncycle
    let ia = ipre[cycle]
    let ib = irise[cycle]
    let ie = iend[cycle]
    let ic = ipost[cycle]
    let decision[cycle] = yv[ie] gt half
    let level[cycle]    = dif[ia]
    let yrail  = decision[cycle]*supply
    let ybrail = supply - yrail

    * kickback held through phi1 and left after phi3
    let swing = abs(floating[ie] - floating[ia])
    if swing > kick
      let kick = swing
    end
    let swing = abs(floating[ic] - floating[ia])
    if swing > kick
      let kick = swing
    end

    * YB, bitstream and enables against Y at the end of phi1
    let errors = (abs(ybv[ie] - ybrail) gt tol) + (abs(bsv[ie] - yrail) gt tol)
    let errors = errors + (abs(dhv[ie] - yrail) gt tol) + (abs(dhbv[ie] - ybrail) gt tol)
    let errors = errors + (abs(dlv[ie] - ybrail) gt tol) + (abs(dlbv[ie] - yrail) gt tol)
    let wrong = wrong + errors

    * Y must hold the decision that steered the DAC until the next phi1
    if cycle < nlast
      let inext = ipre[cycle+1]
      let wrong = wrong + (abs(yv[inext] - yrail) gt tol)
    end

    * Y and YB within tol of their rails, by interpolation of the last
    * point outside
    if cycle >= first_square
      let tw  = time[ib,ie]
      let dy  = abs(yv[ib,ie] - yrail)
      let dyb = abs(ybv[ib,ie] - ybrail)
      let dev = (dy gt dyb)*dy + (dy le dyb)*dyb - tol
      let nw  = length(tw)
      let ilast = vecmax((dev gt 0)*vector(nw))
      let settle = 0
      if dev[nw-1] > 0
        let settle = tw[nw-1] - rises[cycle]
      else
        if (ilast > 0) or (dev[0] > 0)
          let tcross = tw[ilast] + (tw[ilast+1] - tw[ilast])*dev[ilast]/(dev[ilast] - dev[ilast+1])
          let settle = tcross - rises[cycle]
        end
      end
      if settle > resolve
        let resolve = settle
      end
      if decision[cycle] ne (level[cycle] gt 0)
        let flips = flips + 1
      end
    end
    let cycle = cycle + 1
  end

  * the parked cycles decide low
  let flips = flips + decision[1] + decision[2]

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
    let off$k = (up + down)/2
    if abs(up - down) > abs(hysteresis)
      let hysteresis = up - down
    end
  else
    echo "copy $k: the ramps found no single threshold"
    let off$k = 1
    let hysteresis = 1
  end

  * DAC enables of both sides never above VDD/2 together
  let both = vecmax((dhv gt half)*(dlv gt half))
  if both > bothhigh
    let bothhigh = both
  end

  * Y high and YB low under START, in cycle 0 and in standby
  let forced = ((time ge 100e-9)*(time le t0 + tper/2)) + (time ge tstandby + 200e-9)
  let bad = vecmax((forced gt 0)*(((yv lt supply - tol) + (ybv gt tol)) gt 0))
  let forcebad = forcebad + bad

  * standby levels of the enables and the bitstream
  let ilast = length(time) - 1
  let errors = (dhv[ilast] gt tol) + (dlv[ilast] gt tol) + (bsv[ilast] lt supply - tol)
  let errors = errors + (dhbv[ilast] lt supply - tol) + (dlbv[ilast] lt supply - tol)
  let wrong = wrong + errors

  * power over eight alternating cycles
  let ia = vecmax(index*(time le t0 + (first_square + 1)*tper))
  let ib = vecmax(index*(time le t0 + (first_square + 9)*tper))
  let power = -supply*(charge[ib] - charge[ia])/(time[ib] - time[ia])
  if power > active
    let active = power
  end

  * standby current
  let ia = vecmax(index*(time le tstandby + 5e-6))
  let ib = length(time) - 1
  let current = -(charge[ib] - charge[ia])/(time[ib] - time[ia])
  if current > idle
    let idle = current
  end
end

if missing > 0
  echo "$&missing phi1 edges missing"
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
let active_nw     = active*1e9
let idle_na       = idle*1e9
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "resolve_ns = $&resolve_ns"
echo "kick_mv = $&kick_mv"
echo "both_high = $&bothhigh"
echo "force_bad = $&forcebad"
echo "decision_flips = $&flips"
echo "output_errors = $&wrong"
echo "active_nw = $&active_nw"
echo "idle_na = $&idle_na"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
