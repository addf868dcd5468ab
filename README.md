# joilc

joilc is a trimmed 2.4 GHz LC VCO hard macro in SKY130 for the local oscillator of a low-power transceiver. An NMOS cross-coupled pair drives a 2 nH differential tank. A 4-bit MIM bank picks the band and a 5-bit tail DAC sets the negative conductance. At test a successive-approximation search trims the tail until a peak detector sees the target amplitude, which also trims the start-up margin m, because the steady amplitude follows sqrt(1 - 1/m).

```
                 VDD
                  |
            +-- ind_2n --+            2 x (1 nH + 1.53 ohm), centre tap on VDD
            |            |
   OUTP ----+------------+---- OUTN ----> LO buffer
            |   bank     |            4-bit MIM bank, BANK[3:0]
            |   pair     |            nfet_01v8 cross-coupled pair
            +---- TAIL --+
                   |
               tail_dac  <---- IREF 50 uA, SW[4:0] = CODE_OUT AND EN
                   |
   OUTP, OUTN --> detector --> DET, REF --> comparator --> DECISION
                   ^ VREF                     ^ CLK inverted
                                              |
   CLK, RST_N, TRIM, CODE_IN[4:0] --> joilc_trim (SystemVerilog) --> CODE_OUT[4:0], DONE
```

## Blocks

| block | view | file |
|---|---|---|
| pair | xschem leaf | xschem/pair.sch |
| tail_dac | xschem leaf | xschem/tail_dac.sch |
| bank | xschem leaf | xschem/bank.sch |
| detector | xschem leaf | xschem/detector.sch |
| comparator | xschem leaf | xschem/comparator.sch |
| core | SPICE, leaves and estimated wiring | spice/core.spice |
| ind_2n | SPICE inductor model | spice/ind_2n.spice |
| joilc | SPICE top with kit standard-cell drivers | spice/joilc.spice |
| joilc_trim | SystemVerilog trim logic, run in ngspice by d_cosim and Icarus | rtl/joilc_trim.sv, spice/joilc_logic.spice |

## Results

All figures below are from the CI run of this design (``signoff run signoff/joilc.toml`` within ``.ci/run``, signoff 1.6c), with every block as schematic transistors and estimated wiring. No block is drawn yet, so rows that the specification judges on the extracted core stand on the schematic.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt, amplitude after production trim | 0.68 to 0.92 V | 0.817 V | | | met on the schematic |
| function, amplitude after production trim | 0.68 to 0.92 V | 0.817 V | 0.760 V | 0.828 V | met on the schematic |
| frequency, code nearest 2.44 GHz | 2.40 to 2.48 GHz | 2.429 GHz | 2.436 GHz | 2.448 GHz | met on the schematic |
| margin, m at the trimmed code | 1.3 to 3 | 2.00 | 2.15 | 1.80 | met on the schematic |
| startup_time, t90 from EN | at most 200 ns | 8.0 ns | 8.4 ns | 8.9 ns | met on the schematic |
| amplitude, 10 mismatch samples a corner | 0.68 to 0.92 V | 0.783 to 0.842 V | 0.748 to 0.804 V | 0.793 to 0.865 V | met on the schematic |
| mismatch_margin, 40 samples | at least 1.15 | | 2.12 to 2.22 | | met on the schematic |
| supply_current, programmed code | at most 5 mA | 2.53 mA | | | met on the schematic |
| phase_noise (stretch), Leeson estimate | at most -105 dBc/Hz | -116.8 | -118.3 | -115.6 | met on the schematic |
| detector_trip, trip against balance | within 1 mV | 0.004 mV | | | met on the schematic |
| detector_ripple | at most 1.2 mV | 0.29 mV | 0.27 mV | 0.33 mV | met on the schematic |
| model_agreement, logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | | | | | not built, in signoff/pending |

The search ends on tail code 23 at tt (bank code 6), 20 at ss_cold (bank code 1) and 25 at ff_hot (bank code 12). The design notes are in doc/design_review.rst and doc/failures.rst.

## Commands

The production trim at the typical corner (band choice, search, programming and power-up) prints the bank code, tail code, amplitude and frequency:

    make trim

The tests (trim logic in Icarus, extraction scripts, logic and tester in ngspice):

    make test

CI runs `.ci/run`, which builds everything from source, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the tester, built by ngspice's vlnggen), xschem, Tcl 8.6, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending with its reason.
