..
   verification.rst   crossing corners and full scale under mismatch

==========================
monsil verification runs
==========================

These runs lie outside CI. Each names the command that made it, and each is a
simulation with ngspice 45 on one thread.

1 Crossing corners
==================

``make crossings`` runs each block bench once at the three crossing corners
of ``verify/crossings.toml``, with the schematics of the blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ``ss_cold_bcs``
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ``ff_hot_wcs``
     - ff
     - 1.08 V
     - 70 C
     - wcs
   * - ``ss_hot``
     - ss
     - 1.08 V
     - 70 C
     - typical

Every block works at every crossing corner. The table below sets the main
figures beside those of the nominal corners from the same benches (runs of
21 December on the netlists of commit e562412, ``signoff sim`` at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot
   * - header drop with EN high (%)
     - 1.37
     - 1.58
     - 1.23
     - 1.58
     - 1.49
     - 1.81
   * - header leakage with EN low (nA)
     - 0.22
     - 0.01
     - 8.77
     - 0.01
     - 8.36
     - 0.43
   * - least non-overlap of phi1 and phi2 (ns)
     - 10.5
     - 12.7
     - 9.6
     - 11.4
     - 13.2
     - 14.8
   * - least phi2-to-phi2' lag (ns)
     - 11.4
     - 16.9
     - 9.1
     - 14.7
     - 13.2
     - 19.0
   * - phi1' delay t_d, longest (ns)
     - 163
     - 234
     - 131
     - 195
     - 201
     - 267
   * - evaluation window (ns)
     - 36.5
     - 48.3
     - 32.8
     - 41.7
     - 45.8
     - 58.1
   * - comparator resolve time (ns)
     -
     -
     -
     - 9.3
     - 8.1
     - 10.7
   * - comparator hysteresis at 0.9 of VDD (mV)
     -
     -
     -
     - 1.0
     - 2.0
     - 2.0
   * - comparator power (nW)
     -
     -
     -
     - 119
     - 157
     - 122
   * - channel pole, plain load
     - 0.9672
     - 0.9673
     - 0.9671
     - 0.9672
     - 0.9673
     - 0.9672
   * - channel pole, comparator on C0 at 0.9 of VDD
     - 0.9672
     - 0.9674
     - 0.9633
     - 0.9673
     - 0.9623
     - 0.9673

The phase generator makes every pulse in every cycle at each crossing corner,
with no runt, and START is one pulse. The comparator shows no start,
decision or output error and no DAC overlap, and its nominal offset stays
below 0.01 mV. The channel's top plate stays inside the rails. At ff_hot_wcs
the comparator on C0 at 0.9 of VDD lowers the channel pole to 0.9623, below
the 0.9633 of the fast corner, and the whole circuit was not run there, so the
transfer error at that corner is not known. The nominal channel figures come
from runs with the comparator as it was before its latch feet were stacked.
The nominal comparator figures are left out, because those runs assumed other
window lengths.

2 Full scale under mismatch
===========================

``make fullscale`` runs the conversion bench at slow and r = −0.8 and +0.8,
over 16 fixed-seed mismatch samples each, on the extracted core of commit
e562412. Only part of it ran. At r = −0.8 the nominal run and samples 1 to
7 were stopped by the bench's 45-minute limit, because they shared the
machine with a CI run, sample 16 was stopped before it finished, and r = +0.8
was not run. The eight samples that finished all hold 2 % of span.

.. list-table::
   :header-rows: 1

   * - Sample at r = −0.8
     - Error (% of span)
     - Threshold (mV)
     - Loop pole less channel pole
     - CPU (s)
   * - 8
     - +1.0
     - +0.26
     - +0.00026
     - 1144
   * - 9
     - +1.0
     - −1.63
     - +0.00029
     - 1146
   * - 10
     - +1.0
     - +3.54
     - +0.00028
     - 1123
   * - 11
     - +1.0
     - −3.28
     - +0.00031
     - 1144
   * - 12
     - +1.0
     - +3.60
     - +0.00009
     - 1138
   * - 13
     - +1.0
     - −2.51
     - +0.00019
     - 1141
   * - 14
     - +1.0
     - +6.48
     - +0.00022
     - 1126
   * - 15
     - +1.0
     - −1.18
     - +0.00010
     - 1125

The error is quantised by the 200 decisions that it counts, one decision
being 0.5 % of span, so the thresholds that the samples spread over (−3.3 to
+6.5 mV) all give the same count. ``full_scale_mismatch`` stays in
``signoff/pending`` until both ratios have run in full.
