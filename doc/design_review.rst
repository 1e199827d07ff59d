.. ==========================================================================
.. design_review.rst     failing cases found in the plan
.. ==========================================================================

Design review
=============

1 Findings
----------

Before any design work the plan was worked through concrete cases with only
the requirements and the plan at hand. Each finding below is a failing case
found that way, with the fix that the design now carries and the run that
covers it. S1 and S2 came from a second pass over the plan, D1 to D8 from a
review of the stage as built on the schematic at its four corners, and E1 and
E3 from a review of the plan to draw the rest of the stage. No limit was
eased for any of them. The table lists the findings in order (severity:
blocking means a specification row fails as planned, margin means a row
holds only without its reserve).

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ladder draws 34 to 125 uA through the 20 ohm DAC references, so
       the DAC applies 795 mV and a code of 3 is off by 0.26 to 0.94% FS.
     - blocking
     - The ladder has its own pins vrefp_adc and vrefn_adc. Its tap shift of
       2 to 3 mV is carried in the comparator offset.
     - step and stair at every corner
   * - R2
     - A 937.5 kHz full-scale sine moves 4.7 mV/ns, and the real sampling
       instant lies 0.25 to 0.35 ns after the pin edge, which alone is 0.3 to
       0.4% FS.
     - blocking
     - One aperture delay in 0 to 2 ns is fitted for the whole record and
       printed. Everything else stays in the error.
     - sine, and the aperture test of the residue measurement
   * - R3
     - With CL/Cc of 2.5 and 96 uA in the second stage, the output slews at
       (I2 - I_tail/2)/CL, so the boosted case is slower than the nominal one.
     - blocking
     - I2 >= (I_tail,boost/2)(1 + CL/Cc) in the slew state. The model takes
       each state's slew rate from a transistor run.
     - speedup, model bench at every corner
   * - R4
     - Boosting the tail and folding sources alone leaves 20 uA of
       common-mode surplus per side or starves the slewing side's cascode.
     - blocking
     - Tail, folding sources and bottom sinks scale by one factor from one
       switched reference.
     - cmloop, cm_excursion_mv of step
   * - R5
     - A pulse cell driven by a sharp edge runs about 12% faster than the
       replica cells driven by starved ramps, so the pulse is 9.5% short.
     - margin
     - The pulse ends at tap k of the replica chain itself, every tap
       loaded alike.
     - calib at every corner and over 10 mismatch samples
   * - R6
     - A transmission gate passing 0.9 V at ss_cold and 1.7 V has both
       devices near or below threshold.
     - blocking
     - Every switch between 0.6 and 1.2 V is bootstrapped or is shown by an
       on-resistance sweep at ss_cold to meet its budget.
     - switch at every corner, with the project's own bound
   * - R7
     - Without an output reset the amplifier carries the previous residue
       into the next amplify phase, and a -0.8 V then +0.8 V pair needs
       48 ns.
     - blocking
     - The outputs are shorted together in phi1. The step bench converts
       -FS then +FS.
     - step at every corner
   * - R8
     - Raising the tail 50% and the second stage 60% moves p2/wc by 1.61
       between states, more than the phase-margin window spans.
     - margin
     - Slew state 55 deg or more at ff_cold, r1*r2 at most 1.4, Rz at least
       1/gm2 at nominal current.
     - loop at every corner
   * - R9
     - A bias that just meets the residue row leaves nothing for the
       extracted layout: 3% more settling time constant gives 0.17% FS.
     - margin
     - The schematic reaches 0.10% FS or less at ss_hot and settles by
       40 ns. The error split is computed at the 74 dB floor.
     - step at every corner with the extracted amplifier
   * - R10
     - The search ends one step short, and a part calibrated at -40 C and
       run at 85 C is 18% short.
     - margin
     - A nearest-code final step, and tracking by one code after cal_done.
     - calib, and the cold-then-hot run (make cold-then-hot)
   * - R11
     - A slow-ramp offset bench takes 126 to 252 CPU minutes for 20 samples.
     - blocking
     - Bisection of each trip point inside one run, 8 decisions a
       comparator. The input is stepped with alter, because a reset re-expands
       every kit device and cost 100 to 140 s a run.
     - CPU time of each landing
   * - R12
     - kT/C at the residue is 0.025% FS rms at 85 C, so the 0.05% agreement
       limit is only two sigma of a noise the transient does not have.
     - margin
     - The agreement step runs without kT/C, mismatch and offset. The SNDR
       run keeps them.
     - model bench at every corner
   * - S1
     - The phi1 output short leaves the first-stage outputs free, so each
       Miller capacitor keeps the previous residue (ro1 decays it over about
       350 ns) and the next slew doubles to about 16 ns. Amplifier offset
       also integrates on these nodes during phi1.
     - blocking
     - The first-stage outputs are shorted together in phi1 as well, so both
       ends of each Miller capacitor are equalised.
     - step and speedup at every corner
   * - S2
     - If a reset drew the mismatch anew, each offset figure would mix up to
       eight circuits, and a 45 mV comparator could be reported under 25 mV.
     - blocking
     - The offset search steps the input with alter, which keeps the drawn
       devices, and never resets. After one reset it repeats the last two
       decisions and counts those that change, which must be none.
     - offset_repeat row over 20 samples at every corner
   * - D1
     - The amplifier offset is never stored and the residue rows run the
       symmetric schematic only. Three mismatch seeds at tt moved each pair
       of residues together by up to 12.3 mV (0.77% FS).
     - serious
     - The residue rows stay on the nominal circuit, because a static
       offset is common to every code and the redundancy carries it. A
       mismatch bench prints the offset-free error and the residue offset,
       each with its own row over 10 samples, the offset bound derived from
       the redundancy left beside the comparators' 40 mV. The model draws
       a residue offset whose sigma comes from four mismatch samples of the
       same deck at ss_hot, where its SNDR is judged.
     - mismatch at tt, 10 samples, and the model bench
   * - D2
     - loop.sp put 110 fF on each summing node and had no DAC, flip or
       top-plate switch, so the margin missed the switch resistance.
     - margin
     - The loop is opened inside mdac.spice with its switches on, at
       mid-scale and the top code, with the drawn amplifier extracted.
     - loop at every corner
   * - D3
     - cm_excursion_mv was printed but judged by nothing, and the vbp1 lag
       was set at tt only.
     - margin
     - An own row bounds the excursion by the least output headroom of the
       four corners. bias_edges prints the vbp1 and vbn1 edge delays at
       every corner.
     - cm_excursion row, headroom and bias_edges at every corner
   * - D4
     - The README's noise figure came from no bench.
     - margin
     - benches/noise.sp runs .noise on the amplifier in its closed amplify
       network in both boost states. The model adds the settle state's
       output noise to kT/C in its SNDR record. The estimate is about twice
       the 120 uV budget, which three attempts by sizing did not reach
       (notes 9.9 and 9.10). The SNDR row holds with it.
     - noise bench and model bench at every corner
   * - D5
     - The bootswitch bodies sit on a switched node with no isolated well in
       the netlist.
     - margin
     - The deep n-well to substrate junction is the kit's device. The
       p-well junction stands as its capacitance, because the kit's device
       stalls the transient, and the clear device was widened.
     - switch at every corner
   * - D6
     - A replica out of the trim range ends the search at code 0 or 31
       without a flag.
     - reliability
     - boost_cal asserts cal_out_of_range when the search ends on code 0
       or 31 with the phase detector still asking for more, and tracking
       updates it. It is a port of tavboost_stage.
     - logic bench end cases, calib and calib_range at every corner,
       fault range_sense
   * - D7
     - The open-loop gain was measured in the settle state only.
     - margin
     - openloop prints the gain in the settle, nominal and slew states and
       judges the least.
     - openloop at every corner
   * - D8
     - The residue error bumps back to 0.05 to 0.08% FS after the pulse
       ends and decays over about 10 ns.
     - margin
     - The cause was traced to the output common-mode dip when the first
       stage returns to nominal, not to the second-stage raise. No local
       fix exists, so the tail stays and is noted.
     - notes 5.5
   * - E1
     - A CI run took 197 to 213 CPU minutes with only the amplifier drawn,
       about 105 minutes on a 2-core machine, and the drawn leaves, their
       configurations and new benches would add about 70 more.
     - serious
     - The stage decks start the common-mode loop at its settled charge
       and convert right after calibration, the model bench runs one core
       deck instead of three, and the calibration decks take longer steps
       between edges. The timer and its logic stay in every stage bench.
       The run is held to 180 CPU minutes.
     - the fresh-clone CI run timed with /usr/bin/time (notes 10.5)
   * - E3
     - A capacitance Cx from a summing node to its own side's output adds
       feedback that sampled no input, 0.8 V times Cx/Cu at full scale, so
       0.75 fF is the whole 0.15% FS, and ground-only wire estimates would
       pass any route.
     - serious
     - mdac_array carries the summing nodes and outputs to its amplifier
       edge with vss between them and every clock line, so the extraction
       holds their coupling, and the corridor's couplings are estimated at
       the MDAC level from the floorplan.
     - step and core_step at every corner on the extracted array; 1 fF
       added in a copy moved the residue by 0.09% FS per side (notes 11.4)

The smaller corrections of the review are carried in the budgets: the SNDR
record is 409 cycles in 4096 samples (998.5 kHz), the averaged boost power is
0.7 mW for a total of 5.4 mW, the trim step is 3.2%, and the CMFB has a
refresh-to-hold capacitor ratio of 0.4 or more.
