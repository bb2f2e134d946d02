..
   design_notes.rst   design failures met, with cause and fix

=====================
monsil design notes
=====================

Each note below records a failure met while the design was built, with its
cause and its fix. Figures name the run that gave them. Unless a note says
otherwise, a run is a schematic simulation with ngspice 45 on one thread, and
"conversion run" means the 248-cycle conversion bench at the corner and ratio
given, with the options of ``signoff/monsil.toml`` at the time.

1 Simulation
============

1.1 Whole-circuit run time
--------------------------

The first phase generator had 168 transistors and the first whole circuit
about 242, and a conversion run took 25 to 40 minutes of CPU. The second
netlist had 179 transistors, and a conversion run at tt and r = 0 took
1468 s of CPU (``reltol=1e-4``, ``abstol=1e-10``, 40 ns maximum step). That
run accepted 522 time points a cycle at about 11.6 ms each. Of these, about
200 fell in the 50 ns after the clock fall and 186 in the 50 ns after the
clock rise, where the phase edges, the comparator decision and the ramp
returns sit. The 40 ns step limit alone gives 98 points a cycle.

A 20-cycle run of that netlist at tt gave these relative costs.

.. list-table::
   :header-rows: 1

   * - Options
     - Points
     - CPU (s)
   * - ``reltol=1e-4 abstol=1e-10``
     - 10453
     - 121
   * - ``reltol=1e-4``
     - 10512
     - 122
   * - ``reltol=1e-3 abstol=1e-10``
     - 5206
     - 87
   * - ``reltol=1e-3 abstol=1e-10 trtol=1``
     - 9490
     - 109
   * - ``reltol=1e-4 abstol=1e-10 trtol=3``
     - 13239
     - 141
   * - ``reltol=1e-4 abstol=1e-10``, 100 ns step
     - 9499
     - 119

The present netlist has 137 transistors: 56 in the phase generator, 54 in the
comparator, 12 in each channel and 3 in the header. One Newton iteration of
the whole circuit costs about 2 ms, about 12 µs for each PSP device, so the
run time follows the device count and the number of iterations. The CPU
seconds of each conversion run are printed by the bench (``cpu_s``) and given
in the datasheet tables with the run that made them. The aim of about 4
minutes a run at tt is not reached. The looser tolerance that would come close
to it lets latch decisions go wrong or stop the run (Sections 1.3 and 5.8).

1.2 "Timestep too small" in whole-circuit runs
----------------------------------------------

Whole-circuit runs stopped with "timestep too small" at a cycle that moved with
every change of netlist or options. The node that ngspice names (``clk``,
``en``, ``bts``) is a pin fed through a resistor, and only the first node in
its own order that failed the convergence test.

The kit's MOS model is PSP 103, compiled through OSDI. It gives Newton no
voltage limiting, so an iteration can throw a node far outside the rails when
a stage of high gain switches inside one step. Three facts placed the cause
there. A copy of the netlist with the model's gate tunnelling switched off
(``swigate=0``, a diagnostic only) finished 7 of 7 runs that had stopped.
With phi1' taken from an ideal source with breakpoints on its edges, 6 of 6
finished. Every stop fell at an event where a fast stage sensed a slow ramp:
first the sense of the phi1' delay ramp, then ``r2b`` into ``P2DB``, and
``p1n`` into ``P1B``.

Two changes to the circuit removed most stops. phi1' and its complement are
now ramps that only drive switch gates through the comparator's DAC steering,
so no logic senses them. Each stage that senses a slow ramp is small and
long, so its own edge lasts a few ns and the step control follows it.

The stops that remain are rarer, about one in 600 cycles. Of the ten
conversion runs of the sign-off at the options of Section 1.3, three stopped:
at tt and r = −0.8 at 699.2 µs (1.3 ns after a clock fall), at tt and
r = +0.8 at 572.3 µs (55 ns after a clock rise, during the phi1' ramp), and at
slow and r = −0.8 at 257.9 µs (51 ns after a clock fall, where ``P2D`` rises,
closes S5 and starts phi3). With ``itl4=200`` the runs at slow and r = 0 and
+0.8 stopped at that same point of their cycles, at 859.4 and 453.2 µs.

The comparator bench, with ideal phase sources, stops in the same way at
240.3 µs at tt, and it was cut open there. The PSP evaluation was wrapped so
that the first invalid floating-point result stopped the run with the last
Newton iterates. The step that failed was 10 ns long. Its first iterate was
sane, and the second put the NMOS latch nodes of the copy at 0.1 of VDD at
−8590 V and +1672 V, after which the model returned NaN, and every shorter
retry started from that NaN. At that common mode the NMOS input pair is
starved, so its latch does not rest at its rail as intended. Its nodes creep
down over 100 to 200 ns in every cycle and regenerate slowly, and where the
step comes near the latch's time constant its negative conductance cancels
C/h and the Newton matrix is nearly singular. The whole-circuit stop at tt
and r = +0.8 shows the same picture: the input common mode is 0.13 V, the
NMOS latch crept from 1.2 V to 0.92 V over 30 ns, and the stop came as the
step grew to 8 ns. At r = −0.8 the PMOS latch is the starved one. With gate
tunnelling off the iterates stay finite and a retry recovers, which is why
``swigate=0`` runs finished, and more Newton iterations (``itl4=200``) rescued
one run and moved the stops of others.

The stops at tt therefore come from a circuit event, the starved latch's slow
regeneration, and the fix belongs to the comparator (review finding W1). Weak
keepers would only move the slow regeneration to the common mode where keeper
and input pair balance. The comparator needs a structure in which every
decision regenerates from a strong imbalance at every common mode, or in
which the starved latch takes no part. The stops at slow fall at the start of
phi3, where S5 closes in both channels and both latches reset inside one step,
and there the starved latch rests at its rail. ``itl4=200`` carried one of
them through, so Newton converges there, slowly, but it moved the stops of
other runs and is not in the option set. Weaker drivers for ``P2D``
and phi3, which spread these edges over a few ns, were the change to try next.

Both were made. The comparator was replaced by one whose latch draws its
current from a clocked stage at every common mode (Section 5.6), and the phase
generator was rebuilt with a weak ``P2D`` driver and slow stages behind every
ramp (Section 2.7). A cut-down deck of the new comparator alone, 200 cycles
with ideal windows and a differential input ramped slowly through zero, then
showed the last mechanism. Where the input is a few µV, the latch regenerates
from its metastable point, and a step near its time constant makes the Newton
matrix nearly singular. The iterates that were recorded at such a step
(``reltol=1e-3``, fast, mid-rail) wandered between 2 and 35 V on the latch
nodes for ten iterations, the retry started from there, jumped to 2 kV, and
the gate current of the model returned NaN. At ``reltol=1e-4`` the same deck
finished at slow, tt and fast and at 0.1, 0.5 and 0.9 of VDD (six runs of
200 cycles), and at ``reltol=1e-3`` one of six stopped. Every decision near
zero input carries this risk, so the option set keeps ``reltol=1e-4``.

1.3 Option set
--------------

``signoff/monsil.toml`` and ``signoff/core.toml`` set
``method=gear reltol=1e-4 abstol=1e-10``. Every figure of the README comes
from runs at this set, so it is the reference against which looser sets were
tried.

.. list-table::
   :header-rows: 1

   * - Option
     - Reason
   * - ``method=gear``
     - The trapezoidal rule rang on the gate nodes that PSP adds inside each
       device. With the present comparator, a conversion run at fast and
       r = −0.8 with ``method=trap reltol=1e-3`` stopped at 25.4 µs, after
       node voltages alternated by ±20 mV from one point to the next.
   * - ``reltol=1e-4``
     - At ``reltol=1e-3`` the present comparator flipped after deciding, or
       the run stopped (Sections 1.2 and 5.8). A conversion run at tt and
       r = −0.8 at ``reltol=1e-3``, with the phase generator of that time,
       finished but read +10.5 % of span from wrong decisions. Runs at tt
       (r = −0.8 with larger latch capacitors, and +0.8), at slow (r = −0.8
       and +0.8) and at fast (r = −0.8) stopped between 84 and 662 µs. ``chgtol=1e-15`` did not help (a stop
       at 369 µs), nor did ``itl4=40`` or ``maxord=1`` in the cut-down deck.
   * - ``abstol=1e-10``
     - The supply and pin branch currents are a few pA to nA, and at the
       default of 1 pA their convergence test failed at points where every
       node voltage had converged.

No run at a tighter tolerance than ``reltol=1e-4`` was made, so the error that
this set itself leaves in ``error_pct`` is not measured.

1.4 Latches that flip in simulation
-----------------------------------

The truncation-error check of ngspice weighs a capacitor's charge against a
tolerance that scales with ``reltol`` and never falls below ``chgtol``
(10 fC), so it ignores nodes of a few femtofarads, and a step of tens of
nanoseconds can cross a latch's own clock edge and land in the latch's other
state. START latches lost their state in cycle 1 at tt in this way. Each
latch node of START, the comparator's latch and its slave latch therefore
carries 25 fF of cap_cmim (about 14 fF on ST and STB, with their line load).
At ``reltol=1e-3`` even 25 fF was not enough: one 3.5 ns step flipped the
comparator's latch as its window closed and was accepted (Section 5.8). No
such flip was seen at ``reltol=1e-4``. The phase generator's own bench sets
``chgtol=1e-16`` in its deck.

1.5 Long-channel stacks
-----------------------

A delay stage built as a stack of long PMOS put its inner node at 7.35 V in
one step, because the quasi-static charge split of two long channels in series
pushes charge into a node that only their junctions hold. Slow stages now use
one long device each, never a long stack.

1.6 Duplicate time points in traces
-----------------------------------

Points closer than the printed resolution share one time in a ``wrdata``
trace. The figures script keeps the last row of each shared time and still
refuses a trace whose time runs backwards.

2 Phase generator
=================

2.1 START one cycle early
-------------------------

The START shift register first used latches clocked by the gated clock and its
complement, set by the first high clock. The set signal rose with the clock
edge that closed the first latch, so it raced through and START ended a cycle
early. START now comes from four set-only latches clocked by phi1, phi2, phi1
and the fall of phi1, so each input has settled long before its latch opens.

2.2 START of one cycle left a common-mode error
-----------------------------------------------

With START ending after cycle 0, a conversion run at r = −0.8 began with the
bridge cable still charging, and the Cs bottom plate went to −0.25 V at the
first phi2'. START now covers the forced decisions of cycles 0 and 1 and ends
at the phi1 fall of cycle 1, when the bridge has settled. The row
``start_forces_one`` counts both.

2.3 S5 closed before S2
-----------------------

S2 and S5 first shared phi2, and S5 had a slow gate driver of its own so that
it would close a few ns after S2. With the phase generator's own edges S5
closed first, and in a conversion run at tt both Cs top plates fell to
−0.43 V at the phi2 rise in 34 of 248 cycles. S5 now runs on phi2', which two
slow inverters delay from phi2 on both edges, and phi1 waits for phi2' to fall.
The phase generator bench reads a phi2-to-phi2' lag of at least 6.1 ns at
every corner, and the conversion runs read no top-plate excursion.

2.4 Standby leakage and channel length
--------------------------------------

In this kit a longer NMOS leaks more when off. At ff, 70 C and 1.32 V an NMOS
of W = 0.15 µm leaks 0.29 nA at L = 0.13 µm and 3.3 nA at L = 0.5 µm, because
the threshold falls with length. Logic NMOS are at the minimum length or in a
stack, and logic PMOS at L = 0.3 µm.

2.5 Gate tunnelling in standby
------------------------------

At the fast corner an NMOS in inversion draws about 4.6 nA/µm² of gate current,
and a PMOS about 0.4 nA/µm². Devices that are on in standby are kept small,
and the starved devices of the phi1' ramps are off in standby.

2.6 Threshold-dependent delays
------------------------------

Ramps sensed by a short NMOS tripped near its threshold voltage, so t_d fell
from 142 ns at tt to 59 ns at fast. phi1' is now a ramp that nothing senses,
and its delay is the time the ramp takes to turn the DAC switch on.

2.7 Rebuilt phase generator
---------------------------

The phase generator went from 82 to 56 transistors. Each delay is one long
device charging a small capacitor, the stage that senses it is itself slow,
and only then comes a fast stage. The clock gate is folded into the phi1 and
phi2 gates, and START is two set-only latches instead of four 10-MOS cells.
phi3 is now the comparator's evaluation window (Section 5.7). In a first
version the long NMOS sat at the bottom of the phi1 NAND3 stack, and when EN
rose its channel charge drove the floating node above it to 4.6 V at fast,
the hazard of Section 1.5. It now sits on the output and takes the input that
arrives last. The phase generator bench reads t_nov of 9.6 to 12.7 ns, a
phi2' lag of at least 9.1 ns, t_d of at least 131 ns and a window of 32.8 to
48.3 ns over the three corners (schematic).

3 Filter channel and header
===========================

3.1 DAC-level offset at the fast corner
---------------------------------------

With S3 and S4 at L = 1 µm, leakage through the off switches left an offset of
0.29 mV on the DAC level at fast. They are now L = 0.5 µm, which gives
0.073 mV.

3.2 Header driver leakage
-------------------------

A header driver of 0.5 µm × 0.5 µm pushed the header's standby current to
11.2 nA at fast through gate tunnelling. A minimum-size driver PMOS brought it
to 8.8 nA.

4 Measurements
==============

4.1 Wake-up band at the edge
----------------------------

The first wake-up measurement placed the band at the midpoint of the threshold
bracket. At r = +0.8 the loop's lowest states sit exactly on the lower band
edge, so a change of ``reltol`` moved a state 1 µV outside and the figure read
216 cycles for a settled loop. The band now holds every threshold that the
decisions leave open and three times the scatter of the step fit.

5 Comparator
============

5.1 One latch had no headroom
-----------------------------

The first comparator was one latch with complementary input pairs around a
mid-rail reset. At 1.08 V and 0 C, with the input common mode anywhere from
0.1 to 0.9 of the excitation, one of its stacks always lacked headroom, and
its decisions carried memory of the last one through the reset level. It is
now two StrongARM latches. The NMOS-input latch rests high and decides in the
upper part of the range, and the PMOS-input latch rests low and decides in the
lower part. Each latch reads as undecided at rest, so neither drives the
slave latch until it has tipped.

5.2 Memory in the PMOS latch
----------------------------

With each latch's outputs taken straight into the slave latch, the PMOS latch
repeated its last decision at the middle common mode, because the slave's
gates loaded its two outputs unequally. The outputs now meet in a priority
stage of four NAND gates that rests in the same state after every decision.
The NMOS latch decides wherever it has tipped, and the PMOS latch only where
the NMOS latch rests, so the two can never set and reset the slave together.

5.3 Gating device leakage
-------------------------

The NMOS latch's tail first had L = 0.5 µm, and at fast it leaked 7 to 10 nA
in standby. It is now 0.5 µm × 0.13 µm.

5.4 Random offset
-----------------

The comparator bench reads an offset within ±0.05 mV at every corner with
nominal models, but fixed-seed mismatch samples of the first comparator at tt
had offsets beyond ±8 mV at some common mode, against a share of 9.6 mV. The
comparator was replaced (Section 5.6).

5.5 Input gate current at the fast corner
-----------------------------------------

At ff, 70 C and 1.32 V, each NMOS input device (8 µm × 1 µm) draws about
17 nA of gate current from its C0 at an input common mode of 0.9 of VDD.
Their difference acts as an extra leak of the filter. The conversion run at fast and r = −0.8 fits a pole
of 0.9326 against 0.9666 in the channel bench, and reads +2.5 % of span
against a limit of 2 %. The present comparator leaves its input pairs
unbiased outside a short window (Section 5.7).

5.6 Starved latches and the rail-to-rail comparator
---------------------------------------------------

The two StrongARM latches of Sections 5.1 and 5.2 each put their input pair
in series with their latch. At the ends of the common-mode range one pair is
starved, and its latch creeps near its metastable point for 100 to 200 ns in
every cycle. That was the cause of the whole-circuit stops at tt (Section
1.2). The comparator now has one latch that never depends on the input pair
for its current. An NMOS and a PMOS integrating preamplifier, each with a
starved tail for gain, run side by side. Where only the NMOS pair conducts, a
PMOS pair driven by its outputs carries the decision into the PMOS
preamplifier's outputs, which rise to VDD at every common mode and clock a
StrongARM stage. A NAND latch holds the select. The comparator has 52 MOS
against 70.

A bench of the bare preamplifiers and latch with ideal windows, at slow and
fixed-seed mismatch (16 samples each), read 3σ offsets of 6.6 mV at 0.1 and
9.5 mV at 0.9 of VDD with the first sizes, the transfer pair taking the
largest share. Both tails were then starved (0.3 µm × 2 µm NMOS, 0.5 µm ×
2 µm PMOS), which holds each pair near threshold and raises its gain, and
with smaller transfer and foot devices 8 samples read 3σ of 5.5 and 6.0 mV.
The comparator bench gives the figures of the present netlist.

5.7 Evaluation window and gate current
--------------------------------------

The preamplifiers run only while P3B is high, 33 to 48 ns from the rise of
phi1 over the corners, and between windows the drains and the tail node of
the NMOS pair are precharged to VDD and those of the PMOS pair discharged to
VSS. Neither pair is then inverted for more than about 1 % of a cycle, where
the NMOS pair of the first comparator stayed inverted for the whole of phi1
(Section 5.5). The conversion run at fast and r = −0.8 is the run that shows
the effect on the transfer. The phase generator makes the window as its phi3,
which is therefore no longer inside phi2.

5.8 Latch flipped as the window closed
--------------------------------------

In whole-circuit runs at tt and ``reltol=1e-3`` the master latch decided
correctly and then flipped as P3B fell, and the slave latch took the flipped
state (wrong decisions at −0.8 and +0.8, 10.5 % of span at −0.8). Two causes
were found. The precharge devices of the latch turned on while the feet,
clocked by the PMOS preamplifier's outputs, were still on, so the precharge
fought a decided latch. The precharge now waits for P3 to have emptied those
outputs, through a slow-falling inverter inside the comparator, and lets go
at once when the window opens. The second cause was numerical: one 3.5 ns
step crossed the start of the P3B edge and landed on the latch's other state,
which the step control accepted (Section 1.4). The latch nodes and the
slave's nodes carry 25 fF of cap_cmim, and the option set keeps
``reltol=1e-4``.

5.9 Comparator bench
--------------------

The comparator bench (three copies at 0.1, 0.5 and 0.9 of VDD on C0 through
250 kΩ, phases from sources) finishes at every corner. With nominal models it
reads offsets below 0.01 mV, a resolve time of 6.8, 9.3 and 5.7 ns at tt,
slow and fast, and no DAC overlap, START or output error. It also shows
three faults that are open. The threshold moves with the last decision by
1.0 to 2.5 mV at 0.9 of VDD (hysteresis). The comparator draws 169 nW at tt
against 120 nW in the power budget, and 36 nA in standby at fast against its
10 nA share (Section 6.4). Over 16 fixed-seed samples at slow, the 3σ offset
is 6.0, 4.7 and 14.4 mV at the three common modes. The deck needs a step limit
of 20 ns: at 50 ns a run at fast of an earlier netlist stopped at the start
of a window.

5.10 Random offset at the top of the common-mode range
------------------------------------------------------

The comparator bench over 16 fixed-seed samples at slow read +1.6 mV mean and
14.4 mV 3σ at 0.9 of VDD (samples from −12.8 to +16.0 mV), against 9.6 mV with
the systematic part (finding C1). That run had the single-device latch feet
and a window of 80 ns at slow, where the phase generator makes 48 ns. With
the stacked feet and the phase generator's window, 15 samples in CI of commit
e562412 read +1.2 mV mean and 13.1 mV 3σ (−7.25 to +8.0 mV), and 0.1 and 0.5
of VDD read 5.0 and 4.8 mV 3σ (Section 5.11 gives the sixteenth). At this
common mode only the NMOS preamplifier and the transfer pair carry the
signal. The long transfer devices (2 µm × 1 µm) turn on only when dna and dnb
have nearly reached the tail, where the NMOS pair has lost its gain, so their
own mismatch reaches the input with a gain above one. The change under trial
is a shorter, wider transfer pair (4 µm × 0.5 µm, for a lower threshold at the
same area) and a longer, narrower NMOS tail, which keeps the pair saturated as
its drains fall. With a 0.15 µm × 10 µm tail, one of 16 samples at slow
stopped with "timestep too small". With a 0.15 µm × 6 µm tail, a copy of the
comparator bench outside the project finished all 16 samples at slow, with
mean and 3σ of −0.47 and 4.83 mV, −0.14 and 3.31 mV, and +0.53 and 7.12 mV
at 0.1, 0.5 and 0.9 of VDD (samples at 0.9 from −2.75 to +6 mV), a resolve
time of 16.4 to 17.3 ns and about 105 nW. Threshold shifts on one device at
a time, scaled by the kit's mismatch constants, put 3.5 mV σ of the 4.3 mV
at 0.9 of VDD in the transfer pair before the change and 1.2 mV of 2.3 mV
after it. It is not in the design yet, because the drawn core, the
conversion runs and CI have not been run on it, so the rows stay open. The
two earlier sizings of Section 5.6 are the first two attempts, and this is
the third.

5.11 Comparator bench stop under mismatch
-----------------------------------------

In CI of commit e562412, sample 3 of the 16 fixed-seed samples of the
comparator bench at slow stopped with "timestep too small" at 380.9 µs, on
``xcopy1.p1d``, the phi1' ramp of the copy at 0.1 of VDD, a few ns before the
clock rise of cycle 97. The other 15 samples finished. That netlist was the
first with the stacked latch feet, and the bench then had the window and
phi1' delay of the phase generator (48.3 and 234 ns at slow) in place of 80
and 200 ns. The cause is not found yet, so the three offset rows stand in
``signoff/pending`` with the figures of the 15 samples.

6 Whole circuit
===============

6.1 DAC enables high together
-----------------------------

In the first whole-circuit run both DAC enables of a channel were above VDD/2
at three instants, because slave latches passed a late decision onto enables
that phi1' had already opened. The DAC enables are now steered from the select
and its own inverse by transmission gates, which pass the phi1' ramp to one
pair and hold the other pair off, so the two can't be high together. The
conversion runs read no overlap and no second rise in a cycle.

6.2 Top plate beyond the rails at slow and r = +0.8
---------------------------------------------------

The conversion run at slow and r = +0.8 of the second netlist finished with
−1 % of span, but both Cs top plates left the rails by up to 455 mV in 12
cycles next to the decisions of 0, and the select lay between 10 and 90 % of
VDD at 24 phi1' falls. At that ratio the input common mode is 0.1 of VDD,
where the NMOS latch of that comparator was starved and regenerated slowly
(Section 1.2). The cause was not confirmed before that comparator was
replaced. With the present comparator and phase generator, every conversion
run of the sign-off set reads 0 mV of top-plate excursion and no unsettled
select (extracted core, runs of 21 December).

6.3 Offset at the top of the common-mode range
----------------------------------------------

With the first drawn core, the conversion runs at r = −0.8 read +3.5 % of span
at tt and fast and +4.0 % at slow, and the loop's decision threshold sat at
−47 to −49 mV, where r = 0 and +0.8 bracketed it within −8 and −20 mV. At that
ratio the input common mode is 0.9 of the excitation, where only the NMOS
preamplifier conducts and the transfer pair carries its decision into the
PMOS preamplifier's outputs. That path is slow and its differential signal
small, so a charge put on one side of a pair as the window opens acts as an
offset. The same runs with the schematic core (tt and fast) read +1.0 % with
the threshold at +0.5 and +1.0 mV.

The drawing loaded the matched nodes unequally, in total (dna 10.3 against
dnb 11.3 fF, dpa 11.4 against dpb 10.2 fF, oa 15.0 against ob 20.7 fF) and in
their coupling to the nets that switch as the window opens (dpa 2.78 fF to P3
against 0.02 fF for dpb, oa 3.57 fF to P3B against 0.03 fF for ob). Three runs
at tt and r = −0.8 placed the cause.

.. list-table::
   :header-rows: 1

   * - Core in the run
     - Error (% of span)
     - Threshold (mV)
   * - extracted, first drawing
     - +3.5
     - −49.3
   * - extracted, with capacitors added to equal the totals of each pair and
       the P3B coupling of oa and ob
     - +3.0
     - −40.4
   * - extracted, with capacitors added to make every coupling of dna, dnb,
       dpa, dpb, xa, xb, oa and ob mirror-equal (61 capacitors, 31.7 fF)
     - +1.0
     - +0.4
   * - extracted, comparator redrawn mirror-symmetric
     - +1.0
     - +0.3

The first two rows put most of the offset in the couplings to the switching
nets rather than in the totals. The comparator is now drawn with the two
halves of every row as mirror images, a and b swapped, each input pair as a
cross-coupled quad over two rows, the tails, the P3 inverter and the DAC
steering outside every matched net, and every net near a pair either on both
sides or with a mirrored partner. Every pair then matches within 0.14 fF in
total and 0.2 fF in each coupling to P3, P3B, p3d, STB, VP, VN, Y and YB
(``signoff extract``). The capacitors of the what-if rows were added to a
copy of the extracted netlist outside the project and were never part of the
design.

6.4 Standby current of the comparator
-------------------------------------

The standby run at fast of the first drawn core read 55.4 nA against 50 nA,
where the previous comparator gave 29.9 nA in total. An operating point of the
comparator alone at fast with EN low put 14.8 nA through each latch foot, xia
and xib (2 µm × 1 µm, off), whose drains the precharge holds at VDD between
windows. In this kit a long NMOS leaks more than a short one at this bias
(2 µm × 0.13 µm leaks 2.5 nA). Each foot is now two 2 µm × 0.5 µm devices in
series, with the gate area of the single device for offset, and the stack
leaks 4.3 nA. The comparator alone then draws 15.1 nA at rest, against
36.0 nA before (operating points at fast, schematic).
