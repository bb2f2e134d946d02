channel testbench: charge equation, top-plate excursion, settling and leakage

*-------------------------------------------------------------------------------
* Supply and timing
*-------------------------------------------------------------------------------
.param tper  = 3906.25n
.param tstart = 100n
.param tnov  = 10n
.param tdel  = 600n
.param tedge = 5n

vdd   vdd   0   {vdd}

*-------------------------------------------------------------------------------
* Phases, 1 kohm drivers with 5 ns edges
*-------------------------------------------------------------------------------
* P1D is P1 delayed by the longest allowed delay, which leaves the least settling time.
vp1   sp1   0   pulse(0 {vdd} {tstart+tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vp1b  sp1b  0   pulse({vdd} 0 {tstart+tnov} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vp1d  sp1d  0   pulse(0 {vdd} {tstart+tnov+tdel} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
vp1db sp1db 0   pulse({vdd} 0 {tstart+tnov+tdel} {tedge} {tedge} {tper/2-tnov-tedge} {tper})
* P2 starts high, so that every plate is driven at the operating point.
vp2   sp2   0   pulse({vdd} 0 {tstart} {tedge} {tedge} {tper/2+tdel+tnov} {tper})
vp2b  sp2b  0   pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2+tdel+tnov} {tper})
vst   sst   0   pwl(0 {vdd} {tstart+1.5*tper} {vdd} {tstart+1.5*tper+tedge} 0)
vstb  sstb  0   pwl(0 0 {tstart+1.5*tper} 0 {tstart+1.5*tper+tedge} {vdd})

rp1   sp1   p1    1k
rp1b  sp1b  p1b   1k
rp1d  sp1d  p1d   1k
rp1db sp1db p1db  1k
rp2   sp2   p2    1k
rp2b  sp2b  p2b   1k
rst   sst   st    1k
rstb  sstb  stb   1k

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
* X of the leakage channel moves from mid-rail to 0.1 VDD after the preset,
* so that the start switch holds 0.4 VDD while it is off.
vxf   sxf   0   pwl(0 {0.5*vdd} {tstart+2*tper} {0.5*vdd} {tstart+2*tper+100n} {0.1*vdd})

*-------------------------------------------------------------------------------
* Channels under test
*-------------------------------------------------------------------------------
* mid-rail, DAC high: pole and settling
xcia  smid  ina   cable
xcxa  smid  xa    cable
xcta  stop  btsa  cable
xcba  sbot  bba   cable
xa    ina  xa  btsa bba  va  p1 p1b p2 p2b p1d p1db 0   vdd st stb vdd 0 channel

* pair on one X and one DAC level (BB), inputs 0.9 and 0.1 VDD
xcip  shigh inp   cable
xcin  slow  inn   cable
xcxb  slow  xb    cable
xctb  stop  btsb  cable
xcbb  sbot  bbb   cable
xp    inp  xb  btsb bbb  vp  p1 p1b p2 p2b 0   vdd p1d p1db st stb vdd 0 channel
xn    inn  xb  btsb bbb  vn  p1 p1b p2 p2b 0   vdd p1d p1db st stb vdd 0 channel

* X at 0.1 VDD, bottom plate returns from BTS to 0.1 VDD on P2
xcic  slow  inc   cable
xcxc  slow  xc    cable
xctc  stop  btsc  cable
xcbc  sbot  bbc   cable
xc    inc  xc  btsc bbc  vc  p1 p1b p2 p2b p1d p1db 0   vdd st stb vdd 0 channel

* X at 0.9 VDD, bottom plate steps from 0.1 VDD to BTS on P1D
xcid  slow  ind   cable
xcxd  shigh xd    cable
xctd  stop  btsd  cable
xcbd  sbot  bbd   cable
xd    ind  xd  btsd bbd  vd  p1 p1b p2 p2b p1d p1db 0   vdd st stb vdd 0 channel

* X at 0.9 VDD, bottom plate returns from BB to 0.9 VDD on P2
xcie  shigh ine   cable
xcxe  shigh xe    cable
xcte  stop  btse  cable
xcbe  sbot  bbe   cable
xe    ine  xe  btse bbe  ve  p1 p1b p2 p2b 0   vdd p1d p1db st stb vdd 0 channel

* leakage onto V: P2 follows START, then only P1 runs and the bottom plate floats
xcif  smid  inf   cable
xcxf  sxf   xf    cable
xctf  stop  btsf  cable
xcbf  sbot  bbf   cable
xf    inf  xf  btsf bbf  vf  p1 p1b st stb 0   vdd 0   vdd st stb vdd 0 channel

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vdd va vp vn vf ina xa btsa inp inn xb bbb
+ xa.top xa.bot xp.top xc.top xd.top xe.top
tran 1n 31.4u 0 10n

* resample on the 1 ns grid, so that a time maps to an index
linearize vdd va vp vn vf ina xa btsa inp inn xb bbb xa.top xa.bot xp.top xc.top xd.top xe.top
let tgrid  = 1e-9
let tper   = 3906.25e-9
let tstart = 100e-9
let ncyc   = 7
let m      = ncyc - 1

* V after each cycle, taken while P1D is high and V is isolated
let samp_a = vector(ncyc)
let samp_p = vector(ncyc)
let samp_n = vector(ncyc)
let samp_f = vector(ncyc)
let k = 0
while k < ncyc
  let idx = floor((tstart + (k+1)*tper + tper/2 + 300e-9)/tgrid)
  let samp_a[k] = v(va)[idx]
  let samp_p[k] = v(vp)[idx]
  let samp_n[k] = v(vn)[idx]
  let samp_f[k] = v(vf)[idx]
  let k = k + 1
end

* pole: regression of the cycle step on V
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
let cp_ff = 60*(30/pole - 31)
print pole cp_ff

* charge-equation error of each cycle
* C0 is taken as 30.05 Cs, which includes its 3 fF wire load.
let xav  = v(xa)[idx]
let inav = v(ina)[idx]
let dav  = v(btsa)[idx]
let xbv  = v(xb)[idx]
let inpv = v(inp)[idx]
let innv = v(inn)[idx]
let dbv  = v(bbb)[idx]
let erra = 0
let errd = 0
let k = 0
while k < m
  let ea   = samp_a[k+1] - pole*samp_a[k] - (1-pole)*xav - pole/30.05*(inav - dav)
  let ep   = samp_p[k+1] - pole*samp_p[k] - (1-pole)*xbv - pole/30.05*(inpv - dbv)
  let en   = samp_n[k+1] - pole*samp_n[k] - (1-pole)*xbv - pole/30.05*(innv - dbv)
  let erra = erra + ea/m
  let errd = errd + (ep - en)/m
  let k = k + 1
end
let err_uv      = 1e6*erra
let diff_err_uv = 1e6*errd
print err_uv diff_err_uv

* drift of V over the last cycle with only P1 running
let drift_uv = 1e6*(samp_f[m] - samp_f[m-1])
print drift_uv

* top-plate extremes in cycles 0 and 1, while V is still near its preset
let iwin = floor((tstart + 2*tper)/tgrid)
let top_min_v = vecmin(v(xp.top)[0,iwin])
let top_minc  = vecmin(v(xc.top)[0,iwin])
if top_minc < top_min_v
  let top_min_v = top_minc
end
let top_max_v = vecmax(v(xd.top)[0,iwin])
let top_maxe  = vecmax(v(xe.top)[0,iwin])
if top_maxe > top_max_v
  let top_max_v = top_maxe
end
print top_min_v top_max_v

* residual at the end of each phase, mid-rail channel, cycle 5
let i1 = floor((tstart + 5*tper + tper/2 - 1e-9)/tgrid)
let i2 = floor((tstart + 6*tper - 1e-9)/tgrid)
let res1 = abs((v(btsa)[i1] - v(xa.bot)[i1]) + (v(xa.top)[i1] - v(xa)[i1]))
let res2 = abs((v(ina)[i2] - v(xa.bot)[i2]) + (v(xa.top)[i2] - v(va)[i2]))
let settle_mv = 1e3*res1
if res2 > res1
  let settle_mv = 1e3*res2
end
print settle_mv

shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
