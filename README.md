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

The datasheet (doc/datasheet.rst) describes the pins, the hard macro and its leads, the production trim procedure, the fine tuning and its pages for a PLL, and the limits of the figures, with the plots of its main curves. The figures below come from the CI run of commit 9ced2f2 (``.ci/run`` on a clean clone, 8 cores, signoff 1.6c). signoff/core.toml ended SIGNOFF PASS and signoff/joilc.toml SIGNOFF OPEN, with every row met and one item in signoff/pending: the planted varactor fault that then had no layout view. In signoff/joilc.toml every bench of the whole circuit simulates joilc_core as extracted in one piece by the project's own extraction (parallel fingers and resistor segments merged, all of Magic's capacitance kept), with the leads of spice/leads.spice, and reads the swing at the pins. Rows of signoff/core.toml simulate each drawn cell alone as the sign-off extracts it, one device a finger.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_tt, amplitude after production trim | 0.68 to 0.92 V | 0.792 V | | | extracted macro |
| function, amplitude after production trim | 0.68 to 0.92 V | 0.792 V | 0.776 V | 0.849 V | extracted macro |
| frequency, code nearest 2.44 GHz | 2.40 to 2.48 GHz | 2.448 GHz | 2.433 GHz | 2.437 GHz | extracted macro |
| production_frequency, macro after the production sequence | 2.40 to 2.48 GHz | 2.447 GHz | 2.431 GHz | 2.438 GHz | extracted macro |
| margin, m at the trimmed code | 1.3 to 3 | 1.98 | 2.16 | 1.84 | extracted macro |
| startup_time, t90 from EN, 1 mV start | at most 200 ns | 7.9 ns | 8.1 ns | 8.1 ns | extracted macro |
| amplitude, 10 mismatch samples a corner | 0.68 to 0.92 V | 0.787 to 0.824 V | 0.754 to 0.800 V | 0.819 to 0.867 V | extracted macro |
| mismatch_margin, 40 samples | at least 1.15 | | 2.10 to 2.19 | | extracted macro |
| supply_current, programmed code | at most 5 mA | 2.56 mA | | | extracted macro |
| model_agreement, trimmed amplitude, model against transistors | at most 10% | 0.20% | 1.96% | 4.97% | model against extracted macro |
| model_law, model at the transistors' trimmed code | at most 10% | 1.69% | 0.23% | 4.97% | model against extracted macro |
| phase_noise (stretch), Leeson estimate from .noise | at most -105 dBc/Hz | -116.7 | -117.5 | -116.4 | extracted macro |
| detector_trip, trip against balance | within 1 mV | -0.017 mV | | | detector and comparator alone |
| detector_ripple | at most 1.2 mV | 0.24 mV | 0.23 mV | 0.27 mV | detector and comparator alone |
| logic_bench, failures of the self-checking bench | 0 | 0 | | | RTL around the model, Icarus |
| logic_reset, unknown outputs | 0 | 0 | | | RTL around the model, Icarus |
| flow_routing, route violations | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| flow_setup, worst setup slack at slow and fast Liberty, 5% derate | at least 0 ns | 8.01 ns | | | stock OpenROAD flow, sky130hd |
| flow_hold, worst hold slack at slow and fast Liberty, 5% derate | at least 0 ns | 0.27 ns | | | stock OpenROAD flow, sky130hd |
| pair_g0, g0 at a 2.3 mA bench tail | 4.7 to 10.3 mA/V | 7.18 mA/V | 8.03 mA/V | 6.33 mA/V | pair alone |
| dac_monotonic, smallest step, 10 mismatch samples a corner | at least 50 uA | 81.1 to 94.7 uA | 77.4 to 93.8 uA | 82.8 to 95.1 uA | tail_dac alone |
| bank_step_min, smallest step in LSB | at least 0.5 | 0.91 | 0.91 | 0.90 | bank alone |
| bank_step_max, largest step in LSB | at most 1.5 | 1.20 | 1.18 | 1.23 | bank alone |

The rows past the specification are the project's own (signoff/joilc.toml and signoff/core.toml, not locked), from the same run except the two channels rows. Those come from ``signoff sim`` of the channels bench at each corner after that run, once the bench went back to reading its VTUNE ends at 10 ps steps:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| fine_overlap, smallest fine range over the larger adjacent band step, bands from 2.40 to 2.48 GHz | at least 1.5 | 2.05 | 1.69 | 2.90 | extracted macro |
| amplitude_vtune, trimmed code at VTUNE = 0.3 V and VDD - 0.3 V, 10 mismatch samples a corner | 0.68 to 0.92 V | 0.757 to 0.861 V | 0.722 to 0.832 V | 0.795 to 0.903 V | extracted macro |
| margin_vtune, m at both VTUNE ends, 10 mismatch samples a corner | 1.3 to 3 | 1.91 to 2.09 | 2.05 to 2.26 | 1.76 to 1.92 | extracted macro |
| amplitude_vtune_channels, both VTUNE ends in the bands of the 2.40 and 2.48 GHz channels | 0.68 to 0.92 V | 0.784 to 0.858 V | 0.724 to 0.808 V | 0.789 to 0.880 V | extracted macro, ``signoff sim`` |
| margin_vtune_channels | 1.3 to 3 | 1.92 to 2.10 | 2.07 to 2.24 | 1.77 to 1.88 | extracted macro, ``signoff sim`` |
| tail_headroom, 31 minus the trimmed code, 10 mismatch samples a corner | at least 3 | 7 to 8 | 9 to 10 | 5 to 6 | extracted macro |
| lead_ratio, swing at the tank ports over the pins against the leads' formula | within 0.5% | -0.008% | -0.008% | -0.008% | extracted macro and leads |
| model_kvco, model KVCO at the trim point against the transistors' | at most 10% | 2.98% | 4.71% | 1.73% | model against extracted macro |
| varactor_swing, capacitance swing a side between the VTUNE ends, 10 mismatch samples a corner | at least 165 fF | 203 to 214 fF | 180 to 193 fF | 211 to 220 fF | varactor alone |
| detector_offset, DET - REF at a fixed 0.8 Vpp tone, 10 mismatch samples a corner | within 9.8 mV | -0.69 to 1.17 mV | 4.26 to 6.18 mV | -3.49 to -1.69 mV | detector alone |
| comparator_offset, input offset, 10 mismatch samples a corner | within 5.1 mV | 0.12 to 1.24 mV | -0.20 to 0.76 mV | 0.12 to 1.48 mV | comparator alone |
| comparator_offset_sigma, 30 mismatch samples a corner | at most 1.0 mV | 0.62 mV | 0.46 mV | 0.69 mV | comparator alone |
| comparator_delay, decision from the strobe 1 mV past the flip, 10 mismatch samples a corner | at most 7.5 ns | 2.50 to 2.72 ns | 4.53 to 4.82 ns | 1.82 to 2.00 ns | comparator alone |
| core_cap_top, differential capacitance at the pins, 2.44 GHz, bank code 0, pair off | at most 1985 fF | 1765 fF | 1908 fF | 1630 fF | joilc_core alone |
| core_cap_bottom, the same at bank code 15 | at least 2086 fF | 2394 fF | 2633 fF | 2172 fF | joilc_core alone |

The search ends on tail code 23 at tt (bank code 6), 22 at ss_cold (bank code 3) and 26 at ff_hot (bank code 11), in the trim bench and in the macro bench's 5 MHz production sequence alike. The trim bench strobes each 50 ns bit 35 ns in, which leaves a 15 ns low phase for the comparator's decision.

All eight drawn cells have no DRC error in the kit's KLayout deck and Magic's full rules and match their schematics under signoff's LVS. The leaves' LVS reference is xschem's LVS netlisting of each schematic (build/lvs/, built by `make all`), where the kit writes the varactor's fingers as m, while every simulation keeps vm. joilc_core's LEF (``make lef``) passes the sign-off's LEF check.

Of the eight planted faults, seven are caught in that run. In the macro, each circuit fault is one slip made in both its schematic and its layout, so the extraction still matches: the tail DAC's switch bits in reverse order fail frequency, DET and REF exchanged at the comparator fail model_agreement, and the varactor's VTUNE and VDD pins exchanged fail fine_overlap, each at every corner. The layout slips fail LVS: one DAC finger on the wrong group (tail_dac), one detector follower's source on the replica's filter (detector), and the switch lines of tail bits 3 and 4 exchanged in the macro alone (joilc_core). The trial bit cleared on a low decision fails logic_bench. The varactors' gates and n-wells exchanged in the varactor's schematic alone gave fine_overlap no value there, because the macro's extraction no longer matched. After that run the same slip was planted in the varactor's layout too, where the gate buses reach the VTUNE spine on the axis and the VTUNE straps reach the gate spines. The patched copy had no Magic DRC error, its varactor and joilc_core matched their schematics under ``signoff extract``, and ``signoff sim`` of the tuning bench at tt read fine_overlap at -1.43, so signoff/pending is now empty. The fault of the varactor's VTUNE and VDD pins, which had stood in for it on fine_overlap, was then removed, because its three tuning runs would have taken CI past 11,000 CPU s.

The crossings of the corners (``make crossings`` at commit 4f0f763, doc/crossings.rst) were run with the varactor, detector and comparator as schematics and have not been run on the assembled macro. The whole CI run took 10,475 CPU s (10,306 s user and 169 s system) and 31.4 minutes on 8 cores, against the 11,000 CPU s that CI may spend. The design notes are in doc/design_review.rst and doc/failures.rst.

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
