# joilc

joilc is a trimmed 2.4 GHz LC VCO hard macro in SKY130 for the local oscillator of a low-power transceiver. An NMOS cross-coupled pair drives a 2 nH differential tank. A 4-bit MIM bank picks the band and a 5-bit tail DAC sets the negative conductance. At test a successive-approximation search trims the tail until a peak detector sees the target amplitude, which also trims the start-up margin m, because the steady amplitude follows sqrt(1 - 1/m).

```
                       VDD
                        |  rvdd (VDD route)
                +---- ind_2n ----+        2 x (1 nH + 1.53 ohm), centre tap, outside the macro
   OUTP pin ----+                +---- OUTN pin ----> LO buffer
                |  leads         |        strap R and L by formula (spice/leads.spice)
  ..............|................|.............................. joilc_core, drawn, one cell
  :     tankp --+----------------+-- tankn                                                 :
  :             |   bank         |        4-bit MIM bank  <---- BANK[3:0] through buffers  :
  :             |   varactor     |  <---- VTUNE, cap_var_hvt fine tuning                   :
  :             |   pair         |        nfet_01v8 cross-coupled pair                     :
  :             +----- TAIL -----+                                                         :
  :                     |                                                                  :
  :                 tail_dac  <---- IREF 50 uA, switches = CODE[4:0] AND EN (kit and2)     :
  :                                                                                        :
  :  tankp, tankn --> detector --> DET, REF --> comparator --> buffer --> DECISION         :
  :                    ^ VREF                    ^ CLK inverted                            :
  :........................................................................................:
   CLK, RST_N, TRIM, CODE_IN[4:0], DECISION --> joilc_trim (SystemVerilog) --> CODE_OUT[4:0] = CODE, DONE
```

Six analog leaves are drawn, each laid out by one Magic script and extracted. joilc_core, the hard macro, places all six and a row of the kit's driver cells in one drawn cell of 168 x 307 um, with its pins on the edges and a LEF written by Magic. Every bench of the whole circuit simulates the macro as extracted in one piece, with the resistance and inductance of its tank straps and VDD route from the drawn geometry in spice/leads.spice, and reads the swing at the pins. A PLL tunes the band in use through VTUNE, and the production trim runs in the band of each channel.

## Blocks

| block | view | file | layout |
|---|---|---|---|
| pair | xschem leaf | xschem/pair.sch | layout/pair.tcl, A B B A B A A B with end dummies |
| tail_dac | xschem leaf | xschem/tail_dac.sch | layout/tail_dac.tcl, 8 x 8 common centroid in a dummy ring |
| bank | xschem leaf | xschem/bank.sch | layout/bank.tcl, two mirrored 4 x 4 arrays about the switches |
| detector | xschem leaf | xschem/detector.sch | layout/detector.tcl, followers A B B A with end dummies, sinks and filters mirrored |
| comparator | xschem leaf | xschem/comparator.sch | layout/comparator.tcl, cross-quad input pair with dummies, latch and precharge mirrored |
| varactor | xschem leaf, two cap_var_hvt halves a side on two bias taps | xschem/varactor.sch | layout/varactor.tcl, both sides mirrored about the tank's axis, divider on the axis |
| drivers | kit standard cells: clock inverter, decision, enable and bank buffers, unit-switch AND gates | spice/drivers.spice | layout/drivers.tcl, one row of sky130_fd_sc_hd cells with four taps |
| joilc_core | SPICE hard macro: the six leaves and the drivers | spice/joilc_core.spice | layout/joilc_core.tcl, leaves about one axis, tank straps on the outer edges, driver row along the bottom edge, LEF by ``make lef`` |
| leads | SPICE, resistance and inductance of the tank straps and the VDD route, by formula from the layout | spice/leads.spice | |
| ind_2n | SPICE inductor model | spice/ind_2n.spice | |
| joilc | SPICE top: the macro, its leads, the inductor and the trim logic | spice/joilc.spice | |
| joilc_trim | SystemVerilog trim logic, run in ngspice by d_cosim and Icarus | rtl/joilc_trim.sv, spice/joilc_logic.spice | flow/run_flow.tcl, stock OpenROAD flow on sky130hd |
| joilc_model | real-number SystemVerilog model around joilc_trim | model/joilc_model.sv | |

Pictures of the layouts are in doc/ (layout_joilc_core.png, layout_pair.png, layout_tail_dac.png, layout_bank.png, layout_varactor.png, layout_detector.png, layout_comparator.png).

## Results

The datasheet (doc/datasheet.rst) describes the pins, the production trim procedure, the fine tuning and its pages for a PLL, and the limits of the figures, with the plots of its main curves. The figures below come from the CI run of commit 7a299d2 (``.ci/run`` on a clean clone, 8 cores, signoff 1.6c). It ended SIGNOFF OPEN on signoff/core.toml and on signoff/joilc.toml, with every row met and two items in signoff/pending: the varactor's LVS, which signoff then read against the netlist written for simulation, and the schematic varactor fault that the drawn varactor no longer lets a bench reach. In signoff/joilc.toml every bench simulates all six leaves as extracted from their layouts by the project's own extraction (parallel fingers and resistor segments merged, all of Magic's capacitance kept), with the drivers as schematics. Rows of signoff/core.toml simulate each drawn leaf alone as the sign-off extracts it, one device a finger.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_tt, amplitude after production trim | 0.68 to 0.92 V | 0.793 V | | | extracted |
| function, amplitude after production trim | 0.68 to 0.92 V | 0.793 V | 0.765 V | 0.813 V | extracted |
| frequency, code nearest 2.44 GHz | 2.40 to 2.48 GHz | 2.442 GHz | 2.454 GHz | 2.434 GHz | extracted |
| production_frequency, macro after the production sequence | 2.40 to 2.48 GHz | 2.443 GHz | 2.452 GHz | 2.436 GHz | extracted |
| margin, m at the trimmed code | 1.3 to 3 | 1.97 | 2.14 | 1.79 | extracted |
| startup_time, t90 from EN | at most 200 ns | 7.9 ns | 7.9 ns | 8.7 ns | extracted |
| amplitude, 10 mismatch samples a corner | 0.68 to 0.92 V | 0.784 to 0.816 V | 0.746 to 0.782 V | 0.808 to 0.837 V | extracted |
| mismatch_margin, 40 samples | at least 1.15 | | 2.08 to 2.18 | | extracted |
| supply_current, programmed code | at most 5 mA | 2.55 mA | | | extracted |
| model_agreement, trimmed amplitude, model against transistors | at most 10% | 1.62% | 0.38% | 1.08% | model against extracted |
| model_law, model at the transistors' trimmed code | at most 10% | 2.08% | 0.38% | 3.17% | model against extracted |
| phase_noise (stretch), Leeson estimate from .noise | at most -105 dBc/Hz | -116.7 | -117.4 | -116.4 | extracted |
| detector_trip, trip against balance | within 1 mV | -0.002 mV | | | extracted |
| detector_ripple | at most 1.2 mV | 0.25 mV | 0.24 mV | 0.28 mV | extracted |
| logic_bench, failures of the self-checking bench | 0 | 0 | | | RTL around the model, Icarus |
| logic_reset, unknown outputs | 0 | 0 | | | RTL around the model, Icarus |
| flow_routing, route violations | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| flow_setup, worst setup slack at slow and fast Liberty, 5% derate | at least 0 ns | 8.01 ns | | | stock OpenROAD flow, sky130hd |
| flow_hold, worst hold slack at slow and fast Liberty, 5% derate | at least 0 ns | 0.27 ns | | | stock OpenROAD flow, sky130hd |
| pair_g0, g0 at a 2.3 mA bench tail | 4.7 to 10.3 mA/V | 7.18 mA/V | 8.03 mA/V | 6.33 mA/V | pair alone |
| dac_monotonic, smallest step, 10 mismatch samples a corner | at least 50 uA | 81.1 to 94.7 uA | 77.4 to 93.8 uA | 82.8 to 95.1 uA | tail_dac alone |
| bank_step_min, smallest step in LSB | at least 0.5 | 0.91 | 0.91 | 0.90 | bank alone |
| bank_step_max, largest step in LSB | at most 1.5 | 1.20 | 1.18 | 1.23 | bank alone |

The rows past the specification are the project's own (signoff/joilc.toml and signoff/core.toml, not locked), from the same run:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| fine_overlap, smallest fine range over the larger adjacent band step, bands from 2.40 to 2.48 GHz | at least 1.5 | 2.02 | 1.73 | 2.87 | extracted |
| amplitude_vtune, trimmed code at VTUNE = 0.3 V and VDD - 0.3 V, 10 mismatch samples a corner | 0.68 to 0.92 V | 0.755 to 0.851 V | 0.712 to 0.812 V | 0.785 to 0.874 V | extracted |
| margin_vtune, m at both VTUNE ends, 10 mismatch samples a corner | 1.3 to 3 | 1.90 to 2.07 | 2.04 to 2.25 | 1.74 to 1.88 | extracted |
| amplitude_vtune_channels, both VTUNE ends in the bands of the 2.40 and 2.48 GHz channels | 0.68 to 0.92 V | 0.746 to 0.841 V | 0.717 to 0.800 V | 0.785 to 0.851 V | extracted |
| margin_vtune_channels | 1.3 to 3 | 1.90 to 2.03 | 2.06 to 2.22 | 1.73 to 1.87 | extracted |
| tail_headroom, 31 minus the trimmed code, 10 mismatch samples a corner | at least 3 | 7 to 8 | 9 to 11 | 5 to 6 | extracted |
| model_kvco, model KVCO at the trim point against the transistors' | at most 10% | 4.53% | 6.57% | 3.61% | model against extracted |
| varactor_swing, capacitance swing a side between the VTUNE ends, 10 mismatch samples a corner | at least 165 fF | 203 to 211 fF | 181 to 189 fF | 211 to 218 fF | varactor alone |
| detector_offset, DET - REF at a fixed 0.8 Vpp tone, 10 mismatch samples a corner | within 9.8 mV | -0.69 to 1.17 mV | 4.26 to 6.18 mV | -3.49 to -1.69 mV | detector alone |
| comparator_offset, input offset, 10 mismatch samples a corner | within 5.1 mV | -1.56 to 2.20 mV | -1.40 to 2.28 mV | -1.96 to 2.76 mV | comparator alone |
| core_cap_top, differential capacitance at the pins at 2.44 GHz, bank code 0, pair off | at most 2059 fF | 1800.7 fF | | | joilc_core alone, ``signoff sim`` at tt at commit 08001f1 |
| core_cap_bottom, the same at bank code 15 | at least 2199 fF | 2429.9 fF | | | joilc_core alone, the same run |

Of the seven planted faults, six are caught in the same run. The tail DAC's switch bits in reverse order fail frequency at every corner, one DAC finger on the wrong group fails LVS of tail_dac, and one detector follower's source on the replica's filter fails LVS of the detector. DET and REF exchanged at the comparator fail model_agreement at every corner, the trial bit cleared on a low decision fails logic_bench, and the varactor's VTUNE and VDD pins exchanged in the core fail fine_overlap at every corner. The varactors' gates and n-wells exchanged in the schematic are no longer caught by fine_overlap: the benches simulate the drawn varactor, whose extraction no longer matches the patched schematic, so signoff gives the row no value, and the fault stands in signoff/pending. All six leaves have no DRC error, and five match their schematics under signoff's LVS. The leaves' LVS reference is now xschem's LVS netlisting of each schematic (build/lvs/, built by `make all`), where the kit writes the varactor's fingers as m, and `signoff extract signoff/core.toml` matches all six, the varactor included. At commit d8b5510 the varactor's gate resistors and divider moved from res_high_po at W 1, which the kit does not characterise, to res_high_po_0p69 at the same values, in the same outline and ports. After it, at tt, ``signoff sim`` read varactor_swing at 202.8 to 214.0 fF (10 samples), fine_overlap at 2.02 and the frequency row at 2.442 GHz. The other corners and the rest of CI have not been run on it. The search ends on tail code 23 at tt (bank code 6), 21 at ss_cold (bank code 2) and 25 at ff_hot (bank code 11). The crossings of the corners (``make crossings`` at commit 4f0f763, doc/crossings.rst) were run with the varactor, detector and comparator as schematics and have not been run again. The whole CI run took 9,489 CPU s and 26.7 minutes on 8 cores. The design notes are in doc/design_review.rst and doc/failures.rst.

## Commands

The production trim at the typical corner (band choice, search, programming and power-up) on the extracted core prints a line as each step starts, then the bank code, tail code, amplitude and frequency. It takes about 8 minutes:

    make trim

Each command bench of benches/ runs alone at one corner of its table (tt, ss_cold or ff_hot) into build/run/BENCH/CORNER, for instance the per-band trim at the 2.40 and 2.48 GHz channels (about 3 minutes):

    tclsh benches/channels.tcl --corner ss_cold

The corner crossings, outside CI, which rewrite doc/crossings.rst (about 15 minutes a view on 8 cores):

    make crossings

The macro's LEF, into build/lef/joilc_core.lef (also part of `make all`):

    make lef

The layout pictures in doc/, with a Python that has the klayout module ($PYTHON_EXE on this machine):

    make pictures

The model's amplitude, m and start-up time at every tail and bank code of each corner, and its frequency against VTUNE in every band, outside CI, into build/model/sweeps_CORNER.txt and tune_CORNER.txt (about 100 s a corner):

    make model-sweeps

The transistors' frequency against VTUNE in every band at each corner, and the drift and pushing at tt, outside CI, into build/pll/ (about 10 minutes a corner, three side by side):

    make -j 3 pll-records

The datasheet's plots in doc/. `make plots` creates a Python venv under build/plot-env and installs matplotlib from PyPI into it the first time, because the machine has no plotting package. It then runs the model's sweeps, the PLL records, the tuning bench at tt, ss_cold and ff_hot, a start-up run at tt and the plotting:

    make plots

The stock OpenROAD flow of the trim logic by hand, into build/flow/ (about 70 s):

    make flow

The tests (trim logic in Icarus, extraction scripts, the flow's report reading, the logic bench against its mutants, logic and tester in ngspice):

    make test

CI runs `.ci/run`, which builds everything from source (netlists, layouts and their extraction, the logic), runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the tester, built by ngspice's vlnggen), xschem, Magic 8.3, Netgen and KLayout (for the layouts and the sign-off's DRC and LVS), OpenROAD-flow-scripts under $FLOW_HOME with its sky130hd platform, Tcl 8.6 with tcllib (Debian package tcllib, which `.ci/run` installs where it is missing), the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending with its reason.
