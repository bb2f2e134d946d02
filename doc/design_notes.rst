..
   design_notes.rst   design failures met, with cause and fix

=====================
monsil design notes
=====================

1 Simulation
============

1.1 Whole-circuit run time
--------------------------

The first phase generator had 168 transistors. With it the whole modulator ran
at about 8 Newton iterations per time point and 3.4 ms per iteration, 22 s of
CPU for the first 14 µs at tt, against 3 s with the phases taken from plain
sources. A 248-cycle run with plain-source phases took 275 s. The phase
generator was rewritten with 98 transistors and static gates, which brought
the first 14 µs to 14.5 s. The two blocks together still cost more than the
sum of their parts, because every time point of either evaluates both, and a
whole conversion run takes 25 to 40 minutes of CPU. CI can't hold the 26
conversion runs of the sign-off configuration, so the bench is held to
10 minutes there and its rows stay pending. This is the largest open item of
the design.

1.2 "Timestep too small" in whole-circuit runs
----------------------------------------------

Whole-circuit runs stop with "timestep too small" at a different cycle in
each run, between 39 µs and 730 µs, with the trouble reported at CLK, EN or
P1. The parts run clean on their own: the phase generator alone ran 1 ms at
tt with the same CLK and EN drive, and the channels, comparator and header ran
a whole 1 ms with plain-source phases. Only the combination fails. Raising
``itl4`` to 40 made the failures come earlier, a shunt of 1e12 Ω to every node
did not help, plain capacitors in place of the phase generator's cap_cmim did
not help, and 0.5 pF on the CLK and EN pins moved the stop from 39 µs to
184 µs at ``reltol=1e-3``. With ``reltol=1e-4`` and a 40 ns maximum step the
standby bench runs clean, while conversion runs at tt stopped at 39 µs (40 ns
step) and at 730 µs (50 ns step). The cause is not found.

1.3 Latches that flip in simulation
-----------------------------------

With ngspice's default charge tolerance (10 fC), the truncation-error check
ignores nodes of a few femtofarads, so a step of tens of nanoseconds can cross
a latch's own clock edge. The PSP model gets no voltage limiting in Newton, and
the latch then settles in the wrong state. START latches lost their state in
cycle 1 at tt. Each latch and set-reset node of the phase generator now carries
25 fF of cap_cmim, which lifts its charge above the tolerance, and the
whole-circuit decks run at the default tolerance. The phase generator's own
bench keeps ``chgtol=1e-16`` so that its edge timing is exact.

1.4 Duplicate time points in traces
-----------------------------------

Points closer than the printed resolution share one time in a ``wrdata``
trace. The figures script first refused such traces as not increasing in time.
It now keeps the last row of each shared time and still refuses a trace whose
time runs backwards.

2 Phase generator
=================

2.1 START one cycle early
-------------------------

The START shift register first used latches clocked by the gated clock and its
complement, set by the first high clock. The set signal rose with the clock
edge that closed the first latch, so it raced through and START ended a cycle
early. The set now comes from phi1' of cycle 0, the first two latches open on
the non-overlapping phi2 and phi1, and only the last opens on the clock fall of
cycle 1, long after its input has settled.

2.2 Standby leakage and channel length
--------------------------------------

In this kit a longer NMOS leaks more when off: at ff, 70 C and 1.32 V an NMOS
of W = 0.15 µm leaks 0.29 nA at L = 0.13 µm and 3.3 nA at L = 0.5 µm, because
the threshold falls with length. Logic NMOS sized at L = 0.2 to 0.3 µm put the
rewritten phase generator at 61 nA in standby. Logic NMOS are now at the
minimum length and PMOS at L = 0.3 µm, which gave 21 nA.

2.3 Gate tunnelling in standby
------------------------------

At the fast corner an NMOS in inversion draws about 4.6 nA/µm² of gate current,
and a PMOS about 0.4 nA/µm². Long starved devices with their gates held on drew
about 11 nA each in the first phase generator. Devices that are on in standby
are kept small, and the starved devices of the delay ramps are off in standby.

2.4 Threshold-dependent delays
------------------------------

Ramps sensed by a short NMOS tripped near its threshold voltage, so t_d fell
from 142 ns at tt to 59 ns at fast. Every ramp is now sensed by a long-channel
inverter that trips near mid-supply.

3 Filter channel and header
===========================

3.1 phi2 was not bottom-plate sampled
-------------------------------------

S2 and S5 shared phi2, so the signal-dependent charge of S5 landed on C0. S5
now has its own slow gate driver, so it closes a few ns after S2 and opens
after it. The differential error per cycle at fast fell from −118 µV to
−70 µV in the channel bench.

3.2 DAC-level offset at the fast corner
---------------------------------------

With S3 and S4 at L = 1 µm, leakage through the off switches left an offset of
0.29 mV on the DAC level at fast. They are now L = 0.5 µm, which gives
0.073 mV.

3.3 Header driver leakage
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

5.1 Reset level followed the common mode
----------------------------------------

Shorting the latch outputs on phi3 left them near 0.9 V at the low input common
mode and near 0.17 V at the high one, because the input device channels shared
their charge with the outputs. Gating devices on each side between the input
devices and the latch fixed it, and the reset level is now about VDD/2.

5.2 Decisions with memory
-------------------------

The decisions alternated with about ±3 mV of memory, because the slave gates
loaded the master differently after each decision. The master outputs now
reach the slaves through gated buffers that rest the same way every cycle, and
the latch source nodes are shorted on phi3.

5.3 Kickback at the low common mode
-----------------------------------

The input drains of the two sides ended each decision at different levels,
which kicked back 0.4 mV onto the C0 plates at the low common mode. Clamp
devices now take both drains to their rails, and the kickback is about
0.02 mV.

5.4 Random offset
-----------------

The comparator bench reads an offset within ±0.05 mV at every corner with
nominal models, but about five fixed-seed mismatch samples at tt each had at
least one common mode with an offset beyond ±8 mV. The latch pair and the
minimum-length gating devices reach the input with a gain of one or more. A
longer gating device and latch cut one sample from −21 mV to −7.5 mV at the
cost of 128 nW. This is open, and it is the subject of the second review's
first case.

5.5 Input gate current at the fast corner
-----------------------------------------

At ff, 70 C and an input common mode of 0.9 VDD, each 8 µm × 1 µm NMOS input
device draws about 18 nA of gate current from its C0 plate (2 nA at tt). Equal
currents only shift the common mode, but their difference acts as an extra
leak of the filter. This is open until the whole circuit runs at the fast
corner.

6 Whole circuit
===============

6.1 Top plate below VSS at the rise of phi2
-------------------------------------------

One whole-circuit run at tt and r = 0 finished outside CI, with 0.5 pF added on
the CLK and EN pins of a copy of the conversion bench and ``reltol=1e-4``
(2475 s of CPU). It read a transfer error of 0 % of span, a wake-up of 0 cycles
and 389 nW of active power, but both Cs top plates fell to −0.43 V about 180 ns
after the clock fall, at the rise of phi2, in 34 of 248 cycles, and the fitted
pole was 0.9925 against 30/31. The channel bench, with its 5 ns phase edges,
kept the top plate inside the rails, so S5 still closes too early against S2
with the phase generator's own edges. The run also saw both DAC enables above
VDD/2 at three instants. Both are open and covered by the rows
``top_plate_in_rails`` and ``dac_enables_exclusive``.
