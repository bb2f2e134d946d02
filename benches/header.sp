header testbench: drop, standby leakage and turn-on settling

*-------------------------------------------------------------------------------
* Supply and enable
*-------------------------------------------------------------------------------
vdd   vdd   0   {vdd}
ven   ens   0   pwl(0 0 2u 0 2.005u {vdd} 12u {vdd} 12.005u 0)
ren   ens   en  1k

*-------------------------------------------------------------------------------
* Header and bridge
*-------------------------------------------------------------------------------
xdut  en    bt    vdd   0   header

* BT force line, then two arms of 2.22 kohm + 20 kohm (11.1 kohm, probe hot)
rcab  bt    btop  100
ccab  btop  0     100p
rntcp btop  inp   2.22k
rfixp inp   0     20k
rfixn btop  inn   20k
rntcn inn   0     2.22k

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vdd bt en vdd#branch
tran 1n 45u 0 5n

* resample on the 1 ns grid, so that a time maps to an index
linearize vdd bt en vdd#branch
let tgrid = 1e-9
let vsup  = v(vdd)[0]

* drop across the header with EN high
let ion      = floor(11.9e-6/tgrid)
let vfinal   = v(bt)[ion]
let drop_pct = 100*(vsup - vfinal)/vsup
print drop_pct

* EN rise to the last sample of BT outside 0.1 % of its final value
let irise = floor(2e-6/tgrid)
let index = vector(length(v(bt)))
let late  = index ge irise
let early = index le ion
let off   = abs(v(bt) - vfinal) gt 1e-3*vfinal
let ilast = vecmax(index*off*late*early)
let half  = vsup/2
let ien   = vecmax(index*(v(en) lt half)*(index lt 3e-6/tgrid))
let settle_ns = tgrid*1e9*(ilast - ien)
print settle_ns

* standby current, ten microseconds from 20 us after EN falls
let ileak   = mean(vdd#branch[floor(32e-6/tgrid),floor(42e-6/tgrid)])
let leak_na = -1e9*ileak
print leak_na

shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
