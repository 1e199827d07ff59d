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
