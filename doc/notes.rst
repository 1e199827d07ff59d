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
