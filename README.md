# tavboost

tavboost is the first stage of a 10-bit 10 MS/s pipelined ADC on SKY130. It is a
2.5-bit flip-around MDAC that samples a 1.6 Vpp differential input on four 250 fF
MIM units per side and settles its residue to 0.15% of full scale within a 45 ns
amplify phase. Its two-stage amplifier settles by acquisition-time minimisation
through bias control: while a boost pulse is high after the amplify phase starts,
the first stage runs at a raised current for a faster slew, and after it the
second stage runs at a raised current for phase margin. A current-starved delay
chain with a 5-bit trim times the pulse, and a SystemVerilog state machine
calibrates that trim against the clock at start-up. Every analog leaf is drawn in
Magic, and every stage bench simulates the extraction of every leaf and of the
kit's standard cells.

## 1 Block diagram

    vinp/vinn --+--> [mdac: 4+4 MIM units, bottom-plate switches]   --> vresp/vresn
                |            |  summing nodes            ^
                |            v                           |
                |      [amplifier: folded cascode + CS, Miller, SC CMFB, phi1 reset,
                |                  boost bias network]
                |            ^ boost                ^ ibias, hsm
                |      [boost_timer: chain of N trimmed cells, tap k ends boost,
                |                    phase detector, boost_cal through d_cosim]
                |
                +--> [sub_adc: res_high_po ladder + 6 comparators] -- t[6:1] --> [dac_decode] --> mdac
                          ^ vrefp_adc, vrefn_adc (own pins)
    phi1/phi2 ------> [clock_gen: phi1, phi1d, phi2 and complements, kit cells]

## 2 Results

doc/datasheet.rst is the stage's datasheet: pins, operating conditions,
electrical characteristics over the four corners, the boost and calibration
sequence, noise, mismatch and linearity, power by block, layout and the model,
each figure with its run. The main figures are given below (run: `HOME=$(mktemp
-d) CI=true bash .ci/run` in a fresh clone of commit 5e9d556, which took 30
minutes on 8 cores and ended `SIGNOFF PASS` for signoff/tavboost.toml and for
signoff/amplifier.toml). The worst corner is taken over tt, ss_hot, ss_cold and
ff_cold. In the source column, extracted means that the three amplifier leaves
(amp_core, boost_bias, cmfb) were simulated from their Magic extraction,
capacitance only, while the MDAC, sub-ADC, timer and clock cells ran from
their schematics, because they were not drawn at that commit. The leaves drawn
since are not yet in these figures. The model rows take their parameters from
block runs with the extracted amplifier at the same corner.

| Row                                    | Limit          | tt       | Worst corner        | Source    | Bench      |
|----------------------------------------|----------------|----------|---------------------|-----------|------------|
| Residue error, -FS then +FS step       | <= 0.15% FS    | 0.0066   | 0.0144 (ss_hot)     | extracted | step       |
| Residue error, sine of 32 conversions  | <= 0.15% FS    | 0.0074   | tt only             | extracted | sine       |
| Residue error, every decision region   | <= 0.15% FS    | 0.0072   | 0.0145 (ss_hot)     | extracted | stair      |
| Decision errors                        | 0              | 0        | 0                   | extracted | stair      |
| Open-loop DC gain, least of 3 states   | >= 74 dB       | 88.5     | 82.4 (ss_hot)       | extracted | openloop   |
| Phase margin, slew state, in the MDAC  | >= 50 deg      | 78.2     | 77.0 (ff_cold)      | extracted | loop       |
| Phase margin, settle state, in the MDAC| >= 50 deg      | 80.7     | 79.5 (ff_cold)      | extracted | loop       |
| Phase margin, drawn amplifier alone    | >= 50 deg      | 76.9     | 76.2 (ff_cold)      | extracted | loop (amplifier) |
| CMFB phase margin                      | >= 45 deg      | 77.6     | 76.7 (ff_cold)      | extracted | cmloop     |
| Output common-mode excursion           | <= 140 mV      | 114.2    | 128.2 (ff_cold)     | extracted | step       |
| Stage power at 10 MS/s                 | <= 10 mW       | 2.95     | tt only             | extracted | sine       |
| Comparator offset, 20 samples at tt    | <= 40 mV       | 14.25    | tt only             | schematic | offset     |
| Residue offset-free error, 10 samples  | <= 0.15% FS    | 0.0134   | tt only             | extracted | mismatch   |
| Residue offset, 10 samples             | <= 240 mV      | 21.1     | tt only             | extracted | mismatch   |
| Boost width error after calibration    | <= 15%         | 0.75     | 1.79 (ss_cold)      | schematic | calib      |
| Boost width error, 10 samples at tt    | <= 15%         | 4.76     | tt only             | schematic | calib      |
| Clocks to lock                         | <= 64          | 8        | 8                   | schematic | calib      |
| Range flag, target inside the range    | 0              | 0        | 0                   | schematic | calib      |
| Range flag, target beyond code 31      | 1              | 1        | 1                   | schematic | calib_range |
| Common-mode error after power-up       | <= 50 mV       | 4.3      | 21.7 (ff_cold)      | extracted | startup    |
| Settling speed-up with boost (stretch) | >= 10%         | 17.5     | tt only             | extracted | speedup    |
| SNDR, model, 8-bit back end            | >= 57 dB       | ss_hot only | 59.75 (ss_hot)   | model     | model      |
| Model against transistors, residue     | <= 0.05% FS    | 0.0006   | 0.0060 (ff_cold)    | model     | model      |
| Model against transistors, time to 0.15% FS | <= 10%    | 5.3      | 5.3 (tt)            | model     | model      |
| Logic bench failures, reset unknowns   | 0, 0           | 0, 0     | no corner           | RTL       | rtl        |
| Setup and hold slack, route violations | >= 0, >= 0, 0  | 0.253 ns, 0.115 ns, 0 | slow and fast Liberty | routed | flow |

The SNDR at ss_hot includes the amplifier's noise, a .noise estimate of 240 uV
rms at the stage input in the settle state, which is twice the 120 uV budget of
the plan and stands in signoff/pending as out of reach by sizing
(doc/notes.rst, 9.9 and 9.10). The residue offset over the 10 mismatch samples
at tt ran from -21.1 to +18.6 mV, and the 240 mV bound is the redundancy that
the comparators leave at their 40 mV limit, referred to the residue
(doc/notes.rst, 7.1). The boost gains 11.7% at ss_hot (commit ee93792) and
16.2% at ff_cold (commit 0a41dff, every leaf extracted), where the residue
passes within 0.4 mV of the band edge, and it lengthens the settling at ss_cold
(doc/notes.rst, 9.8). Every block's shortest bench also ran at seven crossings
of process, supply, temperature and passives outside CI (`make crossings`,
schematic), and a calibration made at -40 C held its width at 85 C
(doc/crossings.rst).

## 3 Layout

Every analog leaf is drawn by a short Magic Tcl script in layout/, which places
the kit's device generators and wires them by explicit paths. Each passes
KLayout's and Magic's DRC with no error and matches its schematic in netgen in
the configuration that judges it (signoff/amplifier.toml, mdac.toml,
sub_adc.toml and timer.toml). The input pairs are common-centroid or
interdigitated rows with dummies at their ends, the two halves of every
differential cell are mirrored about one axis, the MIM halves of each MDAC side
are common-centroid about the array centre inside a ring of dummy halves, the
ladder units stand in one row with a dummy at each end, and the delay cell's
trim capacitors are built from one unit, binary by count. mdac_array carries
its summing nodes and outputs to the edge that faces the amplifier between vss
shields, so their coupling is in the extraction. The three amplifier leaves,
the only ones drawn at commit 5e9d556, have the following areas in its
fresh-clone CI run (signoff/amplifier.toml). The leaves drawn since have no
area in a recorded run yet.

| Cell       | Area (um2) |
|------------|------------|
| amp_core   | 3849       |
| boost_bias | 5408       |
| cmfb       | 810        |

A floorplan script (layout/floorplan.tcl) places the drawn leaves without
wiring them, and the wire loads of the nets between leaves at the SPICE levels
come from its pin distances.

![Drawn leaves](doc/leaves_layout.png)

![Floorplan of the drawn leaves](doc/floorplan.png)

The pictures come from `make layout-plot` at commit 0a41dff, framed by
doc/plots.py.

## 4 Use

`make` netlists the xschem leaf cells into build/netlist/, draws every leaf and
the floorplan into build/layout/ and runs the whole stage through its
full-scale step at the typical corner. `make check` builds everything, runs the
tests with pytest and runs `signoff run` on every configuration in signoff/. CI calls
`.ci/run`, which installs what the check needs and then runs `make check`.
The targets below make the records that CI is too short for.

| Target                | Record                                                                 |
|-----------------------|------------------------------------------------------------------------|
| `make layout`         | every drawn leaf and the floorplan in build/layout/                    |
| `make crossings`      | each block's shortest bench at seven crossings, doc/crossings.rst      |
| `make sweep`          | settling time against the boost width at tt, doc/boost_sweep.csv       |
| `make linearity`      | INL and DNL of the model at ss_hot over 100 seeds, doc/linearity.csv   |
| `make cold-then-hot`  | a calibration made at -40 C and then run at 85 C                       |
| `make datasheet-runs` | the speed-up at ss_hot, ss_cold and ff_cold                            |
| `make tables RUN=...` | the datasheet's tables in doc/tables/ from a sign-off run              |
| `make plots`          | the datasheet's plots in doc/ from the same runs                       |

The project needs `signoff`, the sign-off tool of this machine, which judges every
row of the specification from the project's own benches (`signoff help`). Its
last line is the verdict, and only `SIGNOFF PASS` means signed off. A row it
judges that is not met yet stands in signoff/pending, and the run then ends
`SIGNOFF OPEN`. signoff/tavboost.toml judges every row of the stage with every
leaf extracted. signoff/amplifier.toml, mdac.toml, sub_adc.toml and timer.toml
judge the drawn blocks: DRC, LVS and extraction of their leaves, and one row on
each block alone (the amplifier's loop margin, the residue error of the stage
without its timer, the largest comparator offset, the calibrated boost width). The project also needs ngspice, xschem, Magic, netgen, KLayout, Icarus
Verilog, Yosys and OpenROAD with the SKY130 kit under $PDK_ROOT, as installed
on the machine image, and Python 3 with the packages of requirements.txt.

## 5 Files

The project files are laid out as follows.

| Folder     | Content                                                         |
|------------|-----------------------------------------------------------------|
| xschem/    | leaf cells                                                      |
| layout/    | Magic Tcl scripts of the drawn leaves and the floorplan, render |
| spice/     | levels above the leaf cells, up to tavboost_stage               |
| benches/   | ngspice decks and their measurement scripts                     |
| rtl/, tb/  | boost_cal and its Icarus benches                                |
| flow/      | OpenROAD flow of boost_cal                                      |
| model/     | Python behavioural model                                        |
| tests/     | pytest tests and the planted faults in faults/                  |
| doc/       | datasheet with its tables and plots, design review, notes, crossings, records |
| signoff/   | configuration, locked limits, pending list                      |
