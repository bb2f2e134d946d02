comparator testbench: offset, resolve time, kickback, DAC enables and power
*-------------------------------------------------------------------------------
* comparator.sp   offset, speed, kickback and power of the comparator
*-------------------------------------------------------------------------------

* The decisions hang on a fraction of a mV, and a looser tolerance lets the
* integration error of each phi1 edge outweigh that, so the bench sets its own.
.option reltol=1e-4

*-------------------------------------------------------------------------------
* Timing
*-------------------------------------------------------------------------------
* Cycle 0 starts at t0. Cycles 0 and 1 run under START with tied inputs,
* the input ramps from cycle 5 over nramp cycles, alternates for ten more, and
* EN falls during phi1' of the cycle after, when the phases stop.
.param tper   = 3906.25n
.param t0     = {tper}
.param tedge  = 5n
.param tdelay = 150n
.param nramp  = 32
.param vramp  = 8m
.param ncycle = {nramp + 16}
.param tramp  = {t0 + 5*tper}
.param tsquare = {tramp + nramp*tper}
.param ten    = {tsquare + 10*tper + 1u}
.param vsquare = 15m

*-------------------------------------------------------------------------------
* Phases, START and EN through 1 kohm
*-------------------------------------------------------------------------------
vp1     p1s    0  pulse(0 {vdd} {t0+10n} {tedge} {tedge} {tper/2-20n} {tper} {ncycle})
vp1b    p1bs   0  pulse({vdd} 0 {t0+10n} {tedge} {tedge} {tper/2-20n} {tper} {ncycle})
vp1d    p1ds   0  pulse(0 {vdd} {t0+10n+tdelay} {tedge} {tedge} {tper/2-20n} {tper} {ncycle})
vp1db   p1dbs  0  pulse({vdd} 0 {t0+10n+tdelay} {tedge} {tedge} {tper/2-20n} {tper} {ncycle})
vp3     p3s    0  pulse(0 {vdd} {t0+tper/2+250n} {tedge} {tedge} {tper/2-280n} {tper} {ncycle})
vp3b    p3bs   0  pulse({vdd} 0 {t0+tper/2+250n} {tedge} {tedge} {tper/2-280n} {tper} {ncycle})
vst     sts    0  pwl(0 0 {t0-200n} 0 {t0-200n+tedge} {vdd} {t0+1.5*tper-tedge} {vdd} {t0+1.5*tper} 0)
ven     ens    0  pwl(0 0 {t0-200n} 0 {t0-200n+tedge} {vdd} {ten} {vdd} {ten+tedge} 0)

rp1     p1s    p1    1k
rp1b    p1bs   p1b   1k
rp1d    p1ds   p1d   1k
rp1db   p1dbs  p1db  1k
rp3     p3s    p3    1k
rp3b    p3bs   p3b   1k
rst     sts    st    1k
ren     ens    en    1k

*-------------------------------------------------------------------------------
* Differential input
*-------------------------------------------------------------------------------
* tie under START, park at -vramp, ramp to +vramp, then alternate by vsquare
vramp   ramp   0  pwl(0 0 {t0+1.5*tper+100n} 0 {t0+1.5*tper+110n} {-vramp}
+                     {tramp} {-vramp} {tsquare} {vramp}
+                     {tsquare+1n} {-vsquare})
vsquare square ramp pulse(0 {2*vsquare} {tsquare+tper} 1n 1n {tper-1n} {2*tper} 5)

*-------------------------------------------------------------------------------
* Three copies at common modes of 0.1, 0.5 and 0.9 of VDD
*-------------------------------------------------------------------------------
vsup1   vdd1   0  {vdd}
vcm1    cm1    0  {0.1*vdd}
eps1    vps1   cm1  square 0 1
rvp1    vps1   vp1  1meg
rvn1    cm1    vn1  1meg
xc0p1   vp1    0  cap_cmim w=6.27u l=6.27u m=30
xc0n1   vn1    0  cap_cmim w=6.27u l=6.27u m=30
xdut1   vp1 vn1 p1 p1b p1d p1db p3 p3b st en y1 yb1 dh1 dhb1 dl1 dlb1 bs1 vdd1 0 comparator
cdh1    dh1    0  10f
cdhb1   dhb1   0  10f
cdl1    dl1    0  10f
cdlb1   dlb1   0  10f
cbs1    bs1    0  20f

vsup2   vdd2   0  {vdd}
vcm2    cm2    0  {0.5*vdd}
eps2    vps2   cm2  square 0 1
rvp2    vps2   vp2  1meg
rvn2    cm2    vn2  1meg
xc0p2   vp2    0  cap_cmim w=6.27u l=6.27u m=30
xc0n2   vn2    0  cap_cmim w=6.27u l=6.27u m=30
xdut2   vp2 vn2 p1 p1b p1d p1db p3 p3b st en y2 yb2 dh2 dhb2 dl2 dlb2 bs2 vdd2 0 comparator
cdh2    dh2    0  10f
cdhb2   dhb2   0  10f
cdl2    dl2    0  10f
cdlb2   dlb2   0  10f
cbs2    bs2    0  20f

vsup3   vdd3   0  {vdd}
vcm3    cm3    0  {0.9*vdd}
eps3    vps3   cm3  square 0 1
rvp3    vps3   vp3  1meg
rvn3    cm3    vn3  1meg
xc0p3   vp3    0  cap_cmim w=6.27u l=6.27u m=30
xc0n3   vn3    0  cap_cmim w=6.27u l=6.27u m=30
xdut3   vp3 vn3 p1 p1b p1d p1db p3 p3b st en y3 yb3 dh3 dhb3 dl3 dlb3 bs3 vdd3 0 comparator
cdh3    dh3    0  10f
cdhb3   dhb3   0  10f
cdl3    dl3    0  10f
cdlb3   dlb3   0  10f
cbs3    bs3    0  20f

.control
set num_threads=1
save v(vdd1) v(p1d) v(en) v(st)
+    v(vp1) v(vn1) v(y1) v(yb1) v(dh1) v(dl1) i(vsup1)
+    v(vp2) v(vn2) v(y2) v(yb2) v(dh2) v(dl2) i(vsup2)
+    v(vp3) v(vn3) v(y3) v(yb3) v(dh3) v(dl3) i(vsup3)
tran 1n 250u 0 40n

*-------------------------------------------------------------------------------
* Constants, the same as the .param timing above
*-------------------------------------------------------------------------------
let tper  = 3906.25e-9
let t0    = tper
let nramp = 32
let ten   = t0 + (nramp + 15)*tper + 1e-6
let supply = v(vdd1)[0]
let half  = supply/2
let tol   = 0.1*supply
let last  = length(time) - 1

*-------------------------------------------------------------------------------
* Per copy: offset, resolve time, kickback, enables and current
*-------------------------------------------------------------------------------
let resolve  = 0
let kick     = 0
let bothhigh = 0
let forcebad = 0
let flips    = 0
let active   = 0
let idle     = 0

foreach k 1 2 3
  let dif  = v(vp$k) - v(vn$k)
  let yv   = v(y$k)
  let ybv  = v(yb$k)
  let charge = integ(i(vsup$k))

  * ramp cycles, one decision each
  let first = -1
  let prevk = 0
  let j = 5
  while j < nramp + 5
    let tk = t0 + j*tper + 10e-9
    let ik = mean(time le tk)*length(time) - 1
    let ik = floor(ik + 0.5)
    let ie = mean(time le tk + 145e-9)*length(time) - 1
    let ie = floor(ie + 0.5)
    let ih = mean(time le tk + tper/2)*length(time) - 1
    let ih = floor(ih + 0.5)

    * kickback over the evaluation
    let step = abs(dif[ie] - dif[ik])
    if step > kick
      let kick = step
    end

    * decision and its settling
    let yfinal = (yv[ie] gt half)*supply
    let ybfinal = (ybv[ie] gt half)*supply
    let window = (time ge tk)*(time le tk + 150e-9)
    let late = window*(((abs(yv - yfinal) gt tol) + (abs(ybv - ybfinal) gt tol)) gt 0)
    let settle = vecmax(late*time) - tk
    if settle > resolve
      let resolve = settle
    end
    let decision = yv[ih] gt half
    if decision
      if first < 0
        let first = j
        let off$k = (dif[ik] + dif[prevk])/2
      end
    else
      if first >= 0
        let flips = flips + 1
      end
    end
    let prevk = ik
    let j = j + 1
  end
  if first < 0
    echo "ramp of copy $k found no decision change"
    let off$k = 1
  end

  * enables never both above VDD/2
  let both = vecmax((v(dh$k) gt half)*(v(dl$k) gt half))
  if both > bothhigh
    let bothhigh = both
  end

  * Y = 1 and YB = 0 under START and in standby
  let forced = ((time ge t0 - 100e-9)*(time le t0 + 1.5*tper)) + (time ge ten + 100e-9)
  let bad = vecmax((forced gt 0)*(((yv lt (supply - tol)) + (ybv gt tol)) gt 0))
  let forcebad = forcebad + bad

  * active power over the alternating cycles
  let ia = mean(time le t0 + (nramp + 5)*tper)*length(time) - 1
  let ia = floor(ia + 0.5)
  let ib = mean(time le t0 + (nramp + 15)*tper)*length(time) - 1
  let ib = floor(ib + 0.5)
  let power = -supply*(charge[ib] - charge[ia])/(time[ib] - time[ia])
  if power > active
    let active = power
  end

  * standby current over ten periods from 20 us after EN falls
  let ic = mean(time le ten + 20e-6)*length(time) - 1
  let ic = floor(ic + 0.5)
  let id = mean(time le ten + 20e-6 + 10*tper)*length(time) - 1
  let id = floor(id + 0.5)
  let current = -(charge[id] - charge[ic])/(time[id] - time[ic])
  if current > idle
    let idle = current
  end
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
let offset_lo_mv  = off1*1e3
let offset_mid_mv = off2*1e3
let offset_hi_mv  = off3*1e3
let resolve_ns    = resolve*1e9
let kick_mv       = kick*1e3
let active_nw     = active*1e9
let idle_na       = idle*1e9
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "resolve_ns = $&resolve_ns"
echo "kick_mv = $&kick_mv"
echo "both_high = $&bothhigh"
echo "force_bad = $&forcebad"
echo "decision_flips = $&flips"
echo "active_nw = $&active_nw"
echo "idle_na = $&idle_na"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
