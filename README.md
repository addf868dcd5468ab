# joilc

joilc is a trimmed 2.4 GHz LC VCO hard macro in SKY130 for the local oscillator of a low-power transceiver. An NMOS cross-coupled pair drives a 2 nH differential tank. A 4-bit MIM bank picks the band and a 5-bit tail DAC sets the negative conductance. At test a successive-approximation search trims the tail until a peak detector sees the target amplitude, which also trims the start-up margin m, because the steady amplitude follows sqrt(1 - 1/m).

```
                 VDD
                  |
            +-- ind_2n --+            2 x (1 nH + 1.53 ohm), centre tap on VDD
            |            |
   OUTP ----+------------+---- OUTN ----> LO buffer
            |   bank     |            4-bit MIM bank, BANK[3:0]           drawn
            |   pair     |            nfet_01v8 cross-coupled pair        drawn
            +---- TAIL --+
                   |
               tail_dac  <---- IREF 50 uA, SW[4:0] = CODE_OUT AND EN    drawn
                   |
   OUTP, OUTN --> detector --> DET, REF --> comparator --> DECISION
                   ^ VREF                     ^ CLK inverted
                                              |
   CLK, RST_N, TRIM, CODE_IN[4:0] --> joilc_trim (SystemVerilog) --> CODE_OUT[4:0], DONE
```

The drawn core is the pair, the tail DAC and the bank, each laid out by one Magic script and extracted. The detector, comparator and drivers stay schematics.

## Blocks

| block | view | file | layout |
|---|---|---|---|
| pair | xschem leaf | xschem/pair.sch | layout/pair.tcl, A B B A B A A B with end dummies |
| tail_dac | xschem leaf | xschem/tail_dac.sch | layout/tail_dac.tcl, 8 x 8 common centroid in a dummy ring |
| bank | xschem leaf | xschem/bank.sch | layout/bank.tcl, two mirrored 4 x 4 arrays about the switches |
| detector | xschem leaf | xschem/detector.sch | |
| comparator | xschem leaf | xschem/comparator.sch | |
| core | SPICE, leaves and the estimated wiring between them | spice/core.spice | |
| ind_2n | SPICE inductor model | spice/ind_2n.spice | |
| joilc | SPICE top with kit standard-cell drivers | spice/joilc.spice | |
| joilc_trim | SystemVerilog trim logic, run in ngspice by d_cosim and Icarus | rtl/joilc_trim.sv, spice/joilc_logic.spice | |

Pictures of the three layouts are in doc/ (layout_pair.png, layout_tail_dac.png, layout_bank.png).

## Results

The figures below come from ``signoff run signoff/joilc.toml`` at commit d55b7a2 and ``signoff run signoff/core.toml`` at commit 1088609 (signoff 1.6c), which differ only in signoff/core.toml. doc/design_review.rst records the same run, and CI's run of commit eac13d8 (``.ci/run`` on a clean clone) printed the same value for every row figure. In signoff/joilc.toml every bench simulates pair, tail_dac and bank as extracted from their layouts by the project's own extraction (parallel fingers merged, all of Magic's capacitance kept), with the detector, comparator and drivers as schematics. signoff labels these rows "met on the schematic", and its notes say that the detector and comparator are simulated from their SPICE netlists with no layout. Rows of signoff/core.toml simulate each drawn leaf alone as the sign-off extracts it, one device a finger.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_tt, amplitude after production trim | 0.68 to 0.92 V | 0.816 V | | | extracted core |
| function, amplitude after production trim | 0.68 to 0.92 V | 0.816 V | 0.762 V | 0.824 V | extracted core |
| frequency, code nearest 2.44 GHz | 2.40 to 2.48 GHz | 2.436 GHz | 2.450 GHz | 2.430 GHz | extracted core |
| production_frequency, macro after the production sequence | 2.40 to 2.48 GHz | 2.436 GHz | 2.447 GHz | 2.431 GHz | extracted core |
| margin, m at the trimmed code | 1.3 to 3 | 2.01 | 2.16 | 1.81 | extracted core |
| startup_time, t90 from EN | at most 200 ns | 7.9 ns | 8.5 ns | 8.7 ns | extracted core |
| amplitude, 10 mismatch samples a corner | 0.68 to 0.92 V | 0.761 to 0.832 V | 0.747 to 0.786 V | 0.806 to 0.866 V | extracted core |
| mismatch_margin, 40 samples | at least 1.15 | | 2.10 to 2.21 | | extracted core |
| supply_current, programmed code | at most 5 mA | 2.53 mA | | | extracted core |
| phase_noise (stretch), Leeson estimate from .noise | at most -105 dBc/Hz | -116.8 | -117.5 | -116.4 | extracted core |
| detector_trip, trip against balance | within 1 mV | 0.004 mV | | | schematic |
| detector_ripple | at most 1.2 mV | 0.29 mV | 0.27 mV | 0.33 mV | schematic |
| pair_g0, g0 at a 2.3 mA bench tail | 4.7 to 10.3 mA/V | 7.18 mA/V | 8.03 mA/V | 6.33 mA/V | pair extracted |
| dac_monotonic, smallest step, 10 mismatch samples a corner | at least 50 uA | 81.1 to 94.7 uA | 77.4 to 93.8 uA | 82.8 to 95.1 uA | tail_dac extracted |
| bank_step_min, smallest step in LSB | at least 0.5 | 0.91 | 0.91 | 0.89 | bank extracted |
| bank_step_max, largest step in LSB | at most 1.5 | 1.20 | 1.18 | 1.22 | bank extracted |
| model_agreement, logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | | | | | not built, in signoff/pending |

Both drawn-core faults are caught: the tail DAC's switch bits in reverse order fail frequency at every corner, and one DAC finger on the wrong group fails LVS. pair, tail_dac and bank have no DRC error and match their schematics. The search ends on tail code 23 at tt (bank code 6), 20 at ss_cold (bank code 1) and 25 at ff_hot (bank code 12). At the five crossings of the corners every row is met on the schematic and on the extracted core (``make crossings``, doc/crossings.rst). The design notes are in doc/design_review.rst and doc/failures.rst.

## Commands

The production trim at the typical corner (band choice, search, programming and power-up) on the extracted core prints a line as each step starts, then the bank code, tail code, amplitude and frequency. It takes about 6 minutes:

    make trim

The corner crossings, outside CI, which rewrite doc/crossings.rst (about 15 minutes a view on 8 cores):

    make crossings

The layout pictures in doc/, with a Python that has the klayout module ($PYTHON_EXE on this machine):

    make pictures

The tests (trim logic in Icarus, extraction scripts, logic and tester in ngspice):

    make test

CI runs `.ci/run`, which builds everything from source (netlists, layouts and their extraction, the logic), runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the tester, built by ngspice's vlnggen), xschem, Magic 8.3, Netgen and KLayout (for the layouts and the sign-off's DRC and LVS), Tcl 8.6, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending with its reason.
