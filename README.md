# tavboost

tavboost is the first stage of a 10-bit 10 MS/s pipelined ADC on SKY130. It is a
2.5-bit flip-around MDAC that samples a 1.6 Vpp differential input on four 250 fF
MIM units per side and settles its residue to 0.15% of full scale within a 45 ns
amplify phase. Its two-stage amplifier settles by acquisition-time minimisation
through bias control: while a boost pulse is high after the amplify phase starts,
the first stage runs at a raised current for a faster slew, and after it the
second stage runs at a raised current for phase margin. A current-starved delay
chain with a 5-bit trim times the pulse, and a SystemVerilog state machine
calibrates that trim against the clock at start-up.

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

The stage gives the following figures on the schematic with estimated wire
loads (run: `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of
commit c8f3655, whose `signoff run signoff/tavboost.toml` took 33 minutes on
8 cores and ended `SIGNOFF PASS`). The worst corner is taken
over tt, ss_hot, ss_cold and ff_cold. The amplifier is not drawn yet, so no
figure comes from an extracted layout. The SNDR and the agreement come from the
model, with its parameters from block runs at the same corner.

| Row                                    | Limit           | tt       | Worst corner      | Bench    |
|----------------------------------------|-----------------|----------|-------------------|----------|
| Residue error, -FS then +FS step       | <= 0.15% FS     | 0.0034   | 0.0127 (ss_hot)   | step     |
| Residue error, sine of 32 conversions  | <= 0.15% FS     | 0.0071   | tt only           | sine     |
| Residue error, every decision region   | <= 0.15% FS     | 0.0037   | 0.0130 (ss_hot)   | stair    |
| Decision errors                        | 0               | 0        | 0                 | stair    |
| Open-loop DC gain                      | >= 74 dB        | 89.9     | 82.5 (ss_hot)     | openloop |
| Phase margin, slew state               | >= 50 deg       | 78.0     | 77.0 (ff_cold)    | loop     |
| Phase margin, settle state             | >= 50 deg       | 80.4     | 79.6 (ff_cold)    | loop     |
| CMFB phase margin                      | >= 45 deg       | 78.9     | 77.9 (ff_cold)    | cmloop   |
| Stage power at 10 MS/s                 | <= 10 mW        | 3.14     | tt only           | sine     |
| Comparator offset, 20 samples at tt    | <= 40 mV        | 11.75    | tt only           | offset   |
| Boost width error after calibration    | <= 15%          | 0.75     | 1.79 (ss_cold)    | calib    |
| Boost width error, 10 samples at tt    | <= 15%          | 4.76     | tt only           | calib    |
| Clocks to lock                         | <= 64           | 8        | 8                 | calib    |
| Common-mode error after power-up       | <= 50 mV        | 5.8      | 22.0 (ff_cold)    | startup  |
| Settling speed-up with boost (stretch) | >= 10%          | 15.9     | tt only           | speedup  |
| SNDR, model, 8-bit back end            | >= 57 dB        | 60.8     | 60.7 (ss_hot)     | model    |
| Model against transistors              | <= 0.05% FS     | 0.0044   | 0.0120 (ff_cold)  | model    |
| Logic bench failures, reset unknowns   | 0, 0            | 0, 0     | no corner         | rtl      |
| Setup and hold slack, route violations | >= 0, >= 0, 0   | 0.19 ns, 0.105 ns, 0 | slow and fast Liberty | flow |

The fitted aperture delay of the sine record is 0.04 ns. Power counts vdd with
ibias, the four references and vcm. The amplifier's input-referred noise is
about 0.25 mV rms by a .noise estimate of the settle state, twice its 0.12 mV
budget, and is not yet a parameter of the model.

## 3 Use

`make` netlists the xschem leaf cells into build/netlist/ and runs the whole
stage through its full-scale step at the typical corner. `make check` builds
everything, runs the tests with pytest and runs `signoff run` on each
configuration in signoff/. CI calls `.ci/run`, which installs what the check
needs and then runs `make check`. `make sweep` runs the boost-width sweep at the
typical corner and records it in doc/boost_sweep.csv.

The project needs `signoff`, the sign-off tool of this machine, which judges every
row of the specification from the project's own benches (`signoff help`). Its
last line is the verdict, and only `SIGNOFF PASS` means signed off. A row it
judges that is not met yet stands in signoff/pending, and the run then ends
`SIGNOFF OPEN`. Its one configuration today, signoff/tavboost.toml, judges the
rows on the schematic and ends `SIGNOFF PASS` on it. The parts it cannot see
yet, because they are not built, stand in signoff/pending too: the drawn and
extracted amplifier on which the residue and phase-margin rows must hold, with
its own configuration of kind analog, the crossing runs and the layout fault.
The stage is signed off only once those are built and the run still ends
`SIGNOFF PASS`. It also needs ngspice,
xschem, Icarus Verilog, Yosys and OpenROAD with the SKY130 kit under $PDK_ROOT,
as installed on the machine image, and Python 3 with the packages of
requirements.txt.

## 4 Files

The project files are laid out as follows.

| Folder     | Content                                                         |
|------------|-----------------------------------------------------------------|
| xschem/    | leaf cells                                                      |
| spice/     | levels above the leaf cells, up to tavboost_stage               |
| benches/   | ngspice decks and their measurement scripts                     |
| rtl/, tb/  | boost_cal and its Icarus benches                                |
| flow/      | OpenROAD flow of boost_cal                                      |
| model/     | Python behavioural model                                        |
| tests/     | pytest, cases/, fixtures/, faults/                              |
| doc/       | design review, design notes, boost sweep record                 |
| signoff/   | configuration, locked limits, pending list                      |
