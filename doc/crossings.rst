.. ==========================================================================
.. crossings.rst         block benches at the corner crossings
.. ==========================================================================

Corner crossings
================

1 Crossings
-----------

The stage is signed off at four corners (tt, ss_hot, ss_cold and ff_cold)
that move the process, the supply, the temperature and the passives
together. The crossings below combine them in the other ways that the ranges
of the specification allow: slow and cold with low passives, fast and hot at
the low supply with passives either way, slow and hot with low passives, fast
and cold with high passives, and the two skewed processes at nominal supply
and temperature. Each block's shortest bench ran once at every crossing,
outside CI, and every figure met its row.

The crossings are the corners of benches/crossings.toml, which includes the
bench files of signoff/benches/ but not the locked limits file with its
corners. Its own tt corner is there only because rows of those files name
it, and make crossings does not run it. The crossings are listed in the following table.

==============  =======  ======  ===========  =====================
Name            Process  Supply  Temperature  Resistors, capacitors
==============  =======  ======  ===========  =====================
ss_cold_rclow   ss       1.7 V   -40 C        low
ff_hot_rclow    ff       1.7 V   85 C         low
ff_hot_rchigh   ff       1.7 V   85 C         high
ss_hot_rclow    ss       1.7 V   85 C         low
ff_cold_rchigh  ff       1.9 V   -40 C        high
sf              sf       1.8 V   27 C         typical
fs              fs       1.8 V   27 C         typical
==============  =======  ======  ===========  =====================

2 Runs
------

``make crossings`` runs each bench at the seven crossings with one command,

::

    signoff sim benches/crossings.toml BENCH \
        --corner ss_cold_rclow,ff_hot_rclow,ff_hot_rchigh,ss_hot_rclow,ff_cold_rchigh,sf,fs \
        --schematic --samples 0 -j 2 --out build/crossings/BENCH

and collects the printed figures in build/crossings/figures.txt. Every run is
on the schematic with no mismatch sample. The runs were made on the working
tree with the amplifier as SPICE level, while the amplifier leaves were being
drawn, so the tree moved between benches. Each run folder keeps the netlist
that it simulated (cells.spice). The leaf schematics of amp_core, cmfb and
boost_bias had lost their wire-load capacitors to the drawn leaves in every
run, so the nets inside those leaves carry device capacitance only, and the
lag resistors of boost_bias were at the drawable width of 1.41 um. The
bootswitch had its isolated p-well junction as a capacitance. The reference
mirrors of boost_bias had one finger in the openloop, cmloop and step runs
and four in the loop run. Each bench ran on one netlist at all seven
crossings, as listed in the following table with the commit at its start
and the wall time of one run on one thread.

========  =========  =======  =============
Bench     Block      Commit   Time of a run
========  =========  =======  =============
openloop  amplifier  356733e  1 to 2 s
loop      amplifier  ad76404  6 to 17 s
cmloop    amplifier  356733e  1 s
offset    sub_adc    a75fa5b  36 to 68 s
switch    sub_adc    ad76404  1 to 3 s
calib     timer      3c9a8ae  41 to 55 s
step      stage      3b3ad14  194 to 317 s
========  =========  =======  =============

3 Amplifier
-----------

The open-loop gain (``signoff sim benches/crossings.toml openloop --corner``
each crossing ``--schematic --samples 0``, schematic) is given in the
following table. It is lowest in the slew state at ss_hot_rclow, 6.2 dB above
its row.

==================  =============  =============  ============  =============  ============  ==============  ======  ======
Figure              Row            ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf      fs
==================  =============  =============  ============  =============  ============  ==============  ======  ======
dc_gain_settle_db                  91.626         83.295        83.295         82.54         93.703          90.457  88.722
dc_gain_nominal_db                 92.585         84.537        84.537         83.998        94.306          91.117  89.705
dc_gain_slew_db                    88.146         81.306        81.306         80.193        90.913          87.7    86.287
dc_gain_db          dc_gain >= 74  88.146         81.306        81.306         80.193        90.913          87.7    86.287
==================  =============  =============  ============  =============  ============  ==============  ======  ======

The loop margins at the stage's feedback factor (loop bench, same command,
schematic) are given in the following table. The mid and top figures are
the loop at mid-scale and at the top code, and f_cross and p_cross are the
range of the four crossover frequencies (Hz) and phases (deg).

=================  ===============  ======================  ======================  =====================  =====================  ======================  ======================  ======================
Figure             Row              ss_cold_rclow           ff_hot_rclow            ff_hot_rchigh          ss_hot_rclow           ff_cold_rchigh          sf                      fs
=================  ===============  ======================  ======================  =====================  =====================  ======================  ======================  ======================
pm_slew_mid_deg                     81.16                   77.295                  81.608                 77.213                 84.291                  80.971                  80.366
pm_slew_top_deg                     80.415                  77.228                  81.398                 77.158                 82.865                  79.974                  80.079
pm_settle_mid_deg                   83.363                  79.96                   83.675                 79.886                 86.201                  83.356                  82.573
pm_settle_top_deg                   82.328                  79.807                  83.41                  79.738                 84.709                  82.185                  82.22
pm_slew_deg        pm_slew >= 50    80.415                  77.228                  81.398                 77.158                 82.865                  79.974                  80.079
pm_settle_deg      pm_settle >= 50  82.328                  79.807                  83.41                  79.738                 84.709                  82.185                  82.22
ugf_slew_mhz                        93.669                  62.922                  51.046                 68.109                 72.272                  70.365                  63.865
ugf_settle_mhz                      77.704                  53.165                  42.996                 57.314                 60.068                  58.272                  53.864
f_cross                             7.2556e+07..9.3669e+07  5.2437e+07..6.2922e+07  4.234e+07..5.1046e+07  5.631e+07..6.8109e+07  5.6629e+07..7.2272e+07  5.4972e+07..7.0365e+07  5.2708e+07..6.3865e+07
p_cross                             -99.585..-96.637        -102.77..-100.04        -98.602..-96.325       -102.84..-100.11       -97.135..-93.799        -100.03..-96.644        -99.921..-97.427
=================  ===============  ======================  ======================  =====================  =====================  ======================  ======================  ======================

The common-mode loop margins (cmloop bench, same command, schematic) are
given in the following table, frequencies in Hz and phases in degrees.

==========  ================  =============  ============  =============  ============  ==============  ==========  ==========
Figure      Row               ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf          fs
==========  ================  =============  ============  =============  ============  ==============  ==========  ==========
pm_slew                       78.126         77.359        80.033         77.047        81.357          79.254      79.126
pm_settle                     80.552         79.361        81.621         79.35         82.796          81.21       80.89
pm_deg      cm_loop_pm >= 45  78.126         77.359        80.033         77.047        81.357          79.254      79.126
ugf_cm_mhz                    50.186         34.464        28.737         37.424        38.812          37.795      36.206
f_slew                        5.0186e+07     3.4464e+07    2.8737e+07     3.7424e+07    3.8812e+07      3.7795e+07  3.6206e+07
p_slew                        -101.87        -102.64       -99.967        -102.95       -98.643         -100.75     -100.87
f_settle                      4.0406e+07     2.8815e+07    2.3933e+07     3.0814e+07    3.2026e+07      3.0802e+07  3.0078e+07
p_settle                      -99.448        -100.64       -98.379        -100.65       -97.204         -98.79      -99.11
==========  ================  =============  ============  =============  ============  ==============  ==========  ==========

4 Sub-ADC
---------

The comparator trip points of the nominal circuit (offset bench, same
command with no mismatch sample, schematic) are given in the following
table. The offsets are those of the ladder and of the bench's 0.5 mV search
step, because the circuit carries no mismatch. The comparator_offset and
offset_repeat rows are judged on 20 mismatch samples and sub_adc_power at
tt alone, so they are given here for reference. The rise and fall figures are decision times in seconds,
the currents are in amperes.

==============  ==========================  =============  ============  =============  ============  ==============  ===========  ===========
Figure          Row                         ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf           fs
==============  ==========================  =============  ============  =============  ============  ==============  ===========  ===========
offset1_mv                                  2.75           2.75          1.75           2.75          2.25            2.25         2.25
offset2_mv                                  1.25           0.75          0.75           1.25          1.25            1.25         1.25
offset3_mv                                  0.75           0.25          0.25           0.25          0.25            0.25         0.25
offset4_mv                                  -0.25          -0.25         -0.25          -0.25         -0.25           -0.25        -0.75
offset5_mv                                  -1.75          -1.25         -1.25          -1.25         -1.25           -1.25        -1.75
offset6_mv                                  -2.75          -2.25         -1.75          -2.75         -2.25           -2.25        -2.25
offset_max_mv   comparator_offset <= 40     2.75           2.75          1.75           2.75          2.25            2.25         2.25
repeat_changes  offset_repeat <= 0          0              0             0              0             0               0            0
decision_ns     comparator_decision <= 1.5  0.93175        0.53871       0.53853        0.75653       0.4425          0.58919      0.55841
power_uw        sub_adc_power <= 1100       517.59         542.43        524.48         540.53        572.12          556.71       558.63
idd_ua                                      256.48         273.42        273.88         272.22        268.74          271.47       272.14
ladder_ua                                   101.75         96.438        72.961         96.799        76.529          84.857       85.318
idd                                         -0.00025648    -0.00027342   -0.00027388    -0.00027222   -0.00026874     -0.00027147  -0.00027214
irefp                                       -0.00010175    -9.6438e-05   -7.2961e-05    -9.6799e-05   -7.6529e-05     -8.4857e-05  -8.5318e-05
irefn                                       0.00010144     9.5502e-05    7.1934e-05     9.6148e-05    7.6017e-05      8.4543e-05   8.4313e-05
rise2                                       7.4731e-10     4.1798e-10    4.0525e-10     5.6577e-10    3.2621e-10      4.6585e-10   4.2471e-10
rise3                                       7.2375e-10     4.1454e-10    4.0935e-10     5.7574e-10    3.2223e-10      4.699e-10    4.2832e-10
rise4                                       7.3049e-10     4.1095e-10    4.0796e-10     5.6252e-10    3.1899e-10      4.6326e-10   4.2978e-10
rise5                                       7.4615e-10     4.0853e-10    4.1435e-10     5.6648e-10    3.2669e-10      4.5873e-10   4.3296e-10
rise6                                       7.5452e-10     4.1138e-10    4.0621e-10     5.8923e-10    3.4222e-10      4.6491e-10   4.2847e-10
riseb1                                      7.77e-10       4.1492e-10    3.9985e-10     6.0306e-10    3.405e-10       4.6934e-10   4.3917e-10
fallb2                                      8.8833e-10     5.3871e-10    5.2593e-10     7.1557e-10    4.2459e-10      5.8282e-10   5.4682e-10
fallb3                                      8.5961e-10     5.3077e-10    5.2546e-10     7.3032e-10    4.2133e-10      5.8919e-10   5.499e-10
fallb4                                      8.6735e-10     5.2501e-10    5.2479e-10     7.1699e-10    4.1769e-10      5.832e-10    5.518e-10
fallb5                                      8.8691e-10     5.309e-10     5.3854e-10     7.1737e-10    4.2497e-10      5.7621e-10   5.5579e-10
fallb6                                      8.9638e-10     5.348e-10     5.2787e-10     7.4874e-10    4.425e-10       5.8082e-10   5.5013e-10
fall1                                       9.3175e-10     5.3355e-10    5.1822e-10     7.5653e-10    4.4023e-10      5.8729e-10   5.5841e-10
==============  ==========================  =============  ============  =============  ============  ==============  ===========  ===========

The on-resistance of the mid-rail switches (switch bench, same command,
schematic) is given in the following table.

=================  ====================  =============  ============  =============  ============  ==============  =======  =======
Figure             Row                   ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf       fs
=================  ====================  =============  ============  =============  ============  ==============  =======  =======
ron_boot_ohm       ron_boot <= 1500      811.93         877.26        818.67         1125.9        524.98          726.53   817.15
ron_boot_span_ohm  ron_boot_span <= 110  61.577         58.497        37.706         79.104        15.182          31.082   42.34
ron_tgate_ohm      ron_tgate <= 13000    4819.7         1948.2        1948.2         3140.3        1461.2          2340.6   2039.1
boot_stress_ratio  boot_stress <= 1.0    0.98776        0.89689       0.93653        0.96814       0.97222         0.98743  0.91885
=================  ====================  =============  ============  =============  ============  ==============  =======  =======

5 Timer
-------

The calibrated boost width (calib bench, same command, nominal circuit,
schematic) is given in the following table, with the timer's supply current
in microamperes and amperes.

===============  =================  =============  ============  =============  ============  ==============  ===========  ===========
Figure           Row                ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf           fs
===============  =================  =============  ============  =============  ============  ==============  ===========  ===========
width_error_pct  boost_width <= 15  2.325          0.4167        0.7643         1.282         1.06            1.122        0.1385
lock_clocks      boost_lock <= 64   8              8             8              8             8               8            8
supply_ua                           29.122         40.911        40.889         33.069        39.791          36.632       34.594
idd                                 -2.9122e-05    -4.0911e-05   -4.0889e-05    -3.3069e-05   -3.9791e-05     -3.6632e-05  -3.4594e-05
===============  =================  =============  ============  =============  ============  ==============  ===========  ===========

6 Stage
-------

The residue of the full-scale step (step bench, same command, schematic) is
given in the following table.

=================  =====================  =============  ============  =============  ============  ==============  ========  ========
Figure             Row                    ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf        fs
=================  =====================  =============  ============  =============  ============  ==============  ========  ========
residue_error_pct  residue_error <= 0.15  0.009237       0.01502       0.01242        0.01762       0.001739        0.004016  0.009548
cm_excursion_mv    cm_excursion <= 140    85.96          121.4         125.6          86.16         135.3           124.8     110.2
=================  =====================  =============  ============  =============  ============  ==============  ========  ========

7 Runs beyond the crossing set
------------------------------

The cm_excursion row is bounded by the output swing at which the gain falls
to its 74 dB floor at ss_hot, less the 400 mV residue swing. The largest
excursion at the crossings is at ff_cold_rchigh, 4.7 mV under that bound, so
the swing limit was measured at the crossings too (``signoff sim
benches/crossings.toml headroom --corner`` the seven crossings
``--schematic --samples 0 -j 2 --out build/runs/cross/headroom``, schematic,
tree of commit ad76404). The limits per side are given in the following
table, in millivolts. Every crossing leaves at least 147 mV (ss_hot_rclow)
for the common mode, and the fast crossings with the largest excursions
leave 168 to 335 mV.

============================  =============  ============  =============  ============  ==============  =====  =====
Figure                        ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf     fs
============================  =============  ============  =============  ============  ==============  =====  =====
swing_limit_settle_mv         660.3          567.6         567.6          547.5         745.4           695.8  679.9
swing_limit_slew_mv           652.1          570.8         570.8          551.0         734.6           693.3  677.3
excursion allowed (mV)        252.1          167.6         167.6          147.5         334.6           293.3  277.3
============================  =============  ============  =============  ============  ==============  =====  =====

To see what the missing wire loads of the amplifier leaves are worth, the
step ran twice more at ss_hot_rclow on the tree of commit ad76404, once on
the leaf netlists as they were and once with the wire-load capacitors of
commit 4794313 put back into amp_core, cmfb and boost_bias (``signoff sim``
with a copy of benches/crossings.toml whose leaf netlists carry them,
``step --corner ss_hot_rclow --schematic --samples 0``, out folders
build/runs/cross/wired/step_bare_ss_hot_rclow and
build/runs/cross/wired/step_ss_hot_rclow). The results are given in the
following table. The wire loads move the residue error by less than
0.001% FS.

===========================  =================  ===============
Leaf netlists                residue_error_pct  cm_excursion_mv
===========================  =================  ===============
without wire loads           0.01548            85.47
with wire loads              0.01539            82.90
===========================  =================  ===============

8 Earlier runs on the kit's p-well junction
-------------------------------------------

The switch and loop benches first ran on the tree of commit 356733e, whose
bootswitch carried its isolated p-well junction as the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn device and whose boost_bias
reference mirrors had one finger. The switch run at ss_hot_rclow took 545 s
against 1 to 3 s at the other crossings. The first offset runs at
ss_cold_rclow and ff_hot_rclow, on the tree of commit 4794313 with the same
junction device, had not finished after 21 minutes when they were stopped,
and gave no figure. Both benches were run again once the junction
had become a capacitance (sections 3 and 4). The figures of the first runs
are given in the following table for the switch bench (same command,
schematic).

=================  ====================  =============  ============  =============  ============  ==============  =======  =======
Figure             Row                   ss_cold_rclow  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ff_cold_rchigh  sf       fs
=================  ====================  =============  ============  =============  ============  ==============  =======  =======
ron_boot_ohm       ron_boot <= 1500      814.38         857.1         805.41         1101.9        524.31          727.03   809.82
ron_boot_span_ohm  ron_boot_span <= 110  67.543         38.888        24.343         56.501        13.923          30.421   35.622
ron_tgate_ohm      ron_tgate <= 13000    4819.6         1948.2        1948.2         3140.3        1461.2          2340.4   2039.1
boot_stress_ratio  boot_stress <= 1.0    0.98673        0.91875       0.97708        0.90682       0.99139         0.98679  0.92236
=================  ====================  =============  ============  =============  ============  ==============  =======  =======

The figures of the first loop runs are given in the following table (same
command, schematic).

=================  ===============  ======================  ======================  ======================  ======================  ======================  ======================  ======================
Figure             Row              ss_cold_rclow           ff_hot_rclow            ff_hot_rchigh           ss_hot_rclow            ff_cold_rchigh          sf                      fs
=================  ===============  ======================  ======================  ======================  ======================  ======================  ======================  ======================
pm_slew_mid_deg                     82.507                  78                      82.298                  78.054                  85.278                  81.947                  81.117
pm_slew_top_deg                     81.679                  77.897                  82.042                  77.987                  83.72                   80.85                   80.798
pm_settle_mid_deg                   84.226                  80.332                  84.09                   80.309                  86.863                  83.949                  83.004
pm_settle_top_deg                   83.117                  80.169                  83.805                  80.152                  85.254                  82.692                  82.628
pm_slew_deg        pm_slew >= 50    81.679                  77.897                  82.042                  77.987                  83.72                   80.85                   80.798
pm_settle_deg      pm_settle >= 50  83.117                  80.169                  83.805                  80.152                  85.254                  82.692                  82.628
ugf_slew_mhz                        101.43                  65.135                  52.852                  72.074                  75.713                  74.197                  66.925
ugf_settle_mhz                      86.116                  55.776                  45.117                  61.71                   64.033                  62.534                  57.341
f_cross                             7.9714e+07..1.0143e+08  5.4969e+07..6.5135e+07  4.4397e+07..5.2852e+07  6.0555e+07..7.2074e+07  6.0093e+07..7.5713e+07  5.8712e+07..7.4197e+07  5.6014e+07..6.6925e+07
p_cross                             -98.321..-95.774        -102.1..-99.668         -97.958..-95.91         -102.01..-99.691        -96.28..-93.137         -99.15..-96.051         -99.202..-96.996
=================  ===============  ======================  ======================  ======================  ======================  ======================  ======================  ======================

9 Calibration cold, then run hot
--------------------------------

A part calibrated at -40 C keeps its trim code when it warms, and boost_cal
then tracks by at most one code every 16 clocks. ngspice sets the device
temperature once per run, so the case runs as two runs that carry the code
from one to the other. The cold run calibrates the timer at tt, 1.8 V and
-40 C over 50 periods and reads the code from the trim lines after
cal_done. The hot run takes the same timer netlist at tt, 1.8 V and 85 C,
with an unchanged boost_cal started in tracking at that code with cal_done
high (the wrapper tb/boost_cal_warm.sv forces its state for the first
nanosecond), and runs 200 periods. Its clocks count from its start, and its
final code must hold over the last 32 clocks. Both runs are schematic,
because the timer is not drawn.

The runs gave the following figures (run: make cold-then-hot at commit
0135273, corners tt_cold and tt_hot of benches/warm.toml, schematic). A
negative error is a short pulse, and the error at the final code is the
largest over the periods that hold it.

===================================  ========
Figure                               Value
===================================  ========
Cold width error after calibration   1.84%
Cold lock clocks                     8
Code found cold                      11
Width error at 85 C, first periods   -2.58%
Clocks until within 15%              0
Clocks until the final code          0
Final code                           11
Largest error at the final code      2.58%
===================================  ========

The drift of about 18% that the design review assumed does not appear at
tt. At code 11 the settled width is 1.79% short at -40 C and 1.67% short at
85 C, so tracking holds code 11 through all twelve decisions of the hot
run. The starve current is a copy of ibias, which the bench supplies at
10 uA at every temperature, so a bias current with its own temperature
coefficient moves the width in proportion. The first pulse of the hot run is
0.9 points shorter than the settled ones while the starve bias leaves its
operating point, and the first-period figure includes it.

To watch tracking over a drift of that size, the hot run was also started
six codes below the cold code (run: make cold-then-hot WARM_SHIFT=-6
WARM_OUT=build/runs/warm/shift at the same commit, same corners,
schematic). It gave the following figures.

===================================  ========
Figure                               Value
===================================  ========
Start code                           5
Width error at 85 C, first periods   -22.2%
Clocks until within 15%              32
Clocks until the final code          96
Final code                           11
Largest error at the final code      1.94%
===================================  ========

One code is 3.3% of the target at 85 C. The cold run takes about 1.5 and
the hot run about 6 CPU minutes on one thread.

10 Findings
-----------

No figure missed its row at a crossing and no block stopped working, so no
crossing adds a row. The crossings showed the following margins.

- The loop crossover is lowest at ff_hot_rchigh, 43.0 MHz in the settle
  state, 3.0 MHz above the 40 MHz budget. At ss_hot it is 46.4 MHz on the
  same tree (``signoff sim signoff/tavboost.toml loop --corner
  ss_hot,ss_cold,ff_cold,tt --schematic --samples 0``, schematic). At equal
  supply, temperature and passives the fast process gives the lower
  crossover (53.2 MHz at ff_hot_rclow against 57.3 MHz at ss_hot_rclow), so
  the slowest loop is fast and hot with high capacitors, and the crossover
  budget must hold there as well as at ss_hot.
- The common-mode excursion reaches 135.3 mV at ff_cold_rchigh against the
  140 mV row, which is taken from the headroom at ss_hot. That crossing has
  the most headroom of all (section 7), so the row is conservative there.
- The bootswitch stress reaches 0.988 of vdd at ss_cold_rclow, 1.2% under
  its row.
- The residue error is highest at ss_hot_rclow, 0.0176% FS, far inside its
  row.
