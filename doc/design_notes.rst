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
about 242, and a conversion run took 25 to 40 minutes of CPU. The present
netlist has 179 transistors, and a conversion run at tt and r = 0 takes
1468 s of CPU (``reltol=1e-4``, ``abstol=1e-10``, 40 ns maximum step). That
run accepted 522 time points a cycle at about 11.6 ms each. Of these, about
200 fall in the 50 ns after the clock fall and 186 in the 50 ns after the
clock rise, where the phase edges, the comparator decision and the ramp
returns sit. The 40 ns step limit alone gives 98 points a cycle.

A 20-cycle run at tt gave these relative costs.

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

The looser tolerance saves only a third of the CPU, because each point then
takes more Newton iterations, and it does not finish (Section 1.2). The aim of
about 4 minutes a run at tt needs fewer transistors and fewer time points at
the edges, and is open.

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
and phi3, which spread these edges over a few ns, are the change to try next.
Both are open.

1.3 Option set
--------------

``signoff/monsil.toml`` sets ``method=gear reltol=1e-4 abstol=1e-10``.

.. list-table::
   :header-rows: 1

   * - Option
     - Reason
   * - ``method=gear``
     - The trapezoidal rule rang on the gate nodes that PSP adds inside each
       device, and these rings held the step at tens of ps.
   * - ``reltol=1e-4``
     - At ``reltol=1e-3`` (with ``itl4=200``), conversion runs at tt (r = 0
       and −0.8) and slow (r = −0.8) stopped at 234, 186 and 59 µs.
   * - ``abstol=1e-10``
     - The supply and pin branch currents are a few pA to nA, and at the
       default of 1 pA their convergence test failed at points where every
       node voltage had converged.

At tt and r = 0, runs with ``itl4=10`` and ``itl4=200`` read the same figures
(error 0 % of span, 100 ones, pole 0.9657, 511.6 nW), with 129515 and 129526
time points. The comparison against a tighter run (``reltol=1e-5``) of the
same case is not made yet.

1.4 Latches that flip in simulation
-----------------------------------

With ngspice's default charge tolerance (10 fC), the truncation-error check
ignores nodes of a few femtofarads, so a step of tens of nanoseconds can cross
a latch's own clock edge, and with no voltage limiting the latch can settle in
its other state. START latches lost their state in cycle 1 at tt. Each latch
node of the START chain and the comparator's slave latch now carries 25 fF of
cap_cmim, which lifts its charge above the tolerance. They cost area and no
standby current. The phase generator's own bench keeps ``chgtol=1e-16``.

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
had offsets beyond ±8 mV at some common mode, against a share of 9.6 mV. This
is open, and listed in ``signoff/pending``.

5.5 Input gate current at the fast corner
-----------------------------------------

At ff, 70 C and 1.32 V, each NMOS input device (8 µm × 1 µm) draws about
17 nA of gate current from its C0 at an input common mode of 0.9 of VDD.
Their difference acts as an extra leak of the filter. The conversion run at fast and r = −0.8 fits a pole
of 0.9326 against 0.9666 in the channel bench, and reads +2.5 % of span
against a limit of 2 %. This is open, and listed in ``signoff/pending``.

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

The conversion run at slow and r = +0.8 (``signoff run`` in CI, schematic)
finishes with −1 % of span, but both Cs top plates leave the rails by up to
455 mV in 12 cycles next to the decisions of 0, and the select lies between
10 and 90 % of VDD at 24 phi1' falls. At that ratio the input common mode is
0.1 of VDD, where the NMOS latch is starved and regenerates slowly
(Section 1.2), which may move the select late. The cause is not confirmed and
no fix is made yet. The row ``top_plate_in_rails`` stays pending with it.
