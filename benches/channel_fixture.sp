*-------------------------------------------------------------------------------
* channel_fixture.sp   channel testbench drive and comparator-loaded pair
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Timing
*-------------------------------------------------------------------------------
* Cycle k starts at t0 + k*tper. Edge starts within a cycle: phi2 falls at
* 2 ns, phi2' at 10 ns, phi1 rises at 20 ns, phi1 falls 3 ns after the clock
* fall and the DAC enable 2 ns later, phi2 rises 20 ns after phi1 and phi2'
* 8 ns after phi2. START falls 1 ns after the DAC enable of cycle 0. The
* window runs from phi1 rise to P3B fall, as long as the phase generator
* makes it at each corner (the supply names the corner).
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
.param twin   = {vdd < 1.14 ? 47.6n : (vdd > 1.26 ? 32.8n : 36.6n)}

*-------------------------------------------------------------------------------
* Cable
*-------------------------------------------------------------------------------
.subckt cable source line
rcable source line 100
ccable line   0    100p
.ends cable

*-------------------------------------------------------------------------------
* Phases, START, window and DAC enables
*-------------------------------------------------------------------------------
* Before t0 the sources hold the standby state: phi2 and phi2' high, phi1 low
* and START high, so every plate is driven at the operating point.
.subckt channelphases p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b
vp1   sp1   0   pulse(0 {vdd} {t0+tp1r} {tedge} {tedge} {tp1f-tp1r-tedge} {tper})
vp1b  sp1b  0   pulse({vdd} 0 {t0+tp1r} {tedge} {tedge} {tp1f-tp1r-tedge} {tper})
vp2   sp2   0   pulse({vdd} 0 {t0+tp2f} {tedge} {tedge} {tp2r-tp2f-tedge} {tper})
vp2b  sp2b  0   pulse(0 {vdd} {t0+tp2f} {tedge} {tedge} {tp2r-tp2f-tedge} {tper})
vp2d  sp2d  0   pulse({vdd} 0 {t0+tp2df} {tedge} {tedge} {tp2dr-tp2df-tedge} {tper})
vp2db sp2db 0   pulse(0 {vdd} {t0+tp2df} {tedge} {tedge} {tp2dr-tp2df-tedge} {tper})
vst   sst   0   pwl(0 {vdd} {t0+tdacf+1n} {vdd} {t0+tdacf+1n+tedge} 0)
vstb  sstb  0   pwl(0 0 {t0+tdacf+1n} 0 {t0+tdacf+1n+tedge} {vdd})

* The phase generator holds the window shut under START, so it opens from
* cycle 1 on.
vp3b  sp3b  0   pulse(0 {vdd} {t0+tper+tp1r} {tedge} {tedge} {twin-tedge} {tper})
vp3   sp3   0   pulse({vdd} 0 {t0+tper+tp1r} {tedge} {tedge} {twin-tedge} {tper})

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

* every phase through 1 kohm
rp1   sp1   p1    1k
rp1b  sp1b  p1b   1k
rp2   sp2   p2    1k
rp2b  sp2b  p2b   1k
rp2d  sp2d  p2d   1k
rp2db sp2db p2db  1k
rst   sst   st    1k
rstb  sstb  stb   1k
rp3   sp3   p3    1k
rp3b  sp3b  p3b   1k
rdac  sdac  dac   1k
rdacb sdacb dacb  1k
roff  soff  off   1k
roffb soffb offb  1k
.ends channelphases

*-------------------------------------------------------------------------------
* Channel pair on the comparator inputs
*-------------------------------------------------------------------------------
* Both channels share X at the common mode cm (in volts) and are preset to
* it. vp settles towards cm + 0.1 VDD (IN at 0.1 VDD, DAC level BB) and vn
* towards cm - 0.1 VDD (IN at 0.9 VDD, DAC level BTS), so the common mode
* stays at cm while the difference approaches 0.2 VDD with the pole. The
* comparator cell itself loads both C0, with its phases from the sources, so
* its input pairs rest and evaluate as in the core, with their gate current
* and kickback.
.subckt polepair p1 p1b p2 p2b p2d p2db st stb dac dacb off offb p3 p3b vdd vp vn
+ cm=0.6
* levels and their cables
vx    sx    0   {cm}
vinp  sinp  0   {0.1*vdd}
vinn  sinn  0   {0.9*vdd}
vtop  stop  0   {vdd}
vbot  sbot  0   0

xcx   sx    x     cable
xcip  sinp  inp   cable
xcin  sinn  inn   cable
xct   stop  bts   cable
xcb   sbot  bb    cable

* channels, P on BB and N on BTS
xchp  inp  x  bts bb  vp  p1 p1b p2 p2b p2d p2db off offb dac dacb st stb vdd 0 channel
xchn  inn  x  bts bb  vn  p1 p1b p2 p2b p2d p2db dac dacb off offb st stb vdd 0 channel

* the core's wire from each C0 to the comparator
xwp   vp    0   cparasitic c=2f
xwn   vn    0   cparasitic c=2f

* comparator, enables steered from the phi1' ramp
xcmp  vp vn dac dacb p3 p3b stb y yb dh dhb dl dlb bs vdd 0 comparator

* DAC switch gates of both channels and the bitstream pin
cdh   dh    0   10f
cdhb  dhb   0   10f
cdl   dl    0   10f
cdlb  dlb   0   10f
cbs   bs    0   20f
.ends polepair
