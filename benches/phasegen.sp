phasegen bench: phase timing, complement skew, START, active power and standby
*-------------------------------------------------------------------------------
* phasegen.sp   phase generator timing, power and standby testbench
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* The clock runs from the start. EN rises in the low half of the clock before
* cycle 0 and falls in phase 1 of cycle 12.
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

xdut    clk en p1 p1b p1d p1db p2 p2b p3 p3b st stb vdd 0 phasegen

* The charge tolerance is tightened so that the truncation error check sees the
* femtofarad latch nodes. At the default a step can flip a START latch with no
* input change.
.option chgtol=1e-16

*-------------------------------------------------------------------------------
* Loads
*-------------------------------------------------------------------------------
xload1  p1       0        cparasitic  c=20f
xload2  p1b      0        cparasitic  c=20f
xload3  p2       0        cparasitic  c=20f
xload4  p2b      0        cparasitic  c=20f
xload5  p1d      0        cparasitic  c=10f
xload6  p1db     0        cparasitic  c=10f
xload7  p3       0        cparasitic  c=10f
xload8  p3b      0        cparasitic  c=10f
xload9  st       0        cparasitic  c=10f
xload10 stb      0        cparasitic  c=10f

.control
set num_threads=1
save v(clk) v(en) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p3) v(p3b) v(st) v(stb) v(vdd) i(vdd)
tran 1n 120u 0 20n

let supply = v(vdd)[0]
let half   = supply/2
let low    = supply/10
let high   = supply*9/10
let missing = 0

*-------------------------------------------------------------------------------
* Clock reference
*-------------------------------------------------------------------------------
* Every measure is checked against a sentinel, because a failed measure keeps
* its old value.
let enon   = -1
let clock0 = -1
let clock1 = -1
let enoff  = -1
meas tran enon   when v(en)=$&half rise=1 > /dev/null
meas tran clock0 when v(clk)=$&half rise=1 from=$&enon > /dev/null
meas tran clock1 when v(clk)=$&half rise=2 from=$&enon > /dev/null
meas tran enoff  when v(en)=$&half fall=1  > /dev/null
if enon < 0
  let missing = missing + 1
end
if clock0 < 0
  let missing = missing + 1
end
if clock1 < 0
  let missing = missing + 1
end
if enoff < 0
  let missing = missing + 1
end
let period = clock1 - clock0
let quarter = period/4

*-------------------------------------------------------------------------------
* Cycle by cycle timing
*-------------------------------------------------------------------------------
* Windows are placed from the clock so that each edge is paired with its own
* cycle: near CLK rise (a), near CLK fall (b), phase 1 half (c), phase 2 half
* (d), and the next CLK rise (e).
let gap1   = 1
let gap2   = 1
let tdrise = 1
let tdfall = 1
let tdmax  = 0
let lead   = 1
let tail   = 1
let skew   = 0
let cycle  = 0
while cycle < 12
  let base = clock0 + cycle*period
  let wa0 = base - quarter
  let wa1 = base + quarter
  let wb0 = base + quarter
  let wb1 = base + 3*quarter
  let wc0 = base
  let wc1 = base + 2*quarter
  let wd0 = base + 2*quarter
  let wd1 = base + 4*quarter
  let we0 = base + 3*quarter
  let we1 = base + 5*quarter

  * edges at half supply
  let p1r = -1
  let p1f = -1
  let p1br = -1
  let p1bf = -1
  let p1dr = -1
  let p1df = -1
  let p1dbr = -1
  let p1dbf = -1
  let p2r = -1
  let p2f = -1
  let p2br = -1
  let p2bf = -1
  let p3r = -1
  let p3f = -1
  let p3br = -1
  let p3bf = -1
  meas tran p1r   when v(p1)=$&half   rise=1 from=$&wa0 to=$&wa1 > /dev/null
  meas tran p1bf  when v(p1b)=$&half  fall=1 from=$&wa0 to=$&wa1 > /dev/null
  meas tran p1f   when v(p1)=$&half   fall=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p1br  when v(p1b)=$&half  rise=1 from=$&wb0 to=$&wb1 > /dev/null
  meas tran p1dr  when v(p1d)=$&half  rise=1 from=$&wc0 to=$&wc1 > /dev/null
  meas tran p1dbf when v(p1db)=$&half fall=1 from=$&wc0 to=$&wc1 > /dev/null
  meas tran p1df  when v(p1d)=$&half  fall=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p1dbr when v(p1db)=$&half rise=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p2r   when v(p2)=$&half   rise=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p2bf  when v(p2b)=$&half  fall=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p2f   when v(p2)=$&half   fall=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p2br  when v(p2b)=$&half  rise=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p3r   when v(p3)=$&half   rise=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p3bf  when v(p3b)=$&half  fall=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p3f   when v(p3)=$&half   fall=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p3br  when v(p3b)=$&half  rise=1 from=$&we0 to=$&we1 > /dev/null

  * edges at a tenth of the supply, for the non-overlap gaps
  let p2fl = -1
  let p1rl = -1
  let p1dfl = -1
  let p2rl = -1
  let wn0 = we0 + period
  let wn1 = we1 + period
  meas tran p2fl  when v(p2)=$&low    fall=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p1rl  when v(p1)=$&low    rise=1 from=$&we0 to=$&we1 > /dev/null
  meas tran p1dfl when v(p1d)=$&low   fall=1 from=$&wd0 to=$&wd1 > /dev/null
  meas tran p2rl  when v(p2)=$&low    rise=1 from=$&wd0 to=$&wd1 > /dev/null

  let edges = vector(20)
  let edges[0] = p1r
  let edges[1] = p1f
  let edges[2] = p1br
  let edges[3] = p1bf
  let edges[4] = p1dr
  let edges[5] = p1df
  let edges[6] = p1dbr
  let edges[7] = p1dbf
  let edges[8] = p2r
  let edges[9] = p2f
  let edges[10] = p2br
  let edges[11] = p2bf
  let edges[12] = p3r
  let edges[13] = p3f
  let edges[14] = p3br
  let edges[15] = p3bf
  let edges[16] = p2fl
  let edges[17] = p1rl
  let edges[18] = p1dfl
  let edges[19] = p2rl
  let missing = missing + length(edges)*mean(edges lt 0)

  let value = p1rl - p2fl
  if value < gap1
    let gap1 = value
  end
  let value = p2rl - p1dfl
  if value < gap2
    let gap2 = value
  end

  let value = p1dr - p1r
  if value < tdrise
    let tdrise = value
  end
  if value > tdmax
    let tdmax = value
  end
  let value = p1df - p1f
  if value < tdfall
    let tdfall = value
  end
  if value > tdmax
    let tdmax = value
  end

  let value = p3r - p2r
  if value < lead
    let lead = value
  end
  let value = p2f - p3f
  if value < tail
    let tail = value
  end

  let pairs = abs(vector(8))
  let pairs[0] = abs(p1r - p1bf)
  let pairs[1] = abs(p1f - p1br)
  let pairs[2] = abs(p1dr - p1dbf)
  let pairs[3] = abs(p1df - p1dbr)
  let pairs[4] = abs(p2r - p2bf)
  let pairs[5] = abs(p2f - p2br)
  let pairs[6] = abs(p3r - p3bf)
  let pairs[7] = abs(p3f - p3br)
  if maximum(pairs) > skew
    let skew = maximum(pairs)
  end

  let cycle = cycle + 1
end

*-------------------------------------------------------------------------------
* Edge rates, cycle 5
*-------------------------------------------------------------------------------
let base = clock0 + 5*period
let w0 = base - quarter
let w1 = base + 5*quarter
let slowest = 0
foreach node p1 p1b p1d p1db p2 p2b p3 p3b
  let rlow = -1
  let rhigh = -1
  let fhigh = -1
  let flow = -1
  meas tran rlow  when v($node)=$&low  rise=1 from=$&w0 to=$&w1 > /dev/null
  meas tran rhigh when v($node)=$&high rise=1 from=$&w0 to=$&w1 > /dev/null
  meas tran fhigh when v($node)=$&high fall=1 from=$&w0 to=$&w1 > /dev/null
  meas tran flow  when v($node)=$&low  fall=1 from=$&w0 to=$&w1 > /dev/null
  let times = vector(4)
  let times[0] = rlow
  let times[1] = rhigh
  let times[2] = fhigh
  let times[3] = flow
  let missing = missing + length(times)*mean(times lt 0)
  let trise = rhigh - rlow
  let tfall = flow - fhigh
  if trise > slowest
    let slowest = trise
  end
  if tfall > slowest
    let slowest = tfall
  end
end

*-------------------------------------------------------------------------------
* START and first phase
*-------------------------------------------------------------------------------
let strise = -1
let stfall = -1
let stbr   = -1
let stbf   = -1
let clkfall1 = -1
let firstp1  = -1
meas tran strise   when v(st)=$&half  rise=1 > /dev/null
meas tran stfall   when v(st)=$&half  fall=1 > /dev/null
meas tran stbf     when v(stb)=$&half fall=1 > /dev/null
meas tran stbr     when v(stb)=$&half rise=1 > /dev/null
let wa1 = clock0 + period
meas tran clkfall1 when v(clk)=$&half fall=1 from=$&wa1 > /dev/null
meas tran firstp1  when v(p1)=$&half  rise=1 > /dev/null
let starts = vector(7)
let starts[0] = clock0
let starts[1] = strise
let starts[2] = stfall
let starts[3] = stbf
let starts[4] = stbr
let starts[5] = clkfall1
let starts[6] = firstp1
let missing = missing + length(starts)*mean(starts lt 0)
let strise_ns = (strise - enon)*1e9
let st_fall_ns = (stfall - clkfall1)*1e9
let first_p1_cycle = floor((firstp1 - clock0)/period)
if abs(strise - stbf) > skew
  let skew = abs(strise - stbf)
end
if abs(stfall - stbr) > skew
  let skew = abs(stfall - stbr)
end

*-------------------------------------------------------------------------------
* Pulse counts
*-------------------------------------------------------------------------------
* Cycles 0 to 12 each give one full pulse per phase, and a partial phase at
* either EN edge would add one.
let npoint = length(time)
foreach node p1 p1d p2 p3
  let before = v($node)[0,npoint-2]
  let after  = v($node)[1,npoint-1]
  let rises  = (before le half)*(after gt half)
  let count_$node = length(rises)*mean(rises)
end

*-------------------------------------------------------------------------------
* Power and standby
*-------------------------------------------------------------------------------
let pw0 = clock0 + 4*period
let pw1 = clock0 + 10*period
let iw0 = enoff + 20u
let iw1 = iw0 + 10*period
let iactive = 1
let iidle = 1
meas tran iactive avg i(vdd) from=$&pw0 to=$&pw1 > /dev/null
meas tran iidle   avg i(vdd) from=$&iw0 to=$&iw1 > /dev/null
let active_nw = -iactive*supply*1e9
let idle_na = -iidle*1e9

* rail check at the end of the standby window
let tend = length(time) - 1
let outputs = vector(10)
let outputs[0] = v(p1)[tend]
let outputs[1] = supply - v(p1b)[tend]
let outputs[2] = v(p1d)[tend]
let outputs[3] = supply - v(p1db)[tend]
let outputs[4] = v(p2)[tend]
let outputs[5] = supply - v(p2b)[tend]
let outputs[6] = v(p3)[tend]
let outputs[7] = supply - v(p3b)[tend]
let outputs[8] = v(st)[tend]
let outputs[9] = supply - v(stb)[tend]
let idle_offset_mv = maximum(abs(outputs))*1e3

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------
let t_nov_21_ns  = gap1*1e9
let t_nov_12_ns  = gap2*1e9
let t_nov_ns     = t_nov_21_ns
if t_nov_12_ns < t_nov_ns
  let t_nov_ns = t_nov_12_ns
end
let t_d_rise_ns  = tdrise*1e9
let t_d_fall_ns  = tdfall*1e9
let t_d_max_ns   = tdmax*1e9
let p3_lead_ns   = lead*1e9
let p3_tail_ns   = tail*1e9
let skew_ns      = skew*1e9
let edge_ns      = slowest*1e9
echo "t_nov_ns = $&t_nov_ns"
echo "t_nov_21_ns = $&t_nov_21_ns"
echo "t_nov_12_ns = $&t_nov_12_ns"
echo "t_d_rise_ns = $&t_d_rise_ns"
echo "t_d_fall_ns = $&t_d_fall_ns"
echo "t_d_max_ns = $&t_d_max_ns"
echo "p3_lead_ns = $&p3_lead_ns"
echo "p3_tail_ns = $&p3_tail_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "st_rise_ns = $&strise_ns"
echo "st_fall_ns = $&st_fall_ns"
echo "first_p1_cycle = $&first_p1_cycle"
echo "p1_pulses = $&count_p1"
echo "p1d_pulses = $&count_p1d"
echo "p2_pulses = $&count_p2"
echo "p3_pulses = $&count_p3"
echo "active_nw = $&active_nw"
echo "idle_na = $&idle_na"
echo "idle_offset_mv = $&idle_offset_mv"
echo "missing_events = $&missing"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
