..
   design_review.rst   review findings and the runs that cover them

==============================
monsil design review findings
==============================

1 Findings
==========

The plan of the modulator was reviewed before design work, and a second
reading added three cases. Each row below gives the failing case, its
severity, the fix and the test or run that covers it. Rows W1 to W8 come from
the review of the first cut of the whole circuit. The rows named in
the last column are rows of ``signoff/monsil.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Wake-up taken as the state's minimum-to-maximum range over cycles 148
       to 247 reads about 148 cycles, because the leaky loop approaches its
       periodic pattern with a 31-cycle time constant.
     - fatal
     - Wake-up is the last cycle outside the loop's invariant band, from
       p θ + L to p θ + U, with the pole and both steps fitted to the
       sampled state.
     - ``tests/test_measure.py`` (zero preset reads at most 3 cycles, a trace
       that last leaves the band at cycle 60 reads 61, unequal steps are not
       swapped, inverted or garbled input fails); row ``wake_up`` at
       r = −0.8, 0 and +0.8 at every corner.
   * - R2
     - The DAC high level taken from the header's drain carries the drop of
       100 Ω of force line at 119 µA, which compresses the transfer by 0.36 %
       of span at +80 %.
     - serious
     - A separate bridge-top sense input BTS feeds S3 only. BT stays the force
       line.
     - Rows ``transfer_error`` (100 Ω force line) and ``force_line_error``
       (1 kΩ) at r = +0.8.
   * - R3
     - About 40 whole-circuit runs of 1 ms fill six waves on eight cores, and
       a deck without a maximum step runs ten times longer.
     - serious
     - Every deck sets a maximum step of 40 ns, and every conversion and
       standby run prints its CPU seconds.
     - ``cpu_s`` of every conversion and standby run. A conversion run takes
       17 to 20 minutes of CPU in CI of commit e562412, against an aim of
       about 4
       (finding W1, design notes, Section 1.1).
   * - R4
     - During START both filter states are equal, so a free decision would be
       an exact tie, and a metastable select would half-enable both DAC
       switches and short BTS to BB.
     - serious
     - START forces the select to 1 and ends at the falling clock edge of
       cycle 1, before its phi2.
     - Rows ``start_forces_one`` and ``select_settled`` (select and its
       complement outside 10 to 90 % of VDD at every phi1' fall from cycle 0)
       at r = 0 at every corner.
   * - R5
     - A standby deck that starts with EN low never writes the latches, which
       can then rest at mid-rail and draw microamperes at the fast corner.
     - serious
     - Every latch takes a fixed state with EN low. The standby deck runs ten
       active cycles and drops EN in each of phi1, phi1', phi2 and phi3.
     - Rows ``standby_current`` (worst of the four drops) and
       ``standby_midrail`` at the fast corner.
   * - R6
     - Decimator flip-flops clocked while EN is low draw about 0.5 µW.
     - serious
     - The decimator clock is gated by EN through the kit's clock gate.
     - Open: the decimator is not built yet, and the case is listed in
       ``signoff/pending``.
   * - R7
     - At the rise of phi1' the Cs bottom plate steps by up to 0.9 of the
       excitation while only S1 holds the top plate, which can leave the
       rails and turn S2 on.
     - serious
     - S3 and S4 are long and narrow, and their enables follow the phi1'
       ramp, so the top plate stays inside the rails. S1 has about twelve
       times their conductance.
     - Channel bench (``top_min_v`` and ``top_max_v`` at every corner); row
       ``top_plate_in_rails`` (both channels, whole run) at r = −0.8, 0 and
       +0.8 at every corner.
   * - R8
     - Slave latches transparent on phi1' let the old and new DAC enables
       overlap while the select crosses.
     - serious
     - The slave latch takes the decision in the comparator's evaluation
       window at the start of phi1 and holds it until the next window. The
       select and its own inverse steer the phi1' ramp onto
       one pair of enables through transmission gates and hold the other pair
       off, so both can't be high together.
     - Rows ``dac_enables_exclusive`` and ``dac_enables_once`` at r = −0.8, 0
       and +0.8 at every corner.
   * - R9
     - A decimator that samples the bitstream at the rising clock edge takes
       each decision one cycle late.
     - minor
     - The decimator takes decision k at the falling clock edge of cycle k.
     - Open: the decimator is not built yet. The conversion bench already
       takes decision k at that edge.
   * - C1
     - Random comparator offset is budgeted apart from the 0.45 % share of
       span left for compressing sources. At 1.08 V and r = +0.8 a threshold
       24.6 mV high gives 7 ones in 8 and an error of −2.5 % of span, and
       mismatch is run only at r = 0, where the dead zone hides it.
     - serious
     - The comparator must hold its random 3-sigma plus systematic offset
       within 9.6 mV. The comparator bench at slow over 16 fixed-seed samples
       reads a 3σ offset of 6.0, 4.7 and 14.4 mV at 0.1, 0.5 and 0.9 of
       VDD (schematic), so the upper common mode is open (design notes,
       Section 5.10). The first drawn core added about 48 mV there, and the
       redrawn, mirror-symmetric core adds none that the conversion runs can
       see (Section 6.3).
     - Mismatch runs at r = −0.8 and +0.8 (``make fullscale``) are not run
       yet and are listed in ``signoff/pending`` (``full_scale_mismatch``).
   * - C2
     - At r = 0 the late pattern only alternates, so the pole and both steps
       can't all be fitted from cycles 148 to 247, and the band is arbitrary.
     - serious
     - The pole is fitted from cycle 8 on, where the decaying approach from
       the preset determines it, and the steps are refitted over cycles 148
       to 247 with the pole fixed. The threshold is only bracketed by the
       decisions, so the band is widened to hold the whole bracket.
     - ``tests/test_measure.py`` (pole recovered from an alternating trace,
       band holds the true band and no more than the dead zone adds).
   * - C3
     - At the rise of phi2 the input switch S5 pulls chanN's bottom plate down
       by up to 1.19 V while only S2 holds the top plate, which dips below VSS
       and turns S1 on.
     - serious
     - S5 runs on phi2', which the phase generator delays from phi2 on both
       edges (finding W2).
     - Channel bench (top plate within the rails at tt, slow and fast, at
       inputs of 0.1 and 0.9 of VDD); row ``top_plate_in_rails`` covers every
       phase of the whole run in both channels.
   * - W1
     - No whole-circuit conversion run finished in CI. Runs stopped with
       "timestep too small" at a cycle that moved with every change of
       netlist or options.
     - fatal
     - phi1' became a pair of ramps that only drive switch gates, and every
       stage that senses a slow ramp has a slow edge of its own. The starved
       comparator latches that regenerated slowly were replaced by one latch
       that always has full drive (design notes, Section 5.6), and the phase
       generator went from 82 to 56 transistors. The option set stays at
       ``reltol=1e-4``, because looser sets gave wrong decisions or stops
       (Sections 1.2 and 1.3). Open: a run takes 11 to 15 minutes of CPU
       outside CI and 17 to 20 in CI, against an aim of about 4.
     - Every conversion run of ``signoff/monsil.toml`` finishes, with
       ``cpu_s`` (README, Section 1).
   * - W2
     - Both Cs top plates fell to −0.43 V at the phi2 rise, because S5 closed
       before S2.
     - serious
     - S5 runs on phi2', delayed from phi2 on both edges, and phi1 waits for
       phi2' to fall.
     - Phase generator bench (least phi2-to-phi2' lag 9.1 ns at fast, both
       edges); row ``top_plate_in_rails`` at three ratios and three corners
       (0 mV).
   * - W3
     - Both DAC enables of a channel were above VDD/2 at three instants.
     - serious
     - Enables steered by transmission gates from the select and its own
       inverse, exclusive by construction (finding R8).
     - Rows ``dac_enables_exclusive`` and ``dac_enables_once`` at three
       ratios and three corners (0 and 0).
   * - W4
     - The fitted pole read 0.9925 against 30/31.
     - serious
     - The conversion bench prints its fitted pole, and after the conversion
       it runs the channel bench's own pair of channels with the comparator
       cell on their C0, at the common mode that the loop put on the
       comparator, and prints the difference of the two poles. The channel
       bench prints the pole of that pair at 0.1, 0.5 and 0.9 of VDD at every
       corner (0.9633 at fast and 0.9 of VDD, where the gate current leaks
       C0).
     - Row ``pole_match`` at r = −0.8 and +0.8 at every corner. Runs of the
       final netlist outside CI: +0.0004 at tt and r = +0.8, +0.0003 at slow
       and +0.0001 at fast at r = −0.8.
   * - W5
     - Mismatch samples put the comparator's offset beyond ±8 mV.
     - serious
     - The comparator was replaced, with its input pairs, transfer pair and
       latch sized for matching (design notes, Section 5.6). Open at 0.9 of
       VDD (Section 5.10).
     - Rows ``comparator_offset_low``, ``_mid`` and ``_high`` (16 fixed-seed
       samples at slow). In CI of commit e562412 one sample stopped (design
       notes, Section 5.11), and the other 15 read mean and 3σ of −0.5 and
       5.0 mV, −0.1 and 4.8 mV, and +1.2 and 13.1 mV at 0.1, 0.5 and 0.9 of
       VDD. All three rows are in ``signoff/pending``.
   * - W6
     - 25 fF latch capacitors in the phase generator.
     - minor
     - Kept, each with a comment that says what it is for, and the phase
       generator's deck sets its own ``chgtol`` (design notes, Section 1.4).
     - Design note; phase generator bench.
   * - W7
     - Gate current of the comparator's NMOS input devices leaks C0 at the
       fast corner.
     - fatal
     - The input pairs rest with their drains and tail at the rail that their
       gates can't invert, and conduct only in a window of 33 to 48 ns
       (design notes, Section 5.7).
     - Row ``transfer_error`` at r = −0.8 at fast: +1.0 % of span with the
       redrawn core, the same as at tt and slow, with a fitted pole of 0.9639
       against 0.9675 at tt (run of the final netlist outside CI, extracted
       core).
   * - W8
     - An agreement bench of five transistor runs in series exceeds the time
       limit of one run.
     - serious
     - The locked row ``model_agreement`` runs at five ratios, one
       transistor run and its model run each.
     - Open: the model is not built, and the row is listed in
       ``signoff/pending``.
