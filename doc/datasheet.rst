.. ==========================================================================
.. datasheet.rst         tavboost first pipeline stage
.. ==========================================================================

tavboost datasheet
==================

1 Description
-------------

tavboost is the first stage of a 10-bit 10 MS/s pipelined ADC on SKY130. It is
a 2.5-bit flip-around MDAC that samples a 1.6 Vpp differential input on eight
MIM halves per side and settles its residue to 0.15% of full scale within the
45 ns amplify phase. The residue is 4 Vin - D Vref with D from -3 to +3, Vref
is 0.8 V differential, and the redundancy lets one comparator err by up to
100 mV before the residue leaves the range that the back end corrects.

The amplifier is a folded cascode with a common-source second stage, Miller
compensation with a nulling resistor and a switched-capacitor CMFB. It settles
by acquisition-time minimisation through bias control, after A High-Speed CMOS
A/D Converter Using an Acquisition-Time Minimization Technique, section III.1
(method II of Table 1). While a boost pulse is high after phi2 rises, the
first-stage tail, folding sources and bottom sinks run at a raised current
(slew state). When it falls, the first stage returns to nominal and the second
stage runs at a raised current for phase margin (settle state). With hsm low
every bias stays nominal. A current-starved delay chain with a 5-bit trim
times the pulse, and the boost_cal state machine calibrates the trim against
phi2 after reset and then tracks it. The stage is shown below.

::

    vinp/vinn --+--> [mdac: 8+8 MIM halves, bottom-plate switches] --> vresp/vresn
                |            |  summing nodes            ^
                |            v                           |
                |      [amplifier: folded cascode + CS, Miller, SC CMFB,
                |                  phi1 reset, boost bias network]
                |            ^ boost               ^ ibias, hsm
                |      [boost_timer: trimmed delay chain, tap k ends boost,
                |                    phase detector, boost_cal]
                |                 --> cal_done, cal_out_of_range
                +--> [sub_adc: ladder + 6 comparators] -- t[6:1] --> [dac_decode] --> mdac
                          ^ vrefp_adc, vrefn_adc
    phi1/phi2 ------> [clock_gen: phi1, phi1d, phi2 and complements]

Every figure below names the run that made it and whether it comes from the
model, the schematic or an extracted layout, and the run is named under each
table and beside each plot. The sign-off figures come from the fresh-clone CI
run of commit 5e9d556, which ended SIGNOFF PASS on signoff/tavboost.toml and
signoff/amplifier.toml, the two configurations of that commit. In that run the
three amplifier leaves (amp_core, boost_bias, cmfb) were simulated from their
Magic extraction, capacitance only, the other leaves from their schematics
with estimated wire loads, and the kit's standard cells from the kit's
netlists. Such figures read "extracted amplifier". The leaves drawn since
(mdac_array, bootswitch, tgate, comparator, ladder, delay_cell,
phase_detector) are not yet in these figures.

2 Pins
------

The top cell tavboost_stage has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 22 8 25 45

   * - Pin
     - Dir
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, 0 V
     - single supply
   * - vinp, vinn
     - in
     - 0.5 to 1.3 V
     - differential input, 0.9 V common mode
   * - vrefp, vrefn
     - in
     - 1.3 V, 0.5 V
     - DAC references
   * - vrefp_adc, vrefn_adc
     - in
     - 1.3 V, 0.5 V
     - sub-ADC ladder references
   * - vcm
     - in
     - 0.9 V
     - common-mode reference
   * - ibias
     - in
     - 10 uA sunk into the stage
     - master bias current
   * - phi1, phi2
     - in
     - CMOS, 10 MHz
     - non-overlapping sample and amplify phases
   * - rst_n
     - in
     - CMOS
     - starts the boost calibration when released
   * - hsm
     - in
     - CMOS
     - 1 enables the boost, 0 holds every bias at nominal
   * - vresp, vresn
     - out
     - 0.5 to 1.3 V
     - residue to the next stage
   * - d1 to d6
     - out
     - CMOS, valid in phi2
     - thermometer code to the back end
   * - cal_done
     - out
     - CMOS
     - boost calibration finished
   * - cal_out_of_range
     - out
     - CMOS
     - the calibration holds code 0 or 31 and the phase detector still asks
       for more

3 Operating conditions
----------------------

The stage is specified under the following conditions, which every bench
applies. Sources reach the stage through the impedances given.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Condition
   * - Supply and temperature
     - tt 1.8 V 27 C, ss_hot 1.7 V 85 C, ss_cold 1.7 V -40 C, ff_cold
       1.9 V -40 C; resistors and capacitors follow the process
   * - Clock
     - 100 ns period, phi1 high 50 ns, phi2 high 45 ns, 2.5 ns non-overlap,
       0.2 ns edges, 50 ohm source
   * - Input
     - 50 ohm per side, common mode 0.9 V
   * - References
     - vrefp, vrefn, vrefp_adc, vrefn_adc and vcm each through 20 ohm
   * - Load
     - next stage per side: 0.5 pF MIM through a transmission gate sampling
       in phi2, and 0.1 pF for its sub-ADC

4 Electrical characteristics
----------------------------

The table below gives every row of the specification and the project's own
rows. Min and Max are taken over the four corners, or over the mismatch
samples at tt, and Typ is the tt corner or the median of the samples. Model
rows take their parameters from block runs with the extracted amplifier at
the same corner.

.. include:: tables/characteristics.rst

5 Clocking, boost and calibration
---------------------------------

The stage samples in phi1 and amplifies in phi2. The comparators latch at the
end of phi1, the DAC switches follow the thermometer code at the start of
phi2, and the amplifier outputs are shorted in phi1, so every amplify phase
starts from the common mode. The boost pulse rises with phi2 and ends when the
phi2 edge has passed k = 2 of the N = 8 cells of the trimmed chain, a quarter
of the amplify phase (11.25 ns).

After rst_n is released the state machine waits two clocks, binary-searches
the 5-bit trim in five clocks, one bit a clock from the most significant, and
takes the nearest code in one more clock. cal_done then rises and the state
machine tracks the code, one step at most every 16 clocks. The calibration
sequence is as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Phase
     - Clocks after release
     - Action
   * - Reset release
     - 1 to 2
     - the release is synchronised; every output stays 0
   * - Search
     - 3 to 7
     - one trim bit a clock, kept when the replica chain is early
   * - Nearest code
     - 8
     - a probe half a code above picks the nearer code; cal_done rises
   * - Code 0 check
     - 9, only when the search ends on code 0 late
     - the whole chain runs once at code 0; cal_done rises
   * - Tracking
     - every 16 clocks
     - one probe up and one down, then at most one code step

cal_out_of_range is asserted with cal_done when the search ends on code 31
and the whole chain at 31 is still early, or ends on code 0 and the whole
chain at 0 is still late. In tracking it is updated at each decision clock
from the same condition, and it is 0 in reset and during the search. A pulse
flagged this way is off its target by more than the trim can correct.

The calibration trace at tt is shown below (calib bench, the fresh-clone CI run
of commit 5e9d556, schematic timer).

.. image:: calibration.png
   :alt: Boost width per period after reset release, calib bench at tt

6 Boost
-------

The boost shortens the settling of the full-scale step. The table gives the
time to 0.15% FS with the boost on and with hsm low (equal nominal bias) at
every corner. The tt figure comes from the fresh-clone CI run of commit
5e9d556 and the ss_hot and ss_cold figures from make datasheet-runs of commit
ee93792, all on the extracted amplifier. The ff_cold figure comes from the
speedup bench at ff_cold at commit 0a41dff, with every leaf extracted.

.. include:: tables/speedup.rst

At ss_cold the boost lengthens the time to 0.15% FS. The residue reaches the
band early, but after the pulse ends the output common mode dips as the first
stage returns to nominal, and the residue comes back to the band edge for
about 2 ns (doc/notes.rst, 5.5 and 9.8). At ff_cold the boost gains with no
margin. The -FS residue swings to 2.2 mV beyond its ideal 10.4 ns after phi2
rises, and the bump after the pulse lifts the +FS residue to 2.0 mV at
14.7 ns, so both stay inside the 2.4 mV band by less than 0.4 mV. With a
looser truncation tolerance of the simulator the first swing leaves the band
and the boost settles 5% later (doc/notes.rst, 9.8).

The settling of the full-scale step with and without the boost at tt and ss_hot
is shown below (speedup bench, tt from the fresh-clone CI run of commit
5e9d556, ss_hot from make datasheet-runs of commit ee93792, extracted
amplifier).

.. image:: settling.png
   :alt: Residue error against time with and without boost, tt and ss_hot

The speed-up changes with the boost width as shown below (make sweep at tt,
recorded in doc/boost_sweep.csv at commit dfe5467, amplifier extracted and the
other leaves schematic, before they were drawn). The
calibrated width is a quarter of the amplify phase.

.. image:: boost_sweep.png
   :alt: Settling time against boost width at tt

The loop gain of the amplifier in its MDAC network at tt in both boost states
is shown below (loop bench, the fresh-clone CI run of commit 5e9d556, extracted
amplifier).

.. image:: loop_gain.png
   :alt: Loop gain magnitude and phase, slew and settle states, tt

Below about 10 kHz the bench's dc servo, which holds the summing nodes through
1 GH, adds to the return ratio, so that part of the curves belongs to the
bench. The crossover and the margins lie far above it.

7 Noise
-------

The noise figures are .noise estimates of the amplifier in its closed amplify
network (noise bench, 1 kHz to 10 GHz, extracted amplifier), because ngspice
has no periodic noise analysis. The amplifier noise is referred to the stage
input by the drawn gain of 4. kT/C is 2kT/Cs of the sampling capacitance at
the corner, and the sampled total adds the settle state's amplifier noise,
which holds at the end of the amplify phase. The model's SNDR at each corner
adds both to capacitor mismatch and offsets.

.. include:: tables/noise.rst

The amplifier noise is about twice the 120 uV budget of the plan. The bottom
sinks of the folded cascode give about two thirds of the output noise power,
because their gm is about twice that of the input pair (doc/notes.rst, 9.4).
The SNDR row at ss_hot holds with this noise.

8 Mismatch and linearity
------------------------

The comparator trip offsets come from the offset bench (20 mismatch samples
at tt, six comparators each, schematic) and the residue offsets from the
mismatch bench (10 samples at tt, extracted amplifier), both in the
fresh-clone CI run of commit 5e9d556. The residue offset is the amplifier
offset divided by the feedback factor. It is common to every
code, so the redundancy carries it as a converter offset as long as it stays
within 240 mV.

.. include:: tables/offsets.rst

.. image:: offsets.png
   :alt: Histograms of comparator trip offsets and residue offsets at tt

The linearity of the converter with an ideal 8-bit back end comes from the
model at ss_hot over 100 mismatch seeds (make linearity). Each seed draws the
capacitor halves, the comparator offsets and the residue offset with the
sigmas of the model run at ss_hot, and the ramp runs without kT/C and
amplifier noise, so the figures are static.

.. include:: tables/linearity.rst

9 Power
-------

The table gives the power of each block at every corner. The amplifier runs in
the settle state except during the boost pulse, 11.25% of the period, so its
average is weighted that way (openloop operating points, extracted
amplifier). The sub-ADC figure includes the ladder current from its
references (offset bench, schematic), and the timer figure is its supply
current after lock (calib bench, schematic).
The remainder of the stage's figure is the clock and switch drivers and the
reference currents of the DAC.

.. include:: tables/power.rst

10 Layout
---------

Every analog leaf is drawn by a Magic Tcl script in layout/ from the kit's
device generators, wired by explicit paths. Each passes KLayout's and Magic's
DRC with no violation and matches its schematic in netgen in the
configuration of its block (signoff/amplifier.toml, mdac.toml, sub_adc.toml
and timer.toml). The leaves are drawn with the following matching.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Leaf
     - Matching
   * - amp_core
     - common-centroid, interdigitated input pair with dummies in its own
       n-well; every other row interdigitated and mirrored about one axis;
       Miller capacitors and nulling resistors symmetric about it
   * - boost_bias, cmfb
     - halves mirrored about one axis; CMFB capacitors symmetric
   * - mdac_array
     - the eight halves of each side common-centroid about the array
       centre, inside a ring of dummy halves; top plates on their own metal,
       never beside a bottom plate of the other side; summing nodes and
       outputs carried to the amplifier edge with vss between them and every
       clock line
   * - comparator
     - input pair, diode loads and cross-coupled loads interdigitated with
       dummies; halves mirrored
   * - ladder
     - 16 units in one row with a dummy at each end
   * - delay_cell
     - trim capacitors from one 1.3 um MIM unit, binary by count, each group
       with its own switch
   * - phase_detector
     - arbiter halves mirrored
   * - bootswitch, tgate
     - none beyond the kit's rules; the bootswitch devices sit in an
       isolated p-well inside a deep n-well

The table gives the areas of the three amplifier leaves, the only leaves
drawn at commit 5e9d556 (signoff/amplifier.toml in the fresh-clone CI run of
that commit). The leaves drawn since have no area in a recorded run yet.

.. include:: tables/areas.rst

Every drawn leaf is shown below (make layout-plot at commit 0a41dff, framed
by doc/plots.py).

.. image:: leaves_layout.png
   :alt: Drawn leaves of the stage

A floorplan script, layout/floorplan.tcl, places the drawn leaves without
wiring them: the amplifier under the edge of mdac_array that carries the
summing nodes and outputs, the MDAC bootswitches over the array, the sub-ADC
to its east and the timer to its west. The wire loads of the nets between
leaves at the SPICE levels are the half-perimeter of each net's pins in it
times the kit's capacitance per length of the net's metal, and the corridor's
couplings from the summing nodes to the outputs are estimated at the MDAC
level (doc/notes.rst 11.4). The floorplan is shown below (same run).

.. image:: floorplan.png
   :alt: Floorplan of the drawn leaves, unwired

11 Model
--------

model/tavboost_model.py is a behavioural model of the stage in numpy. Per
boost state it has a finite gain, a slew rate and a two-pole loop with the
crossover and margin of the loop bench, and it adds capacitor mismatch,
comparator offsets, the residue offset, kT/C and the amplifier noise. Its
bench, model/bench.py, runs at each corner through signoff (bench model) and
takes every parameter from runs at that corner, as follows.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Run
   * - Gain of each boost state
     - openloop, least over the output levels
   * - Crossover and margin of each state
     - loop, the worse of the two DAC codes
   * - Feedback factor
     - feedback, with the amplifier's input on the summing nodes
   * - Slew rate of each state
     - openloop, a 0.4 V differential input step up and down, steepest
       0.5 ns of the output within 0.5 V of balance, the lesser direction
   * - Start delay, reference, phase length
     - the stage without its timer at the target width
   * - Sampling capacitance
     - mim, one drawn MIM half at the corner, times eight
   * - Amplifier noise
     - noise, settle state at the residue (.noise estimate)
   * - Comparator offset sigma
     - offset, four mismatch samples at the corner (ss_hot only)
   * - Residue offset sigma
     - mismatch, four mismatch samples at the corner (ss_hot only)
   * - Capacitor mismatch
     - the kit's MIM coefficient sw_mm_cmim over the drawn side
   * - Drawn gain and DAC weights
     - the MIM sizes of the leaf mdac_array

The bench compares the full-scale step of the model with the transistors at
the end of the phase and on the time to 0.15% FS, and at ss_hot, where the
specification judges it, converts a 998.5 kHz sine through an ideal 8-bit back
end for the SNDR. The parameters and the agreement at each corner are given
below, from the fresh-clone CI run of commit 5e9d556. In that run the slew
rate of each state came from the stage without its timer, with the boost held
for the whole phase and for none of it, as the steepest 0.5 ns of the
residue, and the drawn gain and DAC weights from the MIM sizes of
spice/mdac.spice.

.. include:: tables/model.rst

The model bench runs with ``signoff sim signoff/tavboost.toml model --corner
ss_hot``, and writes its parameters to parameters.json in its run folder,
which model/linearity.py reads.

12 Open items
-------------

The items below stand in signoff/pending, which every sign-off run prints.

.. include:: tables/pending.rst
