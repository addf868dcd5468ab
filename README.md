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

RESULTS_TABLE

## Commands

The production trim at the typical corner (band choice, search, programming and power-up) prints the bank code, tail code, amplitude and frequency:

    make trim

The tests (trim logic in Icarus, extraction scripts, logic and tester in ngspice):

    make test

CI runs `.ci/run`, which builds everything from source, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the tester, built by ngspice's vlnggen), xschem, Tcl 8.6, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending with its reason.
