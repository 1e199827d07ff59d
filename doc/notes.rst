.. ==========================================================================
.. notes.rst             design failures, their causes and fixes
.. ==========================================================================

Design notes
============

Each failure met while the stage was designed is kept here with its cause
and its fix, in the order it was met.

1 Stage levels
--------------

1.1 Clock complements swapped
   The first clock_gen netlist gave phi1_b the polarity of phi1, because the
   output inverter of each branch was taken from the wrong tap of the
   two-inverter chain. Every transmission gate would have been driven with
   both devices on or both off. The outputs were reassigned so that phi1 and
   phi2 pass two inversions and their complements three.

1.2 Transient step forced to 20 ps
   With .tran 20p, ngspice limits its largest step to the print step, so the
   whole-stage step bench took 70,000 points for 1.4 us and five minutes with
   behavioural stand-ins for the leaf cells. The print step is now 0.2 ns
   and the step control refines the edges, which gave 43 s for the same run
   with the same residue error (0.020% FS with the stand-ins).

1.3 Next-stage load wired gate for source
   The first benches/load.spice gave its sampling gates and reset switches
   in the order drain, source, gate, so the 0.5 pF sampling capacitors hung
   on the clock lines and the residue saw almost no load. A DC operating
   point of the load alone showed it. The terminals are now in the kit's
   order (drain, gate, source, body).

1.4 Common-mode loop settles over ten periods from power-up
   The switched-capacitor CMFB has no DC path on its control node, so the
   operating point leaves the outputs near the supply and the common mode
   halves its error each period (1.80 V at the first phase, 0.939 V at the
   sixth, 0.903 V by the twelfth in the typical step run). The first
   boost-width sweep converted in the second and third periods and read
   4% FS residue errors. The sweep and the model's block runs now convert
   in the ninth and tenth periods, as the stage benches convert after
   calibration.

1.5 Sampling lag of the top-plate switch
   The first sine run at tt (sine bench, schematic) missed the conversion
   row at 0.78% FS, with an error that followed the slope of the input and
   a fitted aperture delay pinned at 0 ns. While the bottom plates track the
   input, 1.1 pF of sampling capacitance draws its tracking current through
   the top-plate reset switch, so the top plate sits I R above vrefn when it
   opens and the stage samples the input as it was R C earlier. At W = 2 um
   that lag was about 0.7 ns, ahead of the pin edge, where no delay in the
   fitted range can follow it. The switch is now 16 um wide (about 90 ohm)
   and the lag is near 0.1 ns, less than the clock delay that follows it.

1.6 A reset does not restart the co-simulation
   The first speedup deck ran the stage with hsm high, then alterparam and
   reset, then again with hsm low. After the reset the d_cosim instance of
   boost_cal came back with no inputs or outputs and the run was void, and a
   second stage with its own timer in the same run failed the same way,
   because ngspice runs one co-simulation a process. The boost-off stage is
   now the stage without its timer, beside the full stage in one run, since
   hsm low gates the timer's pulse off.

1.7 Stage runs over their CPU budget
   The whole stage has about 950 transistors and one co-simulation. At one
   corner on one thread the step bench takes about 6 minutes against its
   3 minute budget, the stair about 9 against 6 and the sine about 25
   against 12 (fresh-clone CI run of commit c8f3655). The timer chain and
   the co-simulation nearly triple the time points of the stage without them, and
   KLU cut the matrix factor time by three quarters. The whole CI run still took
   33 minutes on 8 cores, so the budgets were not pursued further.

2 Amplifier
-----------

2.1 No DC path for the CMFB control
   The control node only holds charge, so the operating point of the
   open-loop and loop benches was undefined. Those benches hold xdut.ctrl
   through 1 GH at the level the refresh converges to.

2.2 CMFB of the wrong sign
   Acting directly on a current source gave positive common-mode feedback
   across the two stages. A steering pair with the control on its dump side
   gives the right sign.

2.3 Output common mode off by 50 to 120 mV
   Mirror ratio errors from narrow-finger threshold shifts and unequal
   diode and sink drain voltages moved the output common mode. Unit fingers,
   cascoded replicas in the references and a wider dump device hold it
   within 20 mV at every corner.

2.4 No headroom for regular-threshold PMOS cascodes at ss_cold
   Their threshold reaches 1.15 V there. The cascodes are low-threshold
   devices.

2.5 Refresh charge kicked the steering gate bias
   The CMFB refresh moved the steering bias by 150 mV. The two CMFB
   references are now separate equal diodes with 0.5 pF each.

2.6 CMFB converged slowly
   At a refresh-to-hold ratio of 0.5 the common mode took too many phases.
   A ratio of 1.0 halves the error every period.

2.7 Cascode starvation margin of zero
   With the folding sources equal to half the tail, the slewing side's
   cascode starved. The sources carry 65 uA against 54 uA.

2.8 Common-mode loop phase near -180 deg at low frequency
   The output common mode feeds back positively through the summing nodes
   and the tail's output conductance. The CMFB dominates at crossover, the
   transient converges, and cmloop judges the margin at crossover. At
   ss_cold its operating point needed a .nodeset.

2.9 Boost that gains little in the whole stage
   In the typical sweep (make sweep, schematic) the boost shortened the
   settling to 0.15% FS by only 2.8% at its best width of 4 ns, and pulses
   of 8 ns or more made it slower. The output common mode dipped about
   90 mV during the pulse and overshot about 46 mV after it, and the
   end of the pulse kicked the differential output by a few millivolts.
   The sink bias followed the tail and source bias about 1 ns late.

2.10 Sink bias a mirror stage behind the source bias
   vbn1 is made from vbp1 through one more mirror, so it lagged by about
   1 ns, and the unbalanced folding current pulled the output common mode
   down about 80 mV. A 4.3 kohm resistor now feeds vbp1 to the core, so that
   with the core gates it lags as much as vbn1.

2.11 Source-switched reference legs kicked ibias
   Switching the 30% and 20% reference legs in their sources moved ibias by
   18 mV on each edge and disturbed every mirror for a few nanoseconds. Both
   legs are always on and are steered between their diode and vdd.

2.12 Cascode gate biases moved on boost edges
   The switched cascode currents coupled their gate charge into a 10 uA
   diode node, so vcp moved about 80 mV and took 5 to 7 ns to recover. The
   diodes carry 20 uA with 1 pF of MIM decoupling on vcp and vcn, and the
   excursion is near 10 mV.

2.13 Second-stage step at the end of the pulse
   The raise stepped the output common mode about 35 mV within 1 ns, and the
   DAC switches (NMOS to vrefn on one side, PMOS to vrefp on the other, with
   unequal on-resistance) turned that slope into a differential error of
   several millivolts for about 5 ns. A 4.9 kohm resistor in the load-gate
   line gives the raise a 3 ns rise, and an NMOS across it keeps the fall at
   the start of the pulse fast.

2.14 Amplifier-only transient missed the kick
   With ideal switches and the DAC units on vcm the amplifier bench showed
   no kick at the end of the pulse. It appeared only with the MOS DAC
   switches of the MDAC, so boost candidates are judged on the stage.

2.15 Stale hierarchical netlist
   The amplifier netlist holds its child cells, but make rebuilt it only
   when amplifier.sch changed, so benches ran an old bias cell. Every
   netlist now depends on every schematic.

2.16 Boost target fraction
   The typical sweep after these changes (make sweep, schematic, recorded
   in doc/boost_sweep.csv) settles the +FS step to 0.15% FS in 13.18 ns
   with hsm low, 11.27 ns with an 8 ns pulse, 11.12 ns with 10 ns and
   10.94 ns for every width from 12 to 25 ns. The target fraction is
   f = 0.25 (11.25 ns), the start of that plateau, so the chain has N = 8
   cells and the pulse ends at tap k = 2, and k/N equals f. A longer pulse
   gains nothing and spends boost current.

3 Sub-ADC and switches
----------------------

3.1 Regular-threshold PMOS preamplifier pair
   With its gates at 0.5 V, a pfet_01v8 pair at L = 1 um left 14 to 90 mV
   across the tail and a gain near 5. A pfet_01v8_lvt pair leaves the tail
   0.3 V at ss_cold.

3.2 Slow NMOS-input latch
   Fed from preamplifier outputs at 0.7 to 0.85 V it took 8.5 ns to decide
   at ss_cold. A PMOS low-threshold input latch clocked by phi1 decides in
   0.92 ns and drops the lag of phi1_b.

3.3 NOR output latch
   Its series PMOS added about 0.5 ns. A cross-coupled latch with NMOS set
   and reset devices at a 4:1 ratio replaced it.

3.4 Bootswitch slow to turn off
   Discharging the gate to the bottom plate left the switch on for over
   2 ns with the input above vdd less a threshold. The gate is now pulled
   down directly through a protected NMOS stack.

3.5 Protection device overstress
   Its drain-source reached 1.76 V at ss_cold when the pull-down dropped the
   inner node before the gate fell. A weaker pull-down and a device that
   holds the inner node at vdd while on keep every device within vdd while
   boosted. Edge feedthrough still lifts some terminals up to 5% above vdd
   for under 0.1 ns (1.786 V at ss_cold), which the boot_stress figure does
   not cover.

3.6 Offset bench too slow with reset
   A reset re-expands every kit device and cost 100 to 140 s a run. The
   search steps its input with alter, which brings a run to 44 to 52 s.

3.7 Repeated decision flipped
   A repeat run with a different history flipped a decision 0.25 mV from
   its trip point. The repeat now replays the seventh and eighth search
   decisions exactly.

3.8 Measure shifted by from=
   In a trigger-target measurement from= shifts both ends. Each target uses
   td= instead.

4 Boost timer
-------------

4.1 Cells ran slower along the chain
   The shared starve gate charge moved vbp as each cell went from triode to
   saturation, so the first cells ran 8% faster than the later ones. A 5 pF
   PMOS decoupling device on vbp holds the trend to 0.4%.

4.2 Time reversal in the co-simulation
   With a 1 ps precision in the timescale, Icarus reported a time reversal
   after a rejected step and voided 7 of 10 mismatch runs. A 1 ns precision
   fixed it.

4.3 Measures run twice
   A .meas with param= outside .control failed on the second run. The
   measures moved into .control.

4.4 Negative setup slack at the slow corner
   The late early input passed through all of the next-state logic (-0.41
   ns). Both next states are now formed from the state alone and early only
   selects one. A reset synchroniser added in the same change puts cal_done
   at clock 8.

4.5 Icarus $isunknown on a concatenation
   It returned 1 for a concatenation of known bits. The reset bench compares
   a reduction XOR with 1'bx instead.

4.6 Trim range too high
   The first cut spanned 0.69 to 1.68 of the typical delay. The fixed
   capacitor was cut from 5.6 to 5.15 um a side, for 0.60 to 1.60.

4.7 Flow too slow
   The flow took 10 to 12 CPU minutes. abc with TMPDIR=/tmp, plain
   placement, 20% utilisation and 2 threads bring it to about 4 minutes.

4.8 Code 0 never tried by the search
   The search tries codes 16, 8, 4, 2 and 1, and the nearest-code probe sits
   half a code above, so no answer covers code 0 alone. A range flag taken
   from a late answer at that probe was high for a replica at code 0.3,
   which lies inside the range (logic bench, 8 failures). When the search
   ends on code 0 with a late answer, one more clock now runs the whole
   chain at code 0, and cal_done rises at clock 9 in that case.

4.9 Tracking dropped the answer at code 31
   At code 31 the up probe is the whole chain at 31, but the tracking vote
   kept only "early and below 31", so the answer that the range flag needs
   was lost. The raw answer is now stored and the vote is formed on the
   decision clock.

4.10 Fault patch context moved by a realigned block
   Realigning the output assignments for the new port put the early_sense
   fault patch out of context (it applied only with fuzz). The new
   assignment stands apart, so every fault patch applies exactly.

4.11 Logic model of the timer not replaceable from a deck
   The hot run needs the timer with other logic behind d_cosim. ngspice
   keeps a .model inside a subcircuit local to it, and altermod cannot set
   the string-array parameter sim_args of a code model (it answers "cannot
   evaluate new parameter value"). make cold-then-hot derives
   build/cosim/boost_timer_warm.spice from spice/boost_timer.spice by
   replacing the vvp path alone, and stops when that path is not found
   exactly once.

4.12 $fatal in the co-simulated logic does not end the ngspice run
   A hot run built with start code 40 stopped Icarus at time 0, yet ngspice
   ran all 200 periods (6.4 CPU minutes) and only the FATAL line in its log
   failed the run. make cold-then-hot now checks that the start code lies
   between 0 and 31 before it compiles the logic.

4.13 Enumerated state field refused by force
   Icarus refused to force the phase field of the boost_cal state with a
   plain number ("This assignment requires an explicit cast"), and the type
   is local to the module. The wrapper forces the module's own constant
   TRACK instead.

4.14 First simulated period outside its periodic state
   The first boost pulse of a run that starts in tracking is 0.1 ns shorter
   than the third (-2.58% against -1.69% at code 11 and 85 C), because the
   starve bias leaves its DC operating point on the first edges. The
   first-period figure of the hot run keeps that pulse, so it reads up to
   0.9 points worse than the settled width.

5 Review repairs on the schematic
---------------------------------

5.1 Kit junction of the isolated p-well stalls the transient
   The bootswitch devices sit in an isolated p-well on bot, which needs a
   deep n-well on vdd. With the kit's pw2dn junction device in the
   schematic, every transient with a bootswitch stopped with "timestep too
   small" at the first clock edge (offset bench at tt, 50.7 ns, and the stage
   without its timer). Its series resistance is 900e-12 ohm um2 over its
   area, 4e-11 ohm for the 24 um2 well, a conductance far beyond the
   solver's range. The kit's ps2dn device (deep n-well to substrate) runs
   clean and stays. The p-well junction stands as its capacitance, 12 fF at
   1 V reverse by the kit's figures, added to the bot estimate (17 fF).
   Bodies to vss were tried instead and missed ron_boot_span (140 to 239 ohm
   against 110) and boot_stress (1.005 to 1.048) at the four corners (switch
   bench, schematic).

5.2 Bottom plate cleared too slowly
   The larger bot capacitance kept the gate boosted while x fell at
   turn-off, and boot_stress rose from 0.996 to 1.015 at ss_cold. Mdis is
   now 1 um wide (0.985 to 0.991 at the four corners).

5.3 Loop opened inside the MDAC
   loop.sp now closes the loop through mdac.spice with its switches on, the
   decoder holding a code, and the netlisted parasitics. The bootstrap
   capacitors hold no dc level, so each flip switch's gate is held at its
   input plus 0.84 vdd through 1 GH, the boost that the switch bench gives
   at tt. The top code, with all six halves of one side on the PMOS switches
   to vrefp, costs under 1.7 deg against mid-scale at every corner.

5.4 Output headroom bounds the common-mode excursion
   The gain stays at 74 dB or more up to 545 mV per side at ss_hot, 650 mV
   at ss_cold, 683 mV at tt and 727 mV at ff_cold (headroom bench, the
   lesser of both boost states, extracted leaves). The headroom is least when slow and hot, not
   when cold. The residue swings 400 mV per side, so the output common mode
   may depart from vcm by 145 mV before the gain falls below its floor. The
   cm_excursion row holds it to 140 mV.

5.5 Slow tail after the boost pulse
   With an 11.25 ns pulse the residue error of the +FS step reaches
   0.022% FS 16 ns after phi2 rises, grows back to 0.050% FS at 20 ns and
   decays with a time constant near 7 ns (stage without its timer, tt,
   schematic). Without a pulse there is no such bump. Holding the
   second-stage raise on through the pulse (a netlist copy with en_settle
   on hsm alone) left the tail in place, 0.033% FS at 22 ns, and deepened
   the common-mode dip at the end of the pulse from 26 to 37 mV, so the
   raise is not its cause. The tail follows the output common mode, which
   dips when the first stage returns to nominal and comes back with the
   time constant of the CMFB loop. vbn1 moves 0.3 to 0.6 ns ahead of vbp1
   at that edge (5.6), and vcp steps by 12 mV and
   takes over 30 ns to come back. The DAC switches, PMOS on one side and
   NMOS on the other at full scale, turn the common-mode error into a
   differential one (2.13). A fix needs the sources and sinks to return in
   step or a faster common-mode loop, neither of which is local to one
   device, so the tail stays. It is within the band by 28 ns at tt and sets
   the floor of any shorter amplify phase.

5.6 Bias edges at the passive corners
   The 4.3 kohm resistor that lags vbp1 was sized at tt so that vbp1 and
   vbn1 reach the core together. The bias_edges bench gives the delay of
   each node's half swing after the boost edge at the following corners
   (signoff sim, extracted leaves). Its first runs had no dc path on the
   summing nodes, so their operating point fell back to a transient one;
   a servo through 1 GH now gives it, which moved the slow and cold delays
   by up to 0.06 ns.

   =======  ==========  ==========  ===========  ===========
   Corner   vbp1 on     vbn1 on     vbp1 off     vbn1 off
   =======  ==========  ==========  ===========  ===========
   tt       2.11 ns     1.79 ns     2.02 ns      1.64 ns
   ss_hot   2.28 ns     1.92 ns     2.27 ns      1.84 ns
   ss_cold  2.31 ns     1.80 ns     2.26 ns      1.68 ns
   ff_cold  1.96 ns     1.65 ns     1.79 ns      1.45 ns
   =======  ==========  ==========  ===========  ===========

   vbn1 leads by 0.32 to 0.38 ns at tt, 0.36 to 0.43 ns with high passives
   when hot, 0.51 to 0.58 ns when slow and cold and 0.31 to 0.34 ns with low
   passives, so the lag resistor now overshoots at every corner, most when
   cold. On the schematic the lead was 0.22 ns at tt, so the extracted
   wiring on vbp1's path adds to the lag that the resistor sets. The
   common-mode excursion stays within its row at every corner, and the
   resistor was left as it is for the work on the tail of 5.5.

6 Layout
--------

6.1 Met2 notch at via stacks
   A 0.4 um via2 pad on a 0.3 um met2 track next to a via1 pad left a
   0.11 um notch (met2.2). Tracks are drawn as wide as the via2 pad.

6.2 Metal3 near the Miller capacitors
   The vss via2 landings of the resistor band sat within 1.2 um of the
   capacitor bottom plates (capm.2b_a) and 1.34 um of the MIM (capm.11).
   The plates now start 2.3 um below that track.

6.3 Small isolated metal3
   A via stack that lifts a net to met4 left a 0.16 um2 met3 landing
   (met3.6). Such landings are drawn as pads of 0.24 um2 or more.

6.4 Odd finger count of the tail
   MT keeps 19 fingers of 1.25 um, equal to its vbp1 reference, so its row
   ends on a tail stripe. The right dummy sits between two tail stripes and
   is shorted to tail, the left one to vdd.

6.5 MIM generator strip
   The capacitor generator draws a bottom-plate strip on its right side, so
   the left Miller capacitor and the p-side CMFB capacitors are flipped to
   keep the pairs symmetric.

6.6 Resistors at a drawable width
   RP1 and RP2 were 1 um wide, which the generators cannot draw. They are
   1.41 um wide with L = 17.38 and 20.2 um, 4.28 and 4.93 kohm at tt by an
   operating point with the sign-off model set.

6.7 Diode of vbp2 in unit fingers
   Drawn as eight 1.25 um fingers, MD2 no longer matched the 10 um load
   fingers that copy it, and the slew-state margin fell from 80.5 to 77.7
   deg at tt. MD2 is one 10 um finger in its own well.

6.8 Reference legs in unit fingers
   MR1 and MR2 are drawn as four 2 um fingers like MIB. They carry 41.7 uA
   instead of 43.5 uA as one 8 um finger at tt, so the extracted amplifier
   crosses at 67 MHz instead of 71 MHz with 1.8 dB more gain. The schematic
   now gives them four fingers too.

6.9 Stale GDS after a script error
   Magic exits 0 when its Tcl script fails, so make kept the previous GDS
   and LVS judged an old layout. The rule removes the GDS before drawing.

6.10 Tcl procedure names
   Procedures named snap, port or switch replace the Magic or Tcl commands
   that the kit's generators call. The drawing procedures use other names.

6.11 MIM and via rules
   Via2 may not sit under a top plate (capm.8), and other metal3 keeps 1.2 um
   from a bottom plate (capm.2b_a), so vss ties drop under the bottom-plate
   strip and tracks stay 1.3 um above the capacitors.

6.12 Metal4 on minimum-length PMOS
   Strips 0.44 um apart cannot each take a metal4 climb, so the series node
   of MNO_P1 and MNO_P2 is joined on metal1.

7 Crossings and mismatch
------------------------

7.1 Residue offset bound
   The amplifier offset is never stored, so it reaches the residue as a
   static offset common to every code. The inner residue spans Vref/2
   (400 mV), and a comparator error of e moves it by 4e, so one comparator
   may err by Vref/8 (100 mV) before the residue leaves the +-Vref range that
   the back end corrects. The comparators may use 40 mV of that, so 60 mV at
   the input, 240 mV at the residue after the gain of 4, is left for a static
   residue offset. The residue_offset row holds its magnitude to 240 mV in
   each of 10 mismatch samples at tt.

7.2 Amplifier offset at the residue
   Over seeds 1 to 10 at tt (mismatch bench, schematic) the residue offset
   ran from -25.7 to +18.5 mV, mean -4.0 mV and sigma 13.6 mV, about 2.9 mV
   at the amplifier input, well inside the 240 mV bound. The offset-free
   error stayed between 0.0100 and 0.0139% FS against 0.0108% FS without
   mismatch.

7.3 The full-scale pair does not see capacitor mismatch
   At +-FS every DAC unit connects to one reference and the input equals
   +-Vref, so the residue is +-Vref whatever the capacitor ratio. The
   offset-free row judges the amplifier alone, and capacitor mismatch stays
   with the model's SNDR run.

7.4 Offset-free error counts both conversions
   The +FS less -FS residue against its ideal adds the errors of both
   conversions, which are of opposite sign for a gain or settling error, so
   it reads about twice the step bench's error of one conversion (0.0108
   against 0.0056 and 0.0052% FS, mismatch bench at tt, no mismatch).

7.5 Slowest loop when fast and hot with high capacitors
   The settle-state crossover is 43.0 MHz at ff, 1.7 V, 85 C, passives high,
   against 46.4 MHz at ss, 1.7 V, 85 C, passives low (loop bench,
   schematic, crossings). At equal passives the fast process crosses lower
   than the slow one, so the 40 MHz budget must hold there too. It holds
   with 3.0 MHz to spare.

7.6 Leaf schematics without wire loads
   The drawn leaves' schematics lost their wire-load capacitors, so their
   schematic runs carry device capacitance only inside amp_core, cmfb and
   boost_bias. Putting the earlier wire loads back moved the step's residue
   error at ss, 1.7 V, 85 C, passives low from 0.01548 to 0.01539% FS and its
   common-mode excursion from 85.5 to 82.9 mV.

7.7 Kit p-well junction at the crossings
   With the kit's pw2dn device still in the bootswitch (5.1), the switch
   bench took 545 s at ss, 1.7 V, 85 C against 1 to 3 s elsewhere, and two
   offset runs had not finished after 21 minutes. The crossing figures of
   those benches come from reruns with the junction as a capacitance.

8 CPU time
----------

8.1 One run of each bench at tt
   The following times are the wall time of one run at tt in the
   fresh-clone CI run of commit 8f825d7, in which eight runs shared eight
   cores, so each is close to the CPU time of one ngspice thread. The three
   amplifier leaves are extracted in every run.

   ==========  ========  ==========================================
   Bench       Time      Note
   ==========  ========  ==========================================
   openloop    8 s       nine ac points in three boost states
   loop        16 s      two codes, two states, two injections
   cmloop      3 s
   switch      1 s
   offset      33 s      each of 20 samples 23 to 35 s
   calib       43 s      each of 10 samples 38 to 52 s
   mismatch    66-80 s   one sample, 10 samples at tt
   step        5.5 min
   startup     3.6 min
   stair       9.5 min
   speedup     12.4 min
   sine        18.7 min  tt only
   model       6.7 min   block runs, two core runs and the model
   flow        2.5 min   two threads
   ==========  ========  ==========================================

   The whole CI run took 26 minutes on 8 cores, with both configurations
   signed off and the four faults planted. The step, stair, speedup and sine
   benches still exceed the per-run budgets of the architecture (3, 6 and
   12 minutes) because of the timer chain and its co-simulation (1.7).

8.2 Operating points of the drawn amplifier at ff_cold
   With the extracted leaves, the operating points of cmloop, of the
   amplifier-alone loop and of the slew state in openloop failed at ff_cold,
   or fell back to a transient one, which left the outputs at vdd. Each of
   these benches now sets nodes near their balanced levels before the
   operating point. The nodeset that serves openloop failed the
   amplifier-alone loop, which keeps its own shorter set.

8.3 Model bench and the CI run
   The model bench runs its decks three at a time. At tt it took 6.2
   minutes (15.5 CPU minutes) while it ran four offset and four mismatch
   samples at every corner (signoff sim on the tree of commit ee93792). The
   samples now run only at ss_hot, where the SNDR is judged, because the
   agreement runs without offsets. The fresh-clone CI run of commit 5e9d556
   took 30 minutes and 213 CPU minutes on 8 cores. signoff starts the
   benches in the order of the rows, so the model bench at tt, ss_cold and
   ff_cold starts about 18 minutes into the run.

9 Model and noise
-----------------

9.1 Reference taken as half its value
   The first model bench read the reference as half the differential
   vrefp - vrefn of the stage record, so its thresholds and DAC steps were
   half their size and the SNDR came out at 13.8 dB at tt. The model's vref
   is the whole 0.8 V difference, which is half the full scale.

9.2 Seed written as a real number
   The parameter record of the model run (parameters.json) wrote every
   number as a float, and numpy refused the seed 11.0 when the linearity
   record read it back. Integers and flags now keep their type.

9.3 Feedback factor read without the amplifier's input
   The model first read the feedback factor in the loop bench, as
   v(sum)/v(out) of its series injection at 1 MHz: 0.243 at tt. That
   injection holds the amplifier's inputs at a virtual ground, so the pair's
   gate capacitance carries no current there, and 200 fF added on the
   amplifier's inputs left the figure unchanged while the same capacitance
   on the summing nodes moved it to 0.205. benches/feedback.sp now drives
   the MDAC's outputs from ideal sources with the amplifier's inputs on the
   summing nodes and its outputs on their own load: 0.2228 at tt and 0.2251
   at ss_hot (model bench in the fresh-clone CI run of commit 5e9d556,
   extracted amplifier). The plan's 0.22 assumed 110 fF at each summing
   node.

9.4 Input-referred noise twice its budget
   The noise bench gives 225 uV rms (slew state) and 233 uV rms (settle
   state) referred to the stage input at tt, and 231 and 240 uV at ss_hot
   (.noise estimate, extracted amplifier, 1 kHz to 10 GHz), against the
   120 uV budget. The bottom sinks MB1 and MB2 give two thirds of the
   output noise power. They carry the pair current and the folding current
   (163 uA at tt in the slew state) at 0.23 V overdrive, so their gm of
   1.32 mS is 1.9 times that of the input pair, and their flicker noise
   adds about a quarter of their share. With this noise the model's SNDR
   at ss_hot is 59.75 dB against 60.7 dB without it.

9.5 .noise aborted without an ac input source
   The first noise deck named vinp as its input source, which had a dc
   value only, and ngspice aborted every noise analysis ("ac input not
   found"). The source now carries ac 1. Its switches are open in the
   amplify phase, so ngspice's input noise is not used. The output noise is
   referred to the stage input by the drawn gain instead.

9.6 Extracted fingers hid the largest noise contributor
   In the extracted amp_core every finger is its own device, so the noise
   listing named twelve equal fingers instead of one sink. The post step
   groups the contributions by cell, model, gate and channel nets, which
   gives one line for each drawn device.

9.7 Supply current lost between plots
   openloop first read the amplifier supply after its ac runs through a
   vector of an earlier plot, which ngspice no longer finds once a new
   analysis has made its own plot. Each operating point now prints its
   supply current at once from the source's own current.


9.8 No speed-up at ss_cold, no margin at ff_cold
   With the boost the residue error at ss_cold falls to 0.012% FS 14 ns
   after phi2 rises, then the bump after the pulse ends (5.5) lifts it back
   to 0.13 to 0.15% FS at 16 ns, so the time to 0.15% FS is 16.08 ns with
   the boost against 15.49 ns with hsm low (speedup bench at ss_cold,
   make datasheet-runs of commit ee93792, extracted amplifier). At ss_hot
   the same bump stays below 0.2% FS at 16 ns and the boost gains 11.7%
   (same runs). The row judges the speed-up at tt only. The bump is not
   fixed, so the boost gains nothing at slow and cold.

   At ff_cold, with every leaf extracted, the boost gains 16.16% (9.215
   against 10.99 ns, speedup bench at ff_cold, signoff sim at commit
   0a41dff) with no margin. The -FS residue swings to -2.21 mV from its
   ideal at 10.4 ns and the bump lifts the +FS residue to +2.01 mV at
   14.7 ns, against a band of 2.4 mV. The same bench with xtrtol = 7 in a
   copy of benches/stage_bench.spice, which loosens the truncation tolerance
   of the logic's deck to the analog default, swung to -2.69 mV at 9.9 ns
   and gave 11.14 against 10.56 ns, 5.4% slower. The decks keep ngspice's
   default xtrtol.

9.9 Amplifier noise budget, three attempts by sizing
   The noise bench gives 236.7 uV rms at tt and 243.4 uV rms at ss_hot
   (settle state, schematic) against the 120 uV budget. Three changes of
   size were run in a copy of the tree at commit ee93792 with signoff sim
   on signoff/tavboost.toml and --schematic: noise at tt and ss_hot,
   openloop and loop at tt, ss_hot, ss_cold and ff_cold, headroom at
   ss_cold and ss_hot, and step at ss_hot. The attempts were the following.

   1. Sinks MB1 and MB2 at W = 16 um, L = 2 um in 12 fingers (W/L 8
      instead of 24, same current), MDN1 at W = 10.67 um, L = 2 um so that
      the mirror ratio holds, and MDCN at L = 2.25 um, which lifts the
      folding nodes by about 40 mV.
   2. Attempt 1 with the input pair twice as wide (W = 96 um, 8 fingers).
   3. Attempt 2 with every first-stage device 4/3 as wide (pair 128 um),
      ML and MO at 7/8 of their width and the Miller capacitors at 480 fF,
      at the same supply current.

   The settle-state figures were as follows. Noise is referred to the
   stage input and integrated from 1 kHz to 10 GHz at the outputs.

   ===================================== ======== ======= ======= =======
   Figure                                Baseline 1       2       3
   ===================================== ======== ======= ======= =======
   Noise, tt (uV)                        236.7    188.4   179.9   153.3
   Noise, ss_hot (uV)                    243.4    194.7   185.7   159.3
   DC gain, least state, ss_hot (dB)     82.5     80.2    81.4    81.3
   Loop crossover, settle, ss_hot (MHz)  46.4     46.4    52.1    42.6
   Phase margin, slew, ff_cold (deg)     78.3     78.3    76.6    80.3
   Swing limit, slew, ss_hot (mV)        551      530     547     542
   Supply, settle, tt (uA)               1290     1290    1290    1281
   Residue error, step, ss_hot (% FS)    0.0123   0.0104  0.0101  0.0092
   ===================================== ======== ======= ======= =======

   The noise post step refused attempt 3 (9.11), so its figures are the
   deck's output divided by the drawn gain. None of the attempts is in the
   design, which keeps the drawn amplifier.

9.10 Fold sinks and high-frequency noise bound the amplifier noise
   At a fixed loop crossover the input-referred noise power is about
   kT gamma F/(8 beta Cc), where F is the total output noise power over
   that of the input pair. F was 10.1 at tt in the baseline, and the
   estimate gives 233 uV against 237 uV from the bench. The sinks set most
   of F, because the kit model gives nfet_01v8 at L = 1 um 2.5 times the
   thermal noise of the lvt pair per unit gm, and their flicker noise adds
   a fifth of the total. With silent sinks the baseline would still give
   136 uV at tt. A wider pair buys little gm1 near weak inversion (18% for
   twice the width, 33% for four times) and lowers the feedback factor
   with its gate capacitance. Trial runs of the same decks with the first
   stage 2, 2.5 and 3 times as large, a second stage sized by the slew rule
   and crossovers of 43, 43 and 36 MHz at ss_hot gave 155, 155 and 150 uV
   at the outputs (1 kHz to 100 GHz), because the second stage, the
   nulling resistor, the cascodes and the MDAC switches add about 100 uV
   above the crossover. At the next stage's sampling capacitor the same
   runs gave 128, 122 and 114 uV, for 45 to 55% more amplifier current and
   a feedback factor near 0.18. The budget is out of reach by sizing at
   this power and settling budget, and the SNDR row holds without it.

9.11 Noise integral not converged with larger Miller capacitors
   With 480 fF Miller capacitors the last decade of the noise bench (1 to
   10 GHz) held 10.6% of the output noise power at tt and 11.6% at ss_hot,
   and amp_figures.py refused the figure. The second stage and the nulling
   resistor keep their noise above the loop crossover while the in-band
   noise falls. Integrated to 100 GHz the figure is 156.0 uV at tt. At the
   next stage's sampling capacitor, which the sampling switch filters, it
   is 142.6 uV.

9.12 Sink overdrive limited at ff_cold and ss_hot
   The folding nodes sit lowest at ff_cold (0.27 V in the slew state) and
   the NMOS cascodes have least margin at ss_hot, because vcn from the MDCN
   diode rises by 0.19 V from ff_cold to ss_hot. With the sinks at W/L 8
   and MDCN at L = 2.25 um the sinks keep 12 mV above Vdsat at ff_cold, the
   cascodes 134 mV at ss_hot, and the gain at ss_hot falls to 80.2 dB. At
   W/L 6 the gain at ss_hot fell to 77.3 to 77.9 dB for any MDCN length
   tried.

9.13 vbn1 lags vbp1 after the sink change
   With the sinks at L = 2 um, vbn1 sits at 0.93 V instead of 0.79 V and
   moves 63 mV between boost states instead of 34 mV, so it follows the
   boost edges 0.62 ns (tt) to 0.79 ns (ss_hot) after vbp1, where it was
   0.2 ns ahead (bias_edges, schematic). RP1 must be resized with any such
   change of the sinks.

9.14 Low-frequency return ratio of the loop bench
   The loop bench's return ratio rises to 93.9 dB at 1 kHz with a phase of
   -69 degrees in the settle state at tt, where the amplifier alone would
   give a flat gain. With the three 1 GH inductors of its dc servos made
   1e15 H the same run gives 79.5 dB and -10 degrees at 1 kHz and the same
   margin, 81.25 degrees at mid-scale (loop bench at tt, extracted
   amplifier, runs by hand on the deck of commit 5e9d556). Below about
   10 kHz the servos close a second path, so that part of the loop-gain
   plot belongs to the bench.

10 CPU time of the stage benches
--------------------------------

10.1 Ten periods of lead-in
   The stage decks converted in periods 12 and 13 because the CMFB
   control node holds only charge, so the operating point left the outputs
   near the supply and the common mode took ten periods to settle (1.4).
   The stage decks now start with phi1 high, so the stage sits in its reset
   at the operating point, and a servo through 1 GH sets the CMFB control
   where the outputs sit at vcm (benches/stage_start.spice). The servo
   carries no current in the transient. The output common mode is within
   0.7 mV of its settled level from the first period on, and the decks
   convert in periods 8 and 9, right after cal_done, which is high by the
   end of period 7 (step bench at tt, schematic leaves but the amplifier:
   0.006638 against
   0.006633% FS, common-mode excursion 114.7 against 114.2 mV, settling
   times within 0.01 ns). The step record fell from 8564 to 6137 time
   points. The stair gave 0.00723% FS and the speed-up 17.66% against
   0.0072% FS and 17.5% before. The startup bench keeps its own supplies
   and no servo, because it judges the settling from power-up.

10.2 The co-simulation doubles the time points
   400 ns of the step deck at tt took 3425 time points and 81 s with
   boost_cal behind d_cosim, 1574 points and 46 s with the trim code held
   by sources and no XSPICE instance, and 3337 points with only the
   adc_bridge of the logic's inputs left in the deck, whether its inputs
   moved or not. At each edge of the delay chain the steps fall to 20 to
   30 ps with an XSPICE instance present and to 150 ps without. Eight delay
   cells alone show it too (541 against 659 points with gear integration,
   505 against 598 with the trapezoidal rule). The logic must run in every
   stage bench, so the timed decks keep this cost (runs by hand on the deck
   of commit aaf8f51).

10.3 Three core runs of the model bench in one
   The model bench ran the stage without its timer three times, ten
   periods each, for the slew-state rate, the settle-state rate and the
   step at the target width. With the common-mode servo one run converts
   -FS and +FS in periods 1 and 2, and the slew rates come from the
   openloop bench (11.13). The mismatch deck converts in the same periods
   instead of 8 and 9, which halves its run (three samples at tt: 102
   against 247 CPU seconds, the same residue offsets).

10.4 Maximum step of the calibration decks
   The calibration decks bounded the step to 0.2 ns, which held every run
   at 13,000 time points or more. With 1 ns the chain edges still set the
   steps where the pulse is measured, the width error at tt moved from
   1.619 to 1.627% and the run took 8001 points and 42 s against 16581
   points and 50 s.

10.5 CPU time of the CI run
   The fresh-clone CI run of commit 3b974b7, with every leaf drawn and
   simulated from its extraction, ran .ci/run with an empty HOME under
   /usr/bin/time in 25.5 minutes on 8 cores and used 168 CPU minutes
   (9906 s user, 157 s system), within the 180 CPU minutes that keep a
   2-core machine under 120 minutes. It ended SIGNOFF PASS on all five
   configurations, with 241 pytest tests passed.

11 The rest of the stage drawn
------------------------------

11.1 The MDAC level keeps no devices
   The capacitor halves, the DAC switches and the top-plate resets moved
   from spice/mdac.spice into the xschem leaf mdac_array before any of it
   was drawn. The step bench at tt read 0.006758% FS against 0.006638%
   FS, a difference of 2 uV at the residue that the reordered matrix
   explains, and the same common-mode excursion (114.6 mV). The drawn
   ratio of the residue measurement is now read from the leaf's netlist.

11.2 One-sided coupling of phi1 in the first drawn array
   The first extracted array gave 0.0566% FS in the stage without its
   timer against 0.0094% FS for its schematic, nearly all of it an offset
   common to both conversions. The phi1 bar of the resets ran on metal3
   0.4 um beside the bfn bar, 1.9 fF on one side only (0.12 fF to bfp),
   each reset drain faced the nearest DAC gate line across metal4 only,
   and outp passed 1.5 um from the sumn reset. A vss line now runs between
   phi1 and the bottom-plate bars, vss walls on metal2 to metal4 stand
   between each reset and the DAC switch columns, and the phi1 pin moved
   to the north edge. The array then gave 0.0057% FS (core_step at tt).

11.3 Uneven fringe of the top-plate straps
   The halves at the ends of a row saw 0.08 fF less strap coupling than
   the inner ones. Each strap now runs on over the dummy beyond its row,
   which leaves a spread of 0.03 fF.

11.4 Coupling from the summing nodes to the outputs
   The extraction gives under 1 aF between each summing node and its own
   output and 0.03 to 0.04 fF to the other side's output, with vss
   between the routes. The corridor to the amplifier keeps the array's
   pitch, so the floorplan leaves only the crossing of each summing wire
   over the amplifier's output tracks, 0.022 fF each (spice/mdac.spice).
   1 fF added from sump to outp in a copy of the tree took the stage
   without its timer from 0.0057 to 0.0987% FS at tt, and 1 fF on each
   side to 0.188% FS (core_step at tt, array, bootswitch and tgate
   extracted, comparator and ladder still schematic in that run). One
   side's coupling moves each conversion by about 0.09% FS per fF, half of
   0.8 V times Cx/Cu, because each output swings 0.4 V, so the bench sees
   such a coupling.

11.5 The deep n-well of the bootswitch in LVS
   Magic extracts no device from a drawn deep n-well, so the kit's ps2dn
   device of the schematic had no counterpart and LVS failed. It left the
   schematic. Both well junctions now come from the extraction as linear
   capacitances: 5.9 fF from the isolated p-well (bot) to vdd and 10.2 fF
   from the deep n-well to vss, where the kit's pw2dn figures give 20 to
   25 fF for the p-well junction between 0 and 1.3 V. The switch bench at
   tt with 16 fF more from bot to vdd met every row (ron_boot 759 ohm,
   span 72 ohm, stress 0.983), so the missing junction charge does not
   decide the switch (switch bench at tt, extracted bootswitch, a deck
   copy by hand).

11.6 Bootswitch layout against its own rows
   The p-well inside the generator cell of Mprot cut the n-well ring of
   the deep n-well (nwell.5a), so the well's top edge was raised. The first
   drawing missed ron_boot_span (119 ohm against 110) because gate and top
   carried 8.5 fF to fixed nets, so the gate-source voltage fell 0.13 V per
   volt of input. The gate and top devices were grouped over the isolated
   well and the clocks kept on the other side, which left 6.0 fF and
   80 ohm. boot_stress then read 1.008 at turn-on, because ng coupled to
   clk and gate through parallel climbs and fell late; with ng routed clear
   of both it reads 0.991 (switch bench at tt, extracted).

11.7 The delay cell's trim from one unit
   Every trim capacitor is the 1.3 um MIM unit, in groups of 1 to 16, each
   with its own switch. The node x carries 14.6 fF to fixed nets against
   the 2 fF estimate, and each unit adds about 0.6 fF of top-plate fringe
   to its own bottom plate, so the steps are not exactly binary: the least
   significant one is about 10% smaller, and the step from code 15 to 16
   is about 1.9 of it. The calibrated widths still met the row at every
   corner (calib at tt, ss_hot, ss_cold and ff_cold with the drawn timer:
   1.96, 1.31, 0.84 and 1.36%), and calib_range still flagged its starved
   chain at tt, ss_hot and ff_cold.

11.8 Comparator latch nets shorted in LVS
   The first comparator script held the tracks above and below a device
   band in one lookup, so a net with a strip and a gate in one band
   dropped its strip onto the gate track across the device, and ss, rr,
   qi and qbi became one net. Separate lookups for the two sides fixed it.

11.9 Ladder length from the wrong model set
   The ladder moved from W = 4 um, which the kit cannot draw, to 5.73 um.
   The stock ngspice library has a model of its own for the 5.73 um
   resistor (578 against 584 ohm), which gave L = 9.1 um; the sign-off
   model set maps it onto the generic res_high_po. L = 9.13 um gives 589.9
   ohm at tt against 590.2 ohm before, and the ladder draws 85.1 uA.

11.10 Comparator wiring
   With the latch columns spanning the whole cell, each latch node carried
   13 to 16 fF of wiring against about 10 fF of devices, and the decision
   time at tt rose from 0.48 to 1.12 ns. The input capacitors moved above
   the preamplifier and the latch nets reuse the columns of preamplifier
   nets that end above them, which gave 0.92 ns. The topp column first
   ran beside om, whose 2.7 fF coupling the preamplifier gain multiplies;
   a vdd column now separates them (1.2 fF). Unequal wiring of the two
   halves gave a systematic offset of about 2 mV, removed by equal-length
   om, op, topp and topn tracks, alternated ends and track orders and
   mirrored latch gate tracks (offset bench at tt, extracted comparator).

11.11 Multiplier on an extracted cell
   With every leaf extracted, the model bench at ss_hot read slew rates of
   113 and 99 V/us instead of 212 and 207 V/us, and its trajectory missed
   by 22.6%. The residue began to move 3 ns late: the flip switches, one
   instance with m = 4, boosted their gate only 0.96 V above their input
   where the schematic gave 1.47 V. A multiplier on an instance of an
   extracted cell scales its wiring capacitors but not its kit devices: one
   extracted bootswitch alone gave 744 ohm and 1.34 V of boost at 1.2 V, the
   same with m = 4 gave 1221 ohm and 1.02 V (a deck by hand at tt). The
   flip and feedback-input switches are now separate instances, as the
   floorplan draws them, and no drawn cell is instantiated with a
   multiplier.

11.12 Decision time of the drawn comparator when slow and cold
   With every sub-ADC leaf extracted the offset bench gave a decision time
   of 1.72 ns at ss_cold against the 1.5 ns row (1.28 ns at ss_hot, 0.92
   ns at tt). Three causes added up. The regular-threshold latch pull-ups
   Mus and Mur, whose threshold is near 1 V when slow and cold, saw only
   1.0 to 1.2 V during regeneration and carried 8 to 23 uA. Every output
   fall waited for an SR-latch node to rise through a pull-up of W = 1 um
   (3.3). The SR latch loaded the latch nodes further. The pull-ups are now
   low-threshold devices, and the SR latch gave way to an output stage in
   which each output edge follows the latch by at most one inverter: q is
   pulled up through the inverted ss and down by rr, q_b the mirror, and
   weak cross-coupled keepers hold the decision through phi2. The latch
   was redrawn in four bands with ss and rr away from the phi1 track,
   which had kicked both 0.13 V below ground. One recorded attempt (offset
   bench, extracted sub-ADC) gave 0.655, 0.934, 1.206 and 0.462 ns at tt,
   ss_hot, ss_cold and ff_cold, and 16.75 mV as the largest offset over 20
   samples at tt. A held output now dips by 0.10 to 0.23 V when the losing
   latch node rises at the next decision, far from its logic threshold
   (a single-comparator deck by hand, 10 mV input).

11.13 Switching edge taken for the slew rate
   The first fresh-clone run with every leaf drawn missed the trajectory
   row at ss_cold (10.58% against 10%). The model took each state's slew
   rate as the steepest 0.5 ns of the residue in a conversion of the
   stage, and that slope lay 0.25 to 1 ns after phi2 rose at every corner,
   on the edge of the DAC and flip switches, not on the amplifier: the
   slew and settle states read the same (244.5 V/us both at tt), and the
   residue afterwards rose at 110 to 170 V/us in a plain exponential
   settling. With the slower edge of the drawn switches, the slew-state
   figure at ss_cold (157 V/us) fell below the settle state's (183 V/us)
   and throttled the model, which then settled in 14.07 ns against
   12.72 and 13.15 ns. The openloop bench now steps the input of the
   amplifier by 0.4 V differential, which steers the pair fully, and the
   model takes the steepest 0.5 ns of the output within 0.5 V of balance,
   the lesser of both directions: 272 V/us in the settle state and 340
   V/us in the slew state at tt (openloop at tt, extracted).

11.14 Delay cell drawn for simulation
   Each of the 31 trim switch fingers of the first drawing was its own
   transistor in the extraction, so the cell held 70 devices against 16 in
   its schematic and the calibration bench ran in 86 CPU seconds at tt
   against 43 s on the schematic. Each group's switch is now one
   transistor of the group's width, which LVS merges as before, and its
   drain area is exactly binary, where the shared strips had given the
   16-unit group only 9.1 times the unit's drain. The cell holds 44
   devices and the bench ran in 47 s (calib at tt and ss_cold, drawn
   timer). The starve source stays three fingers of 5 um: drawn as one
   15 um finger it carried 18.2 uA instead of 20.5 uA at tt, because the
   kit model bins by finger width, and at ss_cold the chain was then late
   even at code 0 (range flag 1). The schematic now gives the three
   fingers too. At ss_cold the trim range therefore keeps less than 12%
   of starve current in hand at its bottom end with the drawn x node.
