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

RESULTS_TABLE

## 3 Use

`make` netlists the xschem leaf cells into build/netlist/ and runs the whole
stage through its full-scale step at the typical corner. `make check` builds
everything, runs the tests with pytest and runs `signoff run` on each
configuration in signoff/. CI calls `.ci/run`, which installs what the check
needs and then runs `make check`. `make sweep` runs the boost-width sweep at the
typical corner and records it in doc/boost_sweep.csv.

The project needs `signoff`, the sign-off tool of this machine, which judges every
row of the specification from the project's own benches (`signoff help`). Its
last line is the verdict, and only `SIGNOFF PASS` means signed off. While rows
stand in signoff/pending the run ends `SIGNOFF OPEN`. It also needs ngspice,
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
