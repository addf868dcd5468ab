Design failures
===============

Each entry is a failure we met while building the circuit or its benches, with its cause and the fix that stands in the project.

Unit current too large for the measured tank
--------------------------------------------

- Failure: with the plan's 150 uA unit the trimmed code at tt would sit near 16, under the 18 that the design review asks for at every corner, and each step would be about 6%.
- Cause: the loaded tank's Rp,d came out at 275 to 290 ohm in simulation, against the plan's estimate of about 240 ohm, so less tail current reaches 0.8 Vpp.
- Fix: the unit mirror is twice the reference diode (100 uA, 3.1 mA full scale). The search at tt now ends on code 23 with a step of about 4.3%.

MIM copies ignored
------------------

- Failure: bank units drawn with MF came out at one unit's capacitance.
- Cause: the kit's cap_mim_m3_1 subcircuit ignores MF.
- Fix: copies use the symbol's mult, which xschem writes as m, and each bank netlist is read after netlisting.

Band too low at the high cap corner
-----------------------------------

- Failure: with a fixed MIM of 41 x 41 um a side, code 0 gave 2.578 GHz at tt, which leaves about 2.43 GHz at the high cap corner, within 1.5% of the band edge.
- Cause: the pair, detector and wiring add capacitance the first estimate left out, and the bank unit moves about 14% at the cap corners.
- Fix: the fixed MIM is 39.5 x 39.5 um. Code 0 now gives 2.627 GHz at tt with the detector load.

Detector load above its aim
---------------------------

- Failure: each detector follower loads OUTP or OUTN with about 109 fF, against an aim of 50 fF.
- Cause: the followers' joined source node moves only about 40 mV, so the max follower works as a quasi-peak detector and Cgs is not bootstrapped. The 22 um2 gate area that the offset budget needs sets the capacitance.
- Fix: none to the detector. We kept the offset budget and put the load into the band's centring above. The tuning bench carries the detector.

StrongARM decisions wrong from a held state
-------------------------------------------

- Failure: inputs 2 to 6 mV apart gave wrong decisions, depending on the state the SR latch held.
- Cause: the StrongARM outputs drove the top device of each NAND stack, so their load changed with the held state.
- Fix: the StrongARM outputs drive the bottom device of each NAND stack. A bisection then put the offset under 0.04 mV at tt from either held state.

Transient stopped at a clock edge
---------------------------------

- Failure: the trim search stopped with "Timestep too small" at the first edge of RST_N or CLK.
- Cause: the steps of the trrandom noise source fell on the breakpoints of the PWL pin sources.
- Fix: the noise steps start 7.3 ps late, so no step meets a pin edge.

Trim search at twice its CPU budget
-----------------------------------

- Failure: the trim search took 167 CPU seconds at tt against a budget of 75 s.
- Cause: a 20 ps noise step put a breakpoint every 20 ps, and ngspice restarts with short steps after each one (12,600 points in 50 ns, against 5,000 without the source).
- Fix: the noise source holds each value for 100 ps, and its sigma is divided by sinc(pi f0 tick) so that its density at f0 is the tank's. The search now takes about 75 s at tt.

Two Icarus simulations in one run
---------------------------------

- Failure: the tester and the trim logic could not both run on Icarus through d_cosim. A second instance stops with "This VVP simulation has already run and can not be reused".
- Cause: ngspice 45 holds one Icarus simulation per run, and a second copy of the library shares its globals.
- Fix: the logic stays on Icarus, and the tester is built by vlnggen with Verilator, its settings given as parameters at build time. Its pins are one input and one output vector, because the bridge reorders ports.

Strobe measures out of interval
-------------------------------

- Failure: the trim bench's measures of the trial code at each strobe stopped the run with "find(AT) : out of interval".
- Cause: the final measures are named code_out0 to code_out4, like the nodes, and a measure's result replaces the node's vector of the same name, so later measures found a single value.
- Fix: the strobe measures run before the final ones.

Trimmed amplitude above the threshold of the trip bench
-------------------------------------------------------

- Failure: in the whole macro at tt the comparator balanced near 0.830 Vpp with VREF at VDD + 80 mV, against the 0.816 Vpp that the trip bench's ideal tone gave, so the trimmed amplitude sat in the upper half of its step.
- Cause: the trip bench drives the detector from ideal sine sources, while in the macro the tank's waveform, the detector load on the tank and the strobe's timing differ.
- Fix: the trim bench prints the balance at each strobe and the threshold it gives (threshold_vpp), and VREF is set from that figure to VDD + 78 mV.

Band too low on the extracted core
----------------------------------

- Failure: with the fixed caps drawn as 2 x 2 units of 19.75 um, the top bank code at ss_cold oscillated at 2.409 GHz on the extracted core, 9 MHz inside the band's lower edge, and the band choice at tt moved from code 7 to code 3.
- Cause: Magic's extraction of the kit's cap_mim_m3_1 adds each MIM's plate-to-plate capacitance again as a wiring capacitor (35.0 fF for a lone 19.75 um unit, 4.4 fF for a 6.6 um unit), on top of the device model that already holds it. That puts about 140 fF a side on OUTP and OUTN to VSS and 65 fF to the switch nodes. The drawn wiring itself came out near the estimates (about 71 fF a side in the bank and 33 fF in the pair).
- Fix: the fixed units are 19.1 um, which puts the top code at ss_cold at 2.480 GHz on the extracted core. We keep all of Magic's capacitance, so the bands on silicon should sit about 1.6% above the extracted figures, which the 16 codes still cover at every corner.

Every bench of the macro 2.3 to 2.7 times slower on the extracted core
------------------------------------------------------------------------

- Failure: with the sign-off's extraction, one device a finger, the trim bench at tt took 306 s against 115 s on the schematic and the macro bench 758 s against 335 s.
- Cause: the drawn core extracts as 251 devices (pair 34, tail_dac 131, bank 86) against 33 on the schematic, most of them fingers in parallel and dummies.
- Fix: the macro's benches simulate the project's own extraction (scripts/extract_layout.tcl), which flattens each leaf, merges parallel fingers and keeps all of Magic's capacitance. The trim bench then took 123 s and the macro bench 348 s.

Merged fingers sharing one mismatch draw
----------------------------------------

- Failure: Magic writes merged fingers as one instance with M copies, and copies made with M share one mismatch draw, so an 80 um device would vary like one 5 um finger.
- Cause: ngspice applies the kit's mismatch once to the instance and copies it.
- Fix: the extraction script writes a merged MOS as one device of M fingers with its width, areas and perimeters summed, as the schematic draws it.

Extracted subcircuit without ports
----------------------------------

- Failure: the extraction of tail_dac came out as a subcircuit with no ports.
- Cause: its layout labels name the nets but are not Magic ports, and flattening drops port marks.
- Fix: the extraction script writes the schematic's port list on the subcircuit and stops when a port names no net of the layout.

Kit cell named like the bank
----------------------------

- Failure: the bank's GDS came out holding cells of the kit's SRAM macros.
- Cause: the kit's SRAM macros hold a cell named bank on Magic's search path, and ``load bank`` read it.
- Fix: the layout script creates the cell before loading it.

Gate contacts on alternate ends of the fingers
----------------------------------------------

- Failure: gate wiring of the pair and the DAC switches missed half the fingers.
- Cause: at L = 0.15 um the kit's nfet generator places gate contacts on alternate ends of the fingers and ignores its top and bottom contact options.
- Fix: a poly bar (pair) or a metal 1 line on each side (DAC switches) joins all fingers of a device.

Metal 1 below minimum area
--------------------------

- Failure: Magic and KLayout flagged met1.6 on unused gate contact pads of the pair and the bank's pull-downs (0.067 um2).
- Cause: the generator's pads are under the 0.083 um2 minimum once no wire lands on them.
- Fix: the pads are grown to the minimum.

Via 4 on a MIM contact
----------------------

- Failure: Magic's DRC refused the via 4 cuts on the bank's MIM top plates.
- Cause: the cuts stood on the generator's top-plate contact.
- Fix: the caps are generated with partial contact coverage, and the via 4 cuts sit on the contact-free strip.

Fixed caps joined through a long VSS rail
-----------------------------------------

- Failure: a private resistance extraction of the first bank layout gave 1.8 mS of loss at code 0, a Q near 11 for the fixed caps alone.
- Cause: the fixed caps of the two sides sat at the two ends of the block and met only through a 160 um VSS rail, which carried the tank's current.
- Fix: the fixed caps sit above the arrays on one metal 3 sheet that spans the axis, which brought the loss to 0.11 mS.

Bank step from code 7 to 8 too large
------------------------------------

- Failure: the first extracted bank stepped 1.27 LSB from code 7 to code 8.
- Cause: the switch nodes of bits 0 and 1 had more capacitance to ground a unit than bit 3, because the VSS bus ran beside them.
- Fix: the VSS bus runs beside bit 3's, bit 0's slice sits by its only track, and bit 3 sits mid-column. The step is now at most 1.22 LSB.

IREF off every mirror gate
--------------------------

- Failure: the first LVS of tail_dac found IREF on none of the mirror gates.
- Cause: a list of two coordinates was expanded into a rectangle call that takes four, which shifted its arguments, so the IREF label landed inside the array and a stray metal 3 square was painted.
- Fix: the call takes both corners explicitly.

One-finger switch off the finger pitch
--------------------------------------

- Failure: the via pads of the DAC's one-finger switch missed its source and drain strips.
- Cause: the generator places a one-finger L = 0.15 um device's strips 17.5 nm further in than its multi-finger pitch.
- Fix: the 0.32 um via pads cover both positions.

Extracted crossings that simulated schematics
---------------------------------------------

- Failure: the first extracted run of ``make crossings`` put the top band of the cap-low crossings near 2.89 GHz, about 5% above the ff_hot corner of the sign-off run.
- Cause: the crossings' configuration took the library, spice settings and benches of signoff/joilc.toml but not its drawn cells, so every leaf ran as a schematic, now without the deleted wire estimates.
- Fix: the configuration carries the drawn cells too, and the extracted view was run again. doc/crossings.rst holds only the second run.

Cubic span at the full peak swing
---------------------------------

- Failure: with V0 fitted over +-0.40 V, the peak differential swing at 0.8 Vpp, the model's amplitude at the transistors' trimmed code was 11% high at ss_cold (0.848 against 0.762 Vpp at code 20). It was 6% high at tt and 3% high at ff_hot.
- Cause: a current-limited pair is no cubic, and the fitted V0 grows with the span. The same I-V fits gave 0.786, 0.766 and about 0.79 Vpp at +-0.35 V.
- Fix: the model fits V0 over +-0.35 V and states that span in benches/modellib.tcl. The row model_law holds the law at the trimmed code at every corner, and the bench prints both amplitudes at code 10000, where the law stays 18 to 25% high.

Model stuck after an unknown tail code
--------------------------------------

- Failure: a bench that loaded the model's parameters while EN was high and CODE_OUT was still unknown saw the amplitude turn to NaN for good, and every decision after it was low.
- Cause: an unknown index reads g0, q, rL and C_d as zero, so the envelope equation divided by zero, and the noise-floor clamp does not catch a NaN.
- Fix: the model treats an unknown CODE_OUT like EN low, as code 0, whose tail is off.

Sweep record stopped at the first dead code
-------------------------------------------

- Failure: the first ``make model-sweeps`` stopped at every corner on the first tail code that does not start.
- Cause: the model marks such a code with a start-up time of -1, and the script wrote it as nan through a Tcl expression, which Tcl refuses as a result.
- Fix: the script writes nan outside the expression. The record now lists every code, with nan where the tank does not start.

Detector bench over its CPU share
---------------------------------

- Failure: the model bench's detector and comparator decks took 58 s at tt, half of the plan's 110 s for the whole model bench, on top of a 115 s transistor search.
- Cause: each tone was held for two clock periods and the comparator's staircase had 11 steps of one period each.
- Fix: one period a tone (over 20 filter time constants) and a staircase of 9 steps of 0.25%, centred through the ratio of the swing at the detector to the source's level. The decks then took 33 to 44 s.

Trim point off the middle of the fine range
-------------------------------------------

- Failure: with one varactor a side and its gates on one bias at 0.635 VDD, the trim point (VTUNE = VDD / 2) sat at 0.24 of a band's fine range at ff_hot and at 0.63 at ss_cold. At ff_hot the trimmed amplitude rose 6.7% from the trim point to VTUNE = VDD - 0.3 V, past the 6% that the amplitude budget leaves above the worst sample. A trim point at 0.55 VDD split the amplitude excursion but put the 2.44 GHz channel outside the chosen band's fine range at ss_cold (tuning bench at the three corners and five crossings, and trim bench at 0.5, 0.55 and 0.6 VDD, all standalone runs before the split).
- Cause: the kit varactor's C-V moves about 0.16 V along VTUNE from ss to ff, and the VDD-proportional bias adds 0.05 V. The trimmed amplitude follows the band's frequency, because Rp,d grows with f^2 and the varactor's loss is highest at the low-frequency end.
- Fix: two halves a side, each with half the fingers and its own coupling cap and gate resistor, with gates on divider taps at 0.50 and 0.77 VDD. Their steps overlap into one step 0.5 V wider, and the trim point now sits at 0.41 to 0.55 of the fine range at the three corners and five crossings (tuning bench, ``signoff sim`` at commit 4f0f763's circuit). The swing a side went from 225 to 232 fF at tt for 86 fingers instead of 80. This takes two kit instances a side where the plan has one, and each still carries its fingers by vm, so the core gains four devices.

Varactor fingers squared
------------------------

- Failure: a varactor with vm = 10 gave 684 fF where 68 fF was expected.
- Cause: the kit's cap_var_hvt symbol writes both VM=n and m=n, and ngspice multiplies them.
- Fix: each varactor instance overrides the symbol's format to write VM alone. The symbol's LVS format still writes m=VM, which the drawn varactor has to meet.

Tuning noise read as a quarter
------------------------------

- Failure: the first noise bench with the FM term read 4.4 nV/rtHz of tuning noise at tt, where the varactor's own C-V bench read 21.7 nV/rtHz, and ngspice stopped the third .noise run with "ac input not found".
- Cause: the .noise input was the loop filter's source, which has no AC value. ngspice warns and runs, but gives a wrong output density and, after a reset, no run at all.
- Fix: the .noise of the tuning voltage takes the port probe, which has an AC value, as its input. The output density does not depend on the input chosen. It now reads 21.7 nV/rtHz at mid span at tt, as the C-V bench does.

Noiseless varactor resistance
-----------------------------

- Failure: a `set enable_noisy_r` inside a deck's .control block left the varactor's series resistance noiseless.
- Cause: ngspice reads the setting only from .spiceinit, before it reads the netlist.
- Fix: signoff/joilc.toml sets it in its spice init lines, and the command benches write it into their run folder's .spiceinit.

Varactor gates left floating
----------------------------

- Failure: the first drawn varactor extracted with its gate nets unnamed and its fingers joined to no coupling cap.
- Cause: the gate buses had metal 2 and metal 3 stacked over the bias column with no via 2 between them.
- Fix: a via 2 over the bias column. The merged extraction then named GATEP_LOW to GATEN_HIGH and matched the schematic device for device.

Varactor swing lost to its straps
---------------------------------

- Failure: the first wiring of the drawn varactor read 16% less swing a side than the schematic, with 53.8 fF from the gates to VTUNE.
- Cause: wide VTUNE straps and metal 3 over the gate buses inside the rows put capacitance from each gate to VTUNE, which does not tune, in series with the varactor.
- Fix: VTUNE straps of 2 um and no metal 3 over the gate buses inside the rows. Gate to VTUNE fell to 31 fF and the loss to 10% (varactor_swing at tt, 208 fF drawn against 232 fF on the schematic).

Varactor rings and spines too close
-----------------------------------

- Failure: Magic's DRC gave 928 markers on the divider and 4 of met4.5b between the two halves' metal 4 spines.
- Cause: the divider's resistor segments shared their generator rings, which Magic refuses between subcells, and the spines were 0.38 um apart where wide metal 4 needs 0.4 um.
- Fix: rings 0.3 um apart and 0.42 um between the spines.

Band 30 MHz low with the drawn varactor
---------------------------------------

- Failure: with the varactor and detector drawn, code 0 oscillated at 2.577 GHz at tt, 32 MHz below the schematic varactor's 2.609 GHz, and 2.479 GHz at ss_cold (tuning bench at the three corners).
- Cause: the extracted varactor puts about 100 fF more on each tank node than the 15 fF estimate: 20.5 fF of straps to VSS and 62 fF from each tank node to its gates, most of it Magic counting each coupling MIM's plate capacitance a second time.
- Fix: the bank's fixed MIM units from 17.85 to 17.5 um. Code 0 now oscillates at 2.615 GHz at tt, 2.517 at ss_cold and 2.718 at ff_hot, and fine_overlap reads 2.02, 1.73 and 2.87.

Extraction stopped on a fixed-width resistor
--------------------------------------------

- Failure: the merged extraction of the detector stopped with key "w" not known in dictionary.
- Cause: the resistor-string pass read every resistor's width from its w, and the kit's fixed-width res_high_po_1p41 carries its width in its model name and has no w.
- Fix: a resistor with no w is joined only to segments of the same model.

Detector resistor width not drawable
------------------------------------

- Failure: the detector's filter resistors of res_high_po W 1, L 11.5 could not be drawn at W 1 with the kit's res_high_po_1p41 generator, and the first Magic DRC found met3.6 at the DET and REF via stacks and met3.4 at the ends of the VDD strap.
- Cause: the kit's fixed-width generators draw res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um only, and the via stacks and strap ends had too little metal 3.
- Fix: res_high_po_1p41 at L 16.66 um (4114.8 against 4115.2 ohm at tt, detector_trip 0.0036 mV against 0.004 mV), 0.6 um metal 3 pads and a strap of +-5.45 um. The varactor kept W 1 then, drawn by the 0p69 generator with its width limit raised, which Magic extracts as res_high_po w=1 and both DRC decks pass (see Varactor resistors at an uncharacterised width).

Comparator devices off their gates
----------------------------------

- Failure: the first comparator layout gave 44 KLayout m1.2 errors and 152 Magic met1.2 errors.
- Cause: the generator centres a cell with one gate contact on its bounding box, not on its gate, and select bbox gives internal units where getcell reads lambda.
- Fix: each device is placed by its gate's measured box, converted to um.

Comparator decisions that followed the last one
-----------------------------------------------

- Failure: on the sign-off's extraction 16 of 30 offset searches failed, because a decision depended on the previous one.
- Cause: with the SR latch at the row ends, SET_N ran beside STATE for 12.6 um and read 7.81 fF against RESET_N's 7.20 fF. Part-width input tracks and drain tracks at two heights added 0.15 to 0.3 fF of asymmetry between the sides.
- Fix: the SR latch over the pfet row, VSS shields beside SET_N, RESET_N and both drain tracks, full-width input tracks that swap at the axis. SET_N and RESET_N read 6.587 fF each, DRAINP and DRAINN 10.633 and 10.635 fF, and 30 of 30 searches end.

Comparator offset search metastable at its first strobe
--------------------------------------------------------

- Failure: 2 of 10 searches of the first offset bench failed, and a rule that the last two strobes decide both ways failed in 1 of 10 samples of the extraction.
- Cause: the operating point leaves the SR latch metastable, so the first decision is arbitrary, and about 0.08 mV of decision memory can repeat a decision at the finest step.
- Fix: the bench discards the first strobe and brackets the flip by the last four strobes, which must decide both ways.

Comparator offset past its row
------------------------------

- Failure: the first drawn comparator (input pair W 11, latch nfets W 2, L 0.5) read up to +5.56 mV on the schematic and -5.80 mV on the layout at ff_hot, against the comparator_offset row's 5.1 mV (10 samples a corner). A first probe with the latch nfets at W 4, L 1 narrowed the ff_hot spread from 2.6 to 2.1 mV, but 2 of 10 searches failed.
- Cause: with mismatch switched on one device class at a time, the latch nfets gave 0.83 mV of sigma at tt and 1.70 mV at ff_hot, against the input pair's 1.01 and 1.09 mV. Their 1 um2 of gate reaches the input through a gain of 0.2 at tt and 0.4 at ff_hot, which rises with the pair's overdrive. The L 1 latch failed its searches because each decision leaned 0.24 mV on the one before, past the bench's finest step.
- Second attempt: latch nfets at W 8, L 0.5 met the row (worst 3.40 mV on the schematic) but put four times the gate capacitance on SET_N and RESET_N. At ss_cold the decision reached the logic 4.87 to 5.20 ns after CLK fell, past the 5 ns that the trim bench's clock leaves, and the trim ended on tail code 19 at 0.680 Vpp instead of 21 at 0.760 Vpp (``signoff sim`` of the trim bench at ss_cold).
- Fix: the input pair at W 22 and the latch nfets at W 4, L 0.35. More pair gm brings the latch's gain to 0.14 at tt and 0.25 at ff_hot, and the short latch decides within 3.57 to 3.97 ns at ss_cold. The row reads at worst 3.00 mV on the schematic and 2.76 mV on the layout, and the ss_cold trim ends on code 21 at 0.760 Vpp as before. The wider pair loads DET and REF with 64 to 72 fF while precharging, which takes the filter's time constant from 4.24 to 4.39 ns.

Model bench voided by its planted fault
---------------------------------------

- Failure: in the CI run of commit ed4217a the planted fault circuit_model_det_ref was not caught. The model bench stopped at every corner with "measure t1_below when: out of interval", so model_agreement had no value instead of failing.
- Cause: the bench read the transistors' KVCO at the searched code. With DET and REF exchanged the search ends on code 0, whose tank does not oscillate, so no frequency could be read.
- Fix: both KVCOs are read at tail code 23, which starts at every corner. With the fault the bench now reports model_agreement at 286,642% at tt, and without it 1.6%, with model_kvco at 4.5% in both (``signoff sim`` at tt).

Varactor fingers read as one under LVS
--------------------------------------

- Failure: signoff's LVS of the drawn varactor read each cap_var_hvt as W=5 L=0.18 in the schematic against W=215 in the layout.
- Cause: the schematic netlist writes the 43 fingers as vm for ngspice, and the sign-off's LVS multiplies a device by m alone, so it read one finger.
- Fix: the LVS reference of every leaf is xschem's LVS netlisting of its schematic (build/lvs/), where the kit symbol writes the fingers as m. signoff's LVS now matches the varactor's 15 devices and 5 ports, and every simulation keeps the netlist with vm.

Varactor resistors at an uncharacterised width
----------------------------------------------

- Failure: the varactor's gate resistors and bias divider were res_high_po at W 1, so their value, temperature coefficient and mismatch came from the kit's generic model alone.
- Cause: the kit characterises res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um only. At 1.41 um the same values need 1.42 times the length, and a 62 um gate resistor becomes 88 um, taller than the varactor's 77.8 um outline, which the assembled macro keeps.
- Fix: res_high_po_0p69 at L 42.45 um for the gate resistors and 97.64, 120.05 and 214.55 um for the divider, each within 0.015% of its old value at tt. The narrower rings sit centred in the old space, and the VDD riser jogs to its old pad, so the outline and every port are unchanged. On the schematic the taps moved by 2 uV, and the sign-off's extraction, one device a segment, puts them 1.95 and 0.24 mV below the schematic's. At tt varactor_swing reads 202.8 to 214.0 fF against 202.9 to 210.9 fF before (10 samples), and varactor_cv reads 210.24 fF of swing against 210.29 fF (``signoff sim`` at commit d8b5510 and at its parent). fine_overlap reads 2.02 at tt, as in the CI run of commit 7a299d2. Runs of 40 samples read a swing sigma of 3.44 fF against 2.91 fF before. A tap moves the capacitance at VTUNE = 0.3 V by at most 0.044 fF a mV (schematic, tt), so the divider's mismatch, an estimated 1.4 mV of sigma at W 0.69, adds under 0.1 fF. We read the difference as other mismatch draws, which moved with the extracted device list.

Macro vias on a MIM's own metal 4
---------------------------------

- Failure: in the first assembly of joilc_core, Magic's DRC reported "this layer can't abut or partially overlap between subcells" at the via 4 stacks that took DET and REF off their filter MIMs and IREF off the tail DAC's decoupling MIM. With the stacks moved just off the MIMs' plates, DRC passed but LVS left DET, REF and the tail DAC's reference net unconnected.
- Cause: the metal 4 that the MIM generator draws over and beside its top plate belongs to the MIM's own cell, and a via in the macro neither may overlap it nor connects to it there.
- Fix: each stack lands on metal that the leaf's own script draws. DET and REF leave by the detector's metal 4 bridges from the resistor heads onto the top plates, below the MIMs, and IREF reaches the tail DAC's metal 2 spine through a metal 3 jog beside the array.

Comparator inputs taken at the wrong line
-----------------------------------------

- Failure: LVS of the first assembly put DET and REF both on the comparator's INN.
- Cause: INP and INN cross inside the comparator's cross-quad as two metal 3 lines, so at each end the upper line is the one labelled there. We took DET from the lower line at the left end, which is INN.
- Fix: DET lands on the upper line at the left end (INP) and REF on the upper line at the right end (INN), and LVS matches.

Switch tracks crossing their own risers
---------------------------------------

- Failure: LVS of the first assembly found sw0 to sw4 as one net.
- Cause: each switch line ran right on its own metal 3 track under the comparator and rose on metal 3, the lowest track to the innermost riser, so every higher track crossed the risers of the lower ones.
- Fix: the lowest track takes the outermost riser, so no track reaches past a riser that has already turned up. The bank bits, which also cross the switch risers, leave their metal 3 tracks for metal 2 first.

Driver row's supply ports lost and a pin label shrunk to a point
----------------------------------------------------------------

- Failure: the first driver row came out of Magic with VDD and VSS labelled only on metal 3 and not as ports, and the label of the enable output cut down to a 0.01 um box.
- Cause: a second label given over the same box as a port label replaces it, so the metal 3 label of each strap took the place of the metal 1 rail's port. The enable stub's label began inside its via2, which is no longer metal 2, so Magic shrank it.
- Fix: each strap's metal 3 label is 0.04 um narrower than its rail and takes the same port number, and every stub is labelled from its via to the row's edge. The row then has 26 ports, no DRC error and an LVS match under signoff's drc and lvs.

Comparator decision bench stuck on one side
-------------------------------------------

- Failure: the first decision-time bench failed all 10 samples at ss_cold with its search out of range, OUT high at every strobe.
- Cause: a parameter in braces inside a quoted expression is pasted without its parentheses, so ``v(diff) + {1 - search} * (...)`` read as ``v(diff) + 1 - search * (...)`` and put 1 V on the input.
- Fix: plain parentheses in the expression. A fixed 1 mV would also have met the wrong side of the flip in every sample whose offset is larger, so the bench finds each sample's flip by the offset bench's bisection and strobes 1 mV either side of it.

Comparator offset sigma over its share of the budget
----------------------------------------------------

- Failure: the drawn comparator (pair W 22, L 2, latch nfets W 4, L 0.35, tail W 4) read 1.01, 0.86 and 1.24 mV of offset sigma at tt, ss_cold and ff_hot over 30 samples, against the 1.0 mV that leaves the detector 1.37 mV of the 1.7 mV total. It decided 3.08 to 3.20 ns after CLKC at ss_cold (comparator alone, OUT on 10 fF).
- First attempt: latch nfets at W 8, L 0.5, which the trim bench's old 5 ns low phase refused. On the schematic sigma fell only to 1.02, 0.82 and 1.37 mV, and the decision took 4.13 ns at ss_cold. With mismatch left on one device class at a time, the ff_hot sigma split into 0.89 mV from the latch nfets, 0.71 mV from the input pair, 0.23 mV from the precharge devices, 0.14 mV from the SR latch and 0.08 mV from the latch pfets.
- Second attempt: the input pair at W 44 in four fingers as well. Sigma fell to 0.73 mV at tt and 0.96 mV at ff_hot on the schematic, with 3.58 ns at ss_cold. Longer pairs with the W 8 latch did worse at ff_hot: W 22 at L 4 read 1.36 mV and W 22 at L 1 read 1.49 mV, because the pair's gm/Id fell. A W 1 tail with the W 22 pair read 1.06 mV but took 5.64 ns.
- Fix: the W 44 pair, the W 8, L 0.5 latch and the tail switch at W 2, which holds the current down so the pair runs at a higher gm/Id. The schematic read 0.67, 0.60 and 0.82 mV with 4.31 ns at ss_cold. Drawn, with each input half two fingers about its drain and the latch nfets 2 um higher, it reads 0.62, 0.46 and 0.69 mV, and decides within 2.72, 4.82 and 2.00 ns at tt, ss_cold and ff_hot (``signoff sim`` of comparator_offset at 30 samples and comparator_delay at 10 samples a corner). The outline grew from 16.45 x 50.05 um to 18.45 x 54.05 um, with the ports on the same edges.

Floating strap over the bank
----------------------------

- Failure: the first extraction of the assembled macro by the project's script stopped on a capacitor line marked FLOATING, 12 fF on a piece of metal 4 at the OUTN strap.
- Cause: the metal 4 half of each tank strap was drawn in two segments, over the varactor and over the bank, and only the lower one reached metal 5 through the varactor's via stack. The upper one touched nothing, which LVS does not see.
- Fix: a via 4 array joins each metal 4 segment to the metal 5 strap along its whole length. The script keeps refusing any line that it cannot read, which is how the piece was found.

Macro too large for the script's numbers
----------------------------------------

- Failure: the project's extraction of joilc_core stopped with "can't use non-numeric string as operand", and a first netlist that did extract named only 14 of the macro's 19 ports.
- Cause: Magic wrote the merged dummies' shared source perimeter as ps=1.13122k, with a SPICE suffix, and the script read the ports of the schematic's first .subckt line only, while spice/joilc_core.spice continued them on a second line.
- Fix: the script reads SPICE suffixes and continuation lines, and fails on a number it cannot read.

Threshold raised by the VDD route
---------------------------------

- Failure: in the first trim run on the assembled macro the amplitude threshold read 0.836 Vpp at the pins at tt, against 0.818 Vpp before and the 0.82 Vpp that centres the search's rounding.
- Cause: the tank's 2.3 mA flows through the 1.6 ohm VDD route from the VDD pin to the centre tap, so the tank sits 3.7 mV below the VDD that VREF follows. With DET - REF moving 0.114 V a volt of swing and the replica passing 0.88 of VREF, that raises the threshold by about 28 mVpp. The detector's larger swing at the tank ports, 0.9%, takes 7 mVpp back.
- Fix: VREF at VDD + 76 mV instead of 78 mV. The trim bench then read 0.822 Vpp at tt (``signoff sim`` at commit e62cdf9).

Band moved down by the assembled wiring
---------------------------------------

- Failure: with the macro's straps and wiring in place of the 60 fF estimate, bank code 0 fell from 2.615 to 2.597 GHz at tt, from 2.517 to 2.501 at ss_cold and from 2.718 to 2.699 at ff_hot, so the highest channel kept only 20 MHz at ss_cold while the lowest kept 60 MHz at ff_hot.
- Cause: the assembled macro adds about 35 fF of differential capacitance over the estimate, 1.5% of the tank's.
- Fix: the fixed MIM units from 17.5 to 17.25 um, in the schematic and the layout. core_cap at bank code 0 fell from 1800.7 to 1765.1 fF, and the tuning bench chose bank code 6 at tt again.

Benches slowed by the whole macro
---------------------------------

- Failure: with the extracted macro in every deck, the tuning bench took 238 to 246 CPU s a corner against 134 to 137 s, the trim bench 105 to 112 s against a mean of 84 s, and the model bench 283 s against 142 to 150 s (``signoff sim`` at tt, ss_cold and ff_hot, three runs sharing the machine). The first CI run on it, at commit e62cdf9, took 11,712 CPU s against the 11,000 s that CI may spend.
- Cause: the band choice, the VTUNE ends, the tuning sweep and the I-V decks had held the tank and the detector alone. They now hold the comparator and the 13 driver cells too, about 125 MOS devices against 50, and the model's 32 DC sweeps of the pair went through the whole macro.
- First fixes: the tuning bench reads the ends of the span only up to the last band that fine_overlap judges (the same figures, 144 to 170 s), the trim bench reads its VTUNE ends at 20 ps steps (swing 0.15% high, 95 s a run), and the model reads the pair's DC I-V on the pair and the tail DAC alone, where nothing else of the macro draws current (154 s).
- Tried and dropped: device bypass (``.options bypass=1``) cut the tank decks by 9%, but in the search it moved the comparator's decisions and the trim at tt ended on code 24 instead of 23. Windows of 20 ns in the tuning bench read the code after an all-bits change (0111 to 1000) 1.2 MHz low and moved fine_overlap at tt from 2.05 to 1.97. Starting the VTUNE ends at 40 ns read the swing up to 0.5% high, still settling.
- Second fixes: the band choice reads two codes, the pick and its neighbour on the channel's side, after a 40 ns start instead of three after 60 ns (at each corner the VTUNE-ends deck read the frequency at 40 ns within 0.15 MHz of its read at 60 ns), the trim bench raises TRIM 60 ns after EN instead of 100 ns (codes, swings and m unchanged at the three corners, threshold within 1.5 mVpp), and the KVCO reads of the noise and model benches run at 20 ps steps, where only frequency differences are read. The channels bench keeps 10 ps, because the datasheet places each channel in its band's fine range from the frequencies at the ends.
- A slip on the way: the model's own search kept its first clock pulse falling at 73 ns, after the new first edge at 70 ns, so its DONE never rose. The pulse now falls at 33 ns, as in the transistor bench.

Capacitance row of the macro without its loads
-----------------------------------------------

- Failure: in the CI run of commit e62cdf9 the row core_cap_bottom read 2171.9 fF at ff_hot against its 2199 fF, while the tuning bench put bank code 15 at 2.340 GHz there, well below the 2.40 GHz that the row was meant to guard.
- Cause: the first limits were the capacitances that put the 2 nH inductor alone at 2.48 and 2.40 GHz. The macro alone, with the pair off and the pins held at VDD, lacks what the running tank adds: the pair's current, the LO buffer and the leads, 74 fF at code 0 and 113 to 123 fF at code 15 (tuning bench at tt and ss_cold against this row).
- Fix: the limits take those additions, at most 1985 fF at code 0 and at least 2086 fF at code 15. The top limit tightens by 74 fF and the bottom one eases by 113 fF. Both rows are the project's own, new with the macro.
