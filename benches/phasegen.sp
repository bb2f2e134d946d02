phasegen bench: non-overlap, phi1' and phi2' delays, evaluation window, START, power and standby
*-------------------------------------------------------------------------------
* phasegen.sp   phase generator timing, power and standby testbench
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* EN rises in the low half of the clock before cycle 0 and falls 1 us into
* phi1 of cycle 12, so cycles 0 to 11 are whole and cycle 12 is cut short.
.param tclk   = 3906.25n
.param tedge  = 5n
.param tclk0  = 500n
.param tenon  = {tclk0 + 2.75*tclk}
.param tenoff = {tenon + 12.25*tclk + 1u}

vdd     vdd      0        {vdd}
vclk    clk_src  0        pulse(0 {vdd} {tclk0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
ven     en_src   0        pwl(0 0 {tenon} 0 {tenon+tedge} {vdd} {tenoff} {vdd} {tenoff+tedge} 0)
rclk    clk_src  clk      1k
ren     en_src   en       1k

* The charge tolerance is tightened in this deck only, so that the step control
* follows every small node and the edges are timed exactly. The whole circuit
* keeps the default and relies on the latch capacitors.
.option chgtol=1e-16

xdut    clk en p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b st stb vdd 0 phasegen

*-------------------------------------------------------------------------------
* Loads
*-------------------------------------------------------------------------------
* wire and gate load of the core on each phase
xload1  p1       0        cparasitic  c=30f
xload2  p1b      0        cparasitic  c=30f
xload3  p2       0        cparasitic  c=30f
xload4  p2b      0        cparasitic  c=30f
xload5  p2d      0        cparasitic  c=20f
xload6  p2db     0        cparasitic  c=20f
xload7  p1d      0        cparasitic  c=15f
xload8  p1db     0        cparasitic  c=15f
xload9  p3       0        cparasitic  c=30f
xload12 p3b      0        cparasitic  c=30f
xload10 st       0        cparasitic  c=15f
xload11 stb      0        cparasitic  c=15f

.control
set num_threads=1
save v(clk) v(en) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p3) v(p3b) v(st) v(stb) v(vdd) i(vdd)
tran 1n 120u 0 20n

let supply  = v(vdd)[0]
let half    = supply/2
let low     = supply/10
let high    = supply*9/10
let missing = 0

*-------------------------------------------------------------------------------
* Clock reference
*-------------------------------------------------------------------------------
* Every measure starts from a sentinel, because a failed measure keeps its old
* value, and every sentinel left in place counts as a missing event.
let enon   = -1
let clock0 = -1
let clock1 = -1
let enoff  = -1
meas tran enon     when v(en)=$&half  rise=1 > /dev/null
meas tran clock0   when v(clk)=$&half rise=1 from=$&enon > /dev/null
meas tran clock1   when v(clk)=$&half rise=2 from=$&enon > /dev/null
meas tran enoff    when v(en)=$&half  fall=1 > /dev/null
let references = vector(4)
let references[0] = enon
let references[1] = clock0
let references[2] = clock1
let references[3] = enoff
let missing = missing + length(references)*mean(references lt 0)
let period  = clock1 - clock0
let quarter = period/4

*-------------------------------------------------------------------------------
* Cycle by cycle timing
*-------------------------------------------------------------------------------
* Each edge is sought in a window of half a period around its clock edge: the
* CLK rise of the cycle (a), its CLK fall (b) and the next CLK rise (e). The
* phi1' ramps are sought over the whole high half of CLK (c). START holds the
* evaluation window shut in cycles 0 and 1, so it is timed from cycle 2 on.
let ncycle  = 12
let gap21   = 1
let gap12   = 1
let lagrise = 1
let lagfall = 1
let tdmin   = 1
let tdmax   = -1
let tdbmin  = 1
let tdbmax  = -1
let winmin  = 1
let winmax  = -1
let openmin = 1
let openmax = -1
let p3edge  = 0
let skew    = 0
let p1fall1 = -1
let p2rise1 = -1
let cycle   = 0
while cycle < ncycle
  let base = clock0 + cycle*period
  let wa0  = base - quarter
  let wa1  = base + quarter
  let wb0  = base + quarter
  let wb1  = base + 3*quarter
  let wc0  = base
  let wc1  = base + 2*quarter
  let we0  = base + 3*quarter
  let we1  = base + 5*quarter

  * edges at half supply
  let p1r   = -1
  let p1bf  = -1
  let p1f   = -1
  let p1br  = -1
  let p1dr  = -1
  let p1dbf = -1
  let p2r   = -1
  let p2bf  = -1
  let p2dr  = -1
  let p2dbf = -1
  let p2f   = -1
  let p2br  = -1
  let p2df  = -1
  let p2dbr = -1
  meas tran p1r   when v(p1)=$&half   rise=1 from=$&wa0 to=$&wa1 > /dev/null
  meas tran p1bf  when v(p1b)=$&half  fall=1 from=$&wa0 to=$&wa1 > /dev/null
  meas tran p1f   when v(p1)=$&half   fall=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p1br  when v(p1b)=$&half  rise=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p1dr  when v(p1d)=$&half  rise=1 from=$&wc0 to=$&wc1 > /dev/null
  meas tran p1dbf when v(p1db)=$&half fall=1 from=$&wc0 to=$&wc1 > /dev/null
  meas tran p2r   when v(p2)=$&half   rise=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p2bf  when v(p2b)=$&half  fall=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p2dr  when v(p2d)=$&half  rise=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p2dbf when v(p2db)=$&half fall=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p2f   when v(p2)=$&half   fall=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p2br  when v(p2b)=$&half  rise=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p2df  when v(p2d)=$&half  fall=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p2dbr when v(p2db)=$&half rise=1 from=$&we0 to=$&we1 > /dev/null

  * edges at a tenth of the supply, for the non-overlap gaps
  let p2dfl = -1
  let p1rl  = -1
  let p1dfl = -1
  let p2rl  = -1
  meas tran p2dfl when v(p2d)=$&low   fall=1 from=$&wa0 to=$&wa1 > /dev/null
  meas tran p1rl  when v(p1)=$&low    rise=1 from=$&wa0 to=$&wa1 > /dev/null
  meas tran p1dfl when v(p1d)=$&low   fall=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p2rl  when v(p2)=$&low    rise=1 from=$&wb0 to=$&wb1 > /dev/null

  let edges = vector(18)
  let edges[0]  = p1r
  let edges[1]  = p1bf
  let edges[2]  = p1f
  let edges[3]  = p1br
  let edges[4]  = p1dr
  let edges[5]  = p1dbf
  let edges[6]  = p2r
  let edges[7]  = p2bf
  let edges[8]  = p2dr
  let edges[9]  = p2dbf
  let edges[10] = p2f
  let edges[11] = p2br
  let edges[12] = p2df
  let edges[13] = p2dbr
  let edges[14] = p2dfl
  let edges[15] = p1rl
  let edges[16] = p1dfl
  let edges[17] = p2rl
  let missing = missing + length(edges)*mean(edges lt 0)

  * non-overlap, phi2' to phi1 and phi1' to phi2
  let value = p1rl - p2dfl
  if value < gap21
    let gap21 = value
  end
  let value = p2rl - p1dfl
  if value < gap12
    let gap12 = value
  end

  * phi2' lag on both edges
  let value = p2dr - p2r
  if value < lagrise
    let lagrise = value
  end
  let value = p2df - p2f
  if value < lagfall
    let lagfall = value
  end

  * phi1' ramps
  let value = p1dr - p1r
  if value < tdmin
    let tdmin = value
  end
  if value > tdmax
    let tdmax = value
  end
  let value = p1dbf - p1r
  if value < tdbmin
    let tdbmin = value
  end
  if value > tdbmax
    let tdbmax = value
  end

  * START end against phi1 and phi2 of cycle 1
  if cycle = 1
    let p1fall1 = p1f
    let p2rise1 = p2r
  end

  * evaluation window at the start of phi1
  if cycle > 1
    let p3br  = -1
    let p3bf  = -1
    let p3f   = -1
    let p3r   = -1
    let p3fl  = -1
    let p3fh  = -1
    let p3rl  = -1
    let p3rh  = -1
    meas tran p3br when v(p3b)=$&half rise=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3bf when v(p3b)=$&half fall=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3f  when v(p3)=$&half  fall=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3r  when v(p3)=$&half  rise=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3fh when v(p3)=$&high  fall=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3fl when v(p3)=$&low   fall=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3rl when v(p3)=$&low   rise=1 from=$&wa0 to=$&wa1 > /dev/null
    meas tran p3rh when v(p3)=$&high  rise=1 from=$&wa0 to=$&wa1 > /dev/null
    let windows = vector(8)
    let windows[0] = p3br
    let windows[1] = p3bf
    let windows[2] = p3f
    let windows[3] = p3r
    let windows[4] = p3fh
    let windows[5] = p3fl
    let windows[6] = p3rl
    let windows[7] = p3rh
    let missing = missing + length(windows)*mean(windows lt 0)

    let value = p3bf - p3br
    if value < winmin
      let winmin = value
    end
    if value > winmax
      let winmax = value
    end
    let value = p3br - p1r
    if value < openmin
      let openmin = value
    end
    if value > openmax
      let openmax = value
    end
    if p3fl - p3fh > p3edge
      let p3edge = p3fl - p3fh
    end
    if p3rh - p3rl > p3edge
      let p3edge = p3rh - p3rl
    end
    if abs(p3br - p3f) > skew
      let skew = abs(p3br - p3f)
    end
    if abs(p3bf - p3r) > skew
      let skew = abs(p3bf - p3r)
    end
  end

  * logic complements
  let pairs = vector(6)
  let pairs[0] = abs(p1r - p1bf)
  let pairs[1] = abs(p1f - p1br)
  let pairs[2] = abs(p2r - p2bf)
  let pairs[3] = abs(p2f - p2br)
  let pairs[4] = abs(p2dr - p2dbf)
  let pairs[5] = abs(p2df - p2dbr)
  if maximum(pairs) > skew
    let skew = maximum(pairs)
  end

  let cycle = cycle + 1
end

*-------------------------------------------------------------------------------
* START
*-------------------------------------------------------------------------------
* START must fall once, as phi1 of cycle 1 falls and before phi2 of cycle 1
* rises, and rise once EN has fallen.
let stfall = -1
let stbr   = -1
let strise = -1
let stbf   = -1
meas tran stfall when v(st)=$&half  fall=1 from=$&enon  > /dev/null
meas tran stbr   when v(stb)=$&half rise=1 from=$&enon  > /dev/null
meas tran strise when v(st)=$&half  rise=1 from=$&enoff > /dev/null
meas tran stbf   when v(stb)=$&half fall=1 from=$&enoff > /dev/null
let starts = vector(4)
let starts[0] = stfall
let starts[1] = stbr
let starts[2] = strise
let starts[3] = stbf
let missing = missing + length(starts)*mean(starts lt 0)
if p1fall1 < 0
  let missing = missing + 1
end
if p2rise1 < 0
  let missing = missing + 1
end
if abs(stfall - stbr) > skew
  let skew = abs(stfall - stbr)
end
if abs(strise - stbf) > skew
  let skew = abs(strise - stbf)
end

*-------------------------------------------------------------------------------
* Pulse counts
*-------------------------------------------------------------------------------
* Rises through VDD/2 are counted over the whole run, standby included. Every
* CLK rise with EN high is one cycle (cycle 12 too), so a count off that number
* is a missing pulse or a runt at an EN edge. A rise through only one of 10 %
* and 90 % of VDD is a runt that falls short of the far rail.
let npoint = length(time)
let moment = time[1,npoint-1]
let clkbefore = v(clk)[0,npoint-2]
let clkafter  = v(clk)[1,npoint-1]
let clkrises  = (clkbefore le half)*(clkafter gt half)*(moment gt enon)*(moment lt enoff)
let enabled_cycles = floor(length(clkrises)*mean(clkrises) + 0.5)

let runts = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b st stb
  let before = v($node)[0,npoint-2]
  let after  = v($node)[1,npoint-1]
  let rises  = (before le half)*(after gt half)
  let count_$node = floor(length(rises)*mean(rises) + 0.5)
  let lowrises  = (before le low)*(after gt low)
  let highrises = (before le high)*(after gt high)
  let runts = runts + abs(length(lowrises)*(mean(lowrises) - mean(highrises)))
end
let runts = floor(runts + 0.5)

let st_falls = (v(st)[0,npoint-2] ge half)*(v(st)[1,npoint-1] lt half)
let start_pulses = floor(length(st_falls)*mean(st_falls) + 0.5)

* The window must be shut whenever phi1 is low, START is high or EN is low.
let shut   = (v(p1) lt half) + (v(st) gt half) + (v(en) lt half)
let stray  = (v(p3b) gt half)*(shut gt 0)
let p3_stray_points = floor(length(stray)*mean(stray) + 0.5)

*-------------------------------------------------------------------------------
* Power
*-------------------------------------------------------------------------------
let pw0 = clock0 + 2*period
let pw1 = clock0 + 10*period
let iw0 = enoff + 20u
let iw1 = iw0 + 10*period
let iactive = 1
let iidle   = 1
meas tran iactive avg i(vdd) from=$&pw0 to=$&pw1 > /dev/null
meas tran iidle   avg i(vdd) from=$&iw0 to=$&iw1 > /dev/null
if iactive > 0
  let missing = missing + 1
end
if iidle > 0
  let missing = missing + 1
end
let active_nw = -iactive*supply*1e9
let idle_na   = -iidle*1e9

*-------------------------------------------------------------------------------
* Standby rails
*-------------------------------------------------------------------------------
* Each output is checked over the whole of both standby windows with CLK
* running: before EN rises, and the idle window after EN falls.
let rails  = 0
let offset = 0
let sw0 = 0
let sw1 = enon
let sw2 = iw0
let sw3 = iw1
foreach node p1 p1d p2b p2db p3b stb
  let worst0 = -1
  let worst1 = -1
  meas tran worst0 max v($node) from=$&sw0 to=$&sw1 > /dev/null
  meas tran worst1 max v($node) from=$&sw2 to=$&sw3 > /dev/null
  let worst = -1
  if worst0 > worst1
    let worst = worst0
  else
    let worst = worst1
  end
  if worst0 < -0.5
    let missing = missing + 1
  end
  if worst1 < -0.5
    let missing = missing + 1
  end
  if worst > low
    let rails = rails + 1
  end
  if worst > offset
    let offset = worst
  end
end
foreach node p1b p1db p2 p2d p3 st
  let worst0 = 2*supply
  let worst1 = 2*supply
  meas tran worst0 min v($node) from=$&sw0 to=$&sw1 > /dev/null
  meas tran worst1 min v($node) from=$&sw2 to=$&sw3 > /dev/null
  let worst = 0
  if worst0 < worst1
    let worst = supply - worst0
  else
    let worst = supply - worst1
  end
  if worst0 > 1.5*supply
    let missing = missing + 1
  end
  if worst1 > 1.5*supply
    let missing = missing + 1
  end
  if worst > low
    let rails = rails + 1
  end
  if worst > offset
    let offset = worst
  end
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
let nov_21_ns        = gap21*1e9
let nov_12_ns        = gap12*1e9
let nov_ns           = nov_21_ns
if nov_12_ns < nov_ns
  let nov_ns = nov_12_ns
end
let lag_rise_ns      = lagrise*1e9
let lag_fall_ns      = lagfall*1e9
let td_min_ns        = tdmin*1e9
let td_max_ns        = tdmax*1e9
let tdb_min_ns       = tdbmin*1e9
let tdb_max_ns       = tdbmax*1e9
let p3_window_min_ns = winmin*1e9
let p3_window_max_ns = winmax*1e9
let p3_start_min_ns  = openmin*1e9
let p3_start_ns      = openmax*1e9
let p3_edge_ns       = p3edge*1e9
let skew_ns          = skew*1e9
let start_fall_ns    = (stfall - p1fall1)*1e9
let start_lead_ns    = (p2rise1 - stfall)*1e9
let start_rise_ns    = (strise - enoff)*1e9
let rail_offset_mv   = offset*1e3
echo "nov_ns = $&nov_ns"
echo "nov_21_ns = $&nov_21_ns"
echo "nov_12_ns = $&nov_12_ns"
echo "lag_rise_ns = $&lag_rise_ns"
echo "lag_fall_ns = $&lag_fall_ns"
echo "td_min_ns = $&td_min_ns"
echo "td_max_ns = $&td_max_ns"
echo "tdb_min_ns = $&tdb_min_ns"
echo "tdb_max_ns = $&tdb_max_ns"
echo "p3_window_min_ns = $&p3_window_min_ns"
echo "p3_window_max_ns = $&p3_window_max_ns"
echo "p3_start_min_ns = $&p3_start_min_ns"
echo "p3_start_ns = $&p3_start_ns"
echo "p3_edge_ns = $&p3_edge_ns"
echo "p3_stray_points = $&p3_stray_points"
echo "skew_ns = $&skew_ns"
echo "start_fall_ns = $&start_fall_ns"
echo "start_lead_ns = $&start_lead_ns"
echo "start_rise_ns = $&start_rise_ns"
echo "start_pulses = $&start_pulses"
echo "measured_cycles = $&ncycle"
echo "enabled_cycles = $&enabled_cycles"
echo "p1_pulses = $&count_p1"
echo "p1d_pulses = $&count_p1d"
echo "p2_pulses = $&count_p2"
echo "p3_pulses = $&count_p3b"
echo "runts = $&runts"
echo "active_nw = $&active_nw"
echo "idle_na = $&idle_na"
echo "rails = $&rails"
echo "rail_offset_mv = $&rail_offset_mv"
echo "missing_events = $&missing"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
