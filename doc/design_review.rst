Design review
=============

We keep here the findings of the plan's design review (R1 to R16), the cases C1 and C2, the findings of its second review (D1 to D16), those of its third review (E1 to E8) and those of its fourth review (F1 to F11), with the fix we carry and the test or run that covers each. Unless a row names another run, figures come from ``signoff run signoff/joilc.toml`` at commit d55b7a2 and ``signoff run signoff/core.toml`` at commit 1088609 (signoff 1.6c, 8 cores), which differ only in signoff/core.toml. In the first, pair, tail_dac and bank are simulated as extracted by the project's own extraction (``make merged``), and the detector and comparator as schematics.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - StrongARM kickback on a filtered detector node against a stiff reference sets the trip point
     - serious
     - The reference side is a matched replica of the whole detector path (followers, sink, EN switch, res_high_po and MIM), so kickback is common-mode
     - Row detector_trip (benches/detector_trip.sp, tt): trip point 0.004 mV from the balancing VREF, limit 1 mV. The staircase starts half a step below the balance, so the figure reads near 0 when the trip lies within 0.5 mV of the balance and near 1 mV for a trip 0.5 to 1.5 mV away. The reading of 0.004 mV places the trip within 0.5 mV
   * - R2
     - The search rounds down, so the trimmed amplitude sits up to a step under 0.8 Vpp
     - serious
     - VREF is VDD + 78 mV, set from the balance in the whole macro. The trim bench prints DET minus REF at each strobe and the amplitude where it crosses zero (threshold_vpp). With VREF at VDD + 80 mV that was 0.8305 Vpp at tt on the schematic (standalone trim bench), against the 0.816 Vpp that the trip bench's ideal tone gave. At 78 mV it read 0.818 Vpp on the schematic and 0.817 Vpp on the extracted core (``signoff sim`` of trim at tt, before the fixed caps went to 19.1 um), and 0.816 Vpp in the recorded run, about half a step above 0.8 Vpp at code 23. The 100 uA unit keeps the trimmed code at 18 or more (20 at ss_cold, 23 at tt, 25 at ff_hot)
     - Row amplitude, 10 mismatch samples a corner, with the statistics below. The logic bench (row logic_bench) checks the rule the RTL and VREF are built on, the largest code below the threshold, with thresholds at 0.1, 0.5 and 0.9 of a step (D3)
   * - R3
     - The CPU estimate of CI was about 2.5 times low
     - serious
     - Trim search with an 80 ns bit strobed 70 ns in, and a 100 ps noise step (see Design failures). Past the specification the bit is 50 ns (E3)
     - CPU record below, with the band choice that D15 added
   * - R4
     - EN restarting the mirror gate from 0 V costs 16 ns a picofarad
     - minor
     - IREF and the mirror gate stay biased, and EN reaches the unit switches through kit and2 gates
     - Macro bench prints tail_ns, EN to 90% of the tail current, read in the inductor halves: 0.38 ns at tt, 0.58 ns at ss_cold, 0.30 ns at ff_hot. At the slow-hot and fast-hot-low crossings t90 is in doc/crossings.rst
   * - R5
     - Band choice at code 10000 leaves low bands below start-up at cap high
     - minor
     - Band choice holds the tail at 11000 in the tuning bench and in the production sequence
     - Tuning bench prints each code's amplitude and runs flag, and counts only codes that oscillate. All 16 codes oscillate at tt, ss_cold and ff_hot. At the slow_hot crossing bank code 15 does not count on the extracted core (codes 14 and 15 on the schematic), nor code 15 at fast_passives_high on the schematic: their swing stays under 0.5 Vpp at tail code 11000. These bands sit near 2.12 to 2.13 GHz, far from 2.44 GHz, so the band choice is not affected (doc/crossings.rst)
   * - R6
     - An .ic of 1 mV through the operating point starts the tank near 10 mV
     - minor
     - The 1 mV start is a charge of C_d times 1 mV put on the tank at the enable edge with no inductor current
     - Tuning, trim and macro print start_mv and swing_1ns_mv (macro power-up at tt: 0.79 and 1.25 mV)
   * - R7
     - The lowest m is hot, not at ss_cold
     - minor
     - The m budget names ff_hot as the low end
     - Row margin: m is 1.81 at ff_hot, 2.01 at tt, 2.16 at ss_cold. The crossings are in doc/crossings.rst
   * - R8
     - The MIM moves more than 11% at the cap corners
     - minor
     - The fixed MIM is 2 x 2 units of 19.1 um a side, so that both cap corners still reach 2.44 GHz on the extracted core
     - Row frequency on the extracted core: 2.436 GHz at tt, 2.450 GHz at ss_cold, 2.430 GHz at ff_hot. The passive crossings are in doc/crossings.rst
   * - R9
     - Detector ripple at ff_hot above its share of the budget
     - minor
     - Filter time constant near 4 ns (4.0 ns at tt, 3.2 ns at ff_hot in the kit's models)
     - Row detector_ripple at every corner, limit 1.2 mV: 0.29 mV at tt, 0.27 mV at ss_cold, 0.33 mV at ff_hot. At most 0.49 mV at the crossings (fast_cold_high)
   * - R10
     - The offset line needs stated device areas
     - minor
     - Followers, replica followers, sinks and StrongARM inputs have 22 um2 of gate each
     - Row amplitude with its mismatch samples
   * - R11
     - The start-up budget and the restart time disagreed
     - minor
     - Budget of 10 ns switch edge, 25 ns growth and 40 ns settling
     - Row startup_time: t90 is 7.9 ns at tt, 8.5 ns at ss_cold, 8.7 ns at ff_hot
   * - R12
     - The production sequence never reset the logic
     - minor
     - The tester holds RST_N low until the first falling edge of CLK
     - Icarus test of the trim logic (tests/run_trim_test.sh), co-simulation test (tests/run_cosim_test.sh) and the macro bench
   * - R13
     - model_agreement cannot see a wrong amplitude law
     - minor
     - The model bench prints model and transistor amplitude at code 10000, and the project's row model_law holds the model at the transistors' trimmed code (D2)
     - Model bench in the CI run of commit 48ddcd0. At code 10000 the transistors give 0.525, 0.591 and 0.443 Vpp at tt, ss_cold and ff_hot, and the model 0.640, 0.699 and 0.554 Vpp, 22%, 18% and 25% high. At the transistors' trimmed codes (23, 20 and 25) the law is 4.1%, 0.5% and 4.3% off
   * - R14
     - Raising TRIM with EN strobes before the tank has settled
     - minor
     - TRIM rises 100 ns after EN in the trim bench and 110 ns after EN in the production sequence
     - Trim and macro benches
   * - R15
     - A tank that never starts gives a t90 near zero
     - minor
     - The macro bench prints t90_ns only where the final amplitude is at least 0.5 Vpp, so the row fails for lack of a figure
     - No planted fault aims at startup_time, because a fault reruns its row at every corner and the macro bench is the longest. The planted fault circuit_dac_bit_order stops the tank and is caught by the row frequency
   * - R16
     - A short EN low time lets t90 start from a leftover swing
     - minor
     - The tester holds EN low for 60 ns before the power-up it measures
     - Macro bench prints enable_low_ns (60 ns at every corner)
   * - C1
     - Frequency and amplitude rows are judged on schematics and can lose all wire loads once a leaf is extracted
     - serious
     - Every bench of signoff/joilc.toml takes pair, tail_dac and bank extracted in the same CI run (``make merged``, which ``make test`` builds), and the estimated wiring between the leaves (subcircuit wires_between in spice/core.spice). The leaves' own wire estimates are deleted. A missing or portless extraction stops the build. Since the macro was assembled, every bench of the whole circuit takes joilc_core extracted in one piece instead, and the estimate and spice/core.spice are gone
     - Frequency and amplitude rows on the extracted core, above
   * - C2
     - Start-up times were stated without the 1 mV start that the tank's benches give it
     - minor
     - Datasheet and README name that start. From the enable edge alone t90 exceeds 9 ns at ff_hot
     - Row startup_time, from the 1 mV start
   * - D1
     - A configuration of kind analog with no locked limits file was thought to fail the lock
     - serious
     - signoff/core.toml includes the locked signoff/core.limits.toml, which holds the three corners of the macro, so the drawn leaves are checked where the rest is
     - ``signoff run signoff/core.toml`` passes its lock check (the recorded run, at commit 1088609)
   * - D2
     - model_agreement cannot fail, so a fault aimed at it is never caught
     - serious
     - The project's row model_law holds the model's amplitude at the transistors' trimmed code within 10%. The planted fault circuit_model_det_ref exchanges DET and REF at the comparator in spice/joilc.spice, where no block bench of the model looks
     - CI run of commit 48ddcd0. The clean copy gives model_agreement 2.29%, 0.48% and 0.20% and model_law 4.09%, 0.48% and 4.33% at tt, ss_cold and ff_hot. With the fault the transistors' search ends on code 0 at every corner with about 0.2 mV of swing, while the model still trims to codes 24, 20 and 27 at 0.798, 0.766 and 0.823 Vpp, so model_agreement reads 3.6e5%, 3.9e5% and 3.3e5% and fails at every corner
   * - D3
     - The logic bench checked a rule that the RTL does not follow
     - serious
     - benches/logic_bench.sv checks the largest code below the threshold over 8 amplitude ramps and 109 thresholds at 0.1, 0.5 and 0.9 of a step, with codes below start-up that ring down and restart. After EN or TRIM lowered mid-search, a held clock or a reset, it checks that every output stays known and that a new TRIM cycle returns the right code. benches/reset_test.sv counts unknown outputs from reset through a production sequence
     - ``make test`` (tests/run_logic_mutants.sh) in the CI run of commit 48ddcd0: 0 failures and 0 unknown outputs on rtl/joilc_trim.sv, 63 failures on a copy that keeps the last trial bit whatever its decision (so an even result c comes back as c + 1, the nearest code where the threshold lies over half a step above c), and 380 on a copy that does not clear DONE while TRIM is low (so a new TRIM cycle runs no search). Rows logic_bench and logic_reset read 0. The planted fault logic_trial_bit gives 127 failures
   * - D4
     - Magic extracts one device a finger, which would slow every bench of the macro
     - serious
     - The macro's benches simulate the project's own extraction (scripts/extract_layout.tcl, ``make merged``), made by Magic with parallel fingers merged and all of its capacitance kept. A merged device is written as one device of M fingers with summed width, areas and perimeters, so its mismatch is that of its whole gate, as in the schematic. The drawn core's own rows in signoff/core.toml take the sign-off's extraction
     - Timed trim and macro runs at tt below, and the CPU record
   * - D5
     - The pair row A B B A A B B A cannot be mirrored onto itself with A and B swapped
     - minor
     - The pair is drawn A B B A B A A B with a dummy finger at each end. The straps run along the row, so the symmetry that maps OUTP onto OUTN is a half turn with A and B swapped, which this order allows
     - LVS of pair in signoff/core.toml. The extracted pair has 33.2 fF on OUTP and on OUTN
   * - D6
     - An 8 x 8 array has no centre cell
     - minor
     - The reference takes one of the four centre cells and the centre dummy the cell diagonally opposite
     - Row dac_monotonic (signoff/core.toml), 10 mismatch samples at each corner
   * - D7
     - The bank's one-unit LSB cannot be centrosymmetric in a 4 x 4 array, and the MIM needs space to unrelated metal 3
     - minor
     - The LSB sits at a centre cell with the dummy opposite, plates 1.5 um apart
     - DRC of bank, and rows bank_step_min and bank_step_max
   * - D8
     - The fixed MIM exceeds the generator's 30 um limit
     - minor
     - The fixed cap is 2 x 2 units a side. The units are 19.1 um, not 19.75 um, to centre the band on the extracted core (see Design failures)
     - Row frequency on the extracted core
   * - D9
     - The tank table's g0 at m = 1.8 was 7.5 mA/V
     - minor
     - The plan's table
     - Row pair_g0 holds g0 at a 2.3 mA bench tail between 4.7 and 10.3 mA/V
   * - D10
     - The search can try code 11111
     - minor
     - The pair's OUTP, OUTN and TAIL straps are metal 2 under metal 3, rated near 5.7 to 6.7 mA by the working rule of 1 mA a um of metal 1 with metal 3 counted at its thickness. The DAC's TAIL bus is 2 um of metal 3
     - Layout scripts (no electromigration check is run)
   * - D11
     - The two passive crossings match no locked corner
     - minor
     - A case that breaks there is listed until the lock gains that corner
     - ``make crossings`` (doc/crossings.rst): every row is met at all five crossings on the schematic and on the extracted core, so no case is listed
   * - D12
     - Crossings run on the schematic never see the extracted core
     - minor
     - ``make crossings`` runs every crossing on the schematic and on the extracted core
     - doc/crossings.rst. On the extracted core the band choice at the crossings lands within 2.433 to 2.450 GHz, and the amplitude closest to a limit is 0.852 V at slow_hot
   * - D13
     - The cubic's V0 for a current-limited pair moves with the span of the fit
     - minor
     - V0 comes from a cubic fitted over +-0.35 V, and g0 from the extraction's own +-50 mV window (benches/modellib.tcl). At +-0.40 V, the peak swing at 0.8 Vpp, the law came out 11% high at ss_cold (see Design failures), while +-0.35 V put it within 5% at all three corners in the same fits. The span is therefore a fitted constant of the model, and model_law shows whether it holds
     - Row model_law in the CI run of commit 48ddcd0: 4.09%, 0.48% and 4.33%. Away from the trimmed code the law's error grows, to 18 to 25% at code 10000 (R13)
   * - D14
     - A frequency step measured on the bank alone misses the pair, detector and load
     - minor
     - The bank's own rows are its capacitance steps in units of its LSB step
     - Rows bank_step_min and bank_step_max
   * - D15
     - The production band choice read the small-signal resonance, 9 to 22 MHz below the oscillation
     - serious
     - The tester reads the oscillation at tail code 11000 through the 16 bank codes and takes the code nearest 2.44 GHz. Since the CPU cut (E3) the benches read the small-signal resonance of all 16 codes, add 15 MHz, and read the oscillation of the pick and its two neighbours only, widening the read while the channel lies outside it
     - Row production_frequency at every corner, and the table below
   * - D16
     - The noise bench held tt's bank and tail codes at every corner
     - minor
     - The noise bench makes its own band choice at each corner and prints the codes it used. Tail code 10111 is still held at every corner
     - Row phase_noise (stretch)
   * - E1
     - The varactor's loss and the inductor's f^2 move the trimmed amplitude across VTUNE by more than the amplitude budget has left
     - serious
     - cap_var_hvt at L = 0.18 um in 5 um fingers, two halves a side on bias taps 0.5 V apart so the trim point (0.5 VDD) sits near the middle of each band's fine range at every corner (see Design failures). The trim point splits the excursion, about -4% and +5% at tail code 11000
     - Rows amplitude_vtune and margin_vtune, 10 mismatch samples a corner, in the CI run of commit a2a080d: amplitude 0.712 to 0.906 V and m 1.72 to 2.24 over both ends. The top, 0.906 V at ff_hot sample 4, is 14 mV inside the limit. The tuning bench prints the excursion and the trim point's place at each corner. At the five crossings (``make crossings`` at commit 4f0f763) the amplitude at the ends is met on both views, highest 0.894 V at fast_passives_high on the extracted core. With every leaf drawn (CI run of commit 7a299d2) the ends read 0.712 to 0.874 V and m 1.74 to 2.25
   * - E2
     - One trimmed code serves bands in which it was never trimmed
     - serious
     - The production sequence trims the band of each channel (2.40, 2.44 and 2.48 GHz) with VTUNE at the trim point, and the system programs the code of the band in use (datasheet, Production trim)
     - Command bench channels and rows amplitude_vtune_channels and margin_vtune_channels at every corner in the same run: 0.707 to 0.857 V and m 1.74 to 2.20. Each edge channel lies inside its band's fine range, at 0.28 to 0.79 of it. With every leaf drawn (CI run of commit 7a299d2): 0.717 to 0.851 V and m 1.73 to 2.22, the channels at 0.48 to 0.70 of their ranges
   * - E3
     - The CPU of CI would pass its limit with the fine-tuning mode
     - serious
     - The trim bench's bit is 50 ns strobed 45 ns in, its search steps at 20 ps at most and stops once DONE rises, the trimmed swing is read at power-up with the code programmed, and the band choice reads the oscillation only around the small-signal pick. The macro bench keeps the 5 MHz search
     - CPU record below: 9,644 CPU s for the whole CI run, and the trimmed codes equal those of the 5 MHz macro search at the three corners and at slow_hot
   * - E4
     - The phase-noise estimate leaves out the FM noise of the tuning path
     - minor
     - The noise bench reads KVCO from the oscillating frequency 0.1 V apart at the trim point and both ends, runs a .noise of the tuning voltage that the varactor sees at 1 MHz, and prints KVCO^2 S_v / (2 f_m^2) and the total beside the Leeson row
     - Noise bench in the same run: the FM term at the trim point is -120.9, -121.0 and -118.7 dBc/Hz at tt, ss_cold and ff_hot, and the total -115.4, -115.9 and -114.3 dBc/Hz against the Leeson figures of -116.8, -117.4 and -116.3 (datasheet, Fine tuning)
   * - E5
     - ngspice makes the varactor's bias-dependent resistance noiseless
     - minor
     - signoff/joilc.toml sets enable_noisy_r in its spice init lines and the command benches write it into .spiceinit. It has no effect from a deck's .control block (see Design failures), so benches/varactor_cv.sp stops when it is not set
     - benches/varactor_cv.sp run by ``signoff sim`` without the setting, on the first single-varactor cut and outside CI, stopped with "enable_noisy_r is not set". With the setting, the tuning noise in the same deck splits into the divider, loop filter and gate resistors as the datasheet gives (Fine tuning)
   * - E6
     - A small-signal C_v reads KVCO high where the C-V is steep
     - minor
     - KVCO in the noise bench comes from the oscillating frequency. The model's C_v comes from the varactor alone driven by a sine at the band's frequency and 0.8 Vpp at nine VTUNE points, so it carries the averaging of the swing, and the row model_kvco holds the model's KVCO within 10% of the transistors'
     - benches/varactor_cv.sp prints the capacitance from the fundamental of a 0.8 Vpp drive beside the small-signal one. On the first single-varactor cut at tt it read 349.9 fF at mid span against 357.6 fF small-signal. With the two halves (``signoff sim`` at tt on commit 4f0f763's circuit) it reads 368.1 fF against 366.6 fF, because the wider step leaves the swing little curvature to average. Row model_kvco in the CI run of commit 7a299d2: the model reads 3.6 to 6.6% below the transistors at the three corners
   * - E7
     - At a trimmed amplitude the varactor's loss costs tail current, not m
     - minor
     - The trim bench prints tail_headroom, 31 minus the trimmed code
     - Row tail_headroom, 10 mismatch samples a corner, in the same run: 4 at least (ff_hot sample 10). At the crossings it is 5 at fast_hot_low on the extracted core and 3 on the schematic, at the limit. With every leaf drawn (CI run of commit 7a299d2) it is 5 at least (ff_hot)
   * - E8
     - Drawing the detector and comparator cannot lower their simulated offsets
     - minor
     - The rows detector_offset and comparator_offset on each block alone, 10 mismatch samples a corner, say so in their text. The detector's followers sit in one A B B A row with dummies and the comparator's input pair in a cross-quad, for the gradients of silicon
     - Standalone ``signoff run`` of each block alone before commit ed4217a, layout against schematic: with mismatch off the drawn detector moves DET - REF by +0.14 mV at tt (12 fF more on PEAK reproduces it on the schematic), and the drawn comparator's offset by +0.08 mV at every corner. With 40 samples at tt the detector's sigma is 0.69 mV drawn against 0.73 mV on the schematic, and with 30 samples the comparator's 1.01 mV against 1.13 mV, within the spread of draws that differ with the device lists. The drawn rows add 0.08 to 0.17 mV of parasitic asymmetry and lower nothing
   * - F1
     - Once joilc_core is extracted as one, a circuit fault that patches its schematic netlist alone meets the match of extraction against schematic, not a bench
     - serious
     - Each circuit fault inside the macro is one slip in both views, built by make layout merged
     - circuit_dac_bit_order, circuit_model_det_ref and circuit_varactor_pins each patch spice/joilc_core.spice and layout/joilc_core.tcl and build with make layout merged. On copies at commit e62cdf9 each built layout had no Magic DRC error and matched its schematic under ``signoff extract``, and the layout-only slip layout_core_switch_order failed it. The CI run of commit 9ced2f2 caught all three. circuit_varactor_gate_well then patched the varactor's schematic alone and was not caught. It now patches xschem/varactor.sch and layout/varactor.tcl and builds with make netlists layout merged, and on a patched copy the varactor and joilc_core matched under ``signoff extract`` and the tuning bench at tt read fine_overlap at -1.43. circuit_varactor_pins, which had stood in for it on the same row, then went, because its three tuning runs would have taken CI past 11,000 CPU s
   * - F2
     - The trimmed swing is the capacitor end's, not the pins'
     - serious
     - The pins are the leads' outer node, where the benches attach the inductor and the LO load and read the swing, and VREF is re-centred there
     - spice/leads.spice sits between the pins and the cell's tank ports in every bench of the whole circuit, which reads the swing at the pins and puts the start charge and noise at the tank ports. Row lead_ratio: the trim bench's swing ratio against the formula, -0.008% at tt (``signoff sim`` at commit e62cdf9). VREF re-centred to VDD + 76 mV, threshold 0.822 Vpp at the pins at tt
   * - F3
     - signoff's LVS reads the varactor's fingers as one
     - serious
     - The LVS reference of every leaf and of joilc_core is xschem's LVS netlisting, where the kit writes the fingers as m. Simulation keeps vm
     - ``signoff extract signoff/core.toml`` at commit 0577bcd matches all six leaves, and ``signoff run`` of the leaves and joilc_core with drc, lvs and lef at commit 08001f1 passed 7 of 7 LVS items (a configuration in build/ that lists the same cells as signoff/core.toml)
   * - F4
     - The stored code's m is lowest at fast_hot_low
     - minor
     - margin_stored runs at every crossing outside CI
     - Not built yet, with the stored code
   * - F5
     - margin_stored in all 63 trim runs would cost about 4,700 CPU s
     - minor
     - It runs in the plain run at each corner only
     - Not built yet, with the stored code
   * - F6
     - The band given back by the fixed MIM raises Rp,d, so the trimmed tail current falls slightly
     - minor
     - Noted in the plan
     - The fixed MIM went from 17.5 to 17.25 um a unit. The trim bench at tt read Rp,d 282.6 ohm on the first assembled macro, and the search ended on code 23 as before (``signoff sim`` at commit e62cdf9)
   * - F7
     - The leaves must stay listed in signoff/joilc.toml for the benches that hold them alone
     - minor
     - The leaves stay listed
     - signoff/joilc.toml lists all six leaves
   * - F8
     - The pair's OUTP and OUTN straps run along its row, one above the other
     - minor
     - The pair turns a quarter turn in the macro, so OUTP lies left of the axis and OUTN right
     - layout/joilc_core.tcl places the pair turned, and the macro's LVS matches OUTP and OUTN
   * - F9
     - The trim bench's low phase leaves 1.0 to 1.4 ns past the slowest decision, and DECISION now leaves the macro
     - minor
     - The trim bench strobes 35 ns into its 50 ns bit, a 15 ns low phase. Row comparator_delay on the comparator alone, 10 mismatch samples a corner, at most 7.5 ns, and row comparator_offset_sigma, 30 samples a corner, at most 1.0 mV, which the wider input pair and latch meet
     - comparator_delay and comparator_offset_sigma in ``signoff run signoff/core.toml`` of the CI run, and the trim bench's codes at tt and ss_cold equal those of the macro bench (23 and 21)
   * - F10
     - A re-trim in the system needs VREF about 78 mV above VDD
     - minor
     - The datasheet names that source as the condition
     - Not built yet, with the stored code
   * - F11
     - VREF follows VDD, so each millivolt dropped on the route to the centre tap moves the trimmed swing by about 6 mVpp
     - minor
     - The route's resistance goes in the leads subcircuit. The macro's VDD enters at its bottom-left pin and reaches the centre-tap pin through the left channel (metal 4 under metal 5, 8 um wide) and the metal 4 bar above the bank
     - The route is the 1.60 ohm of rvdd in spice/leads.spice, 3.7 mV at tt, and VREF is centred with it in place (threshold 0.822 Vpp at the pins at tt, ``signoff sim`` at commit e62cdf9)

Amplitude and m with mismatch
-----------------------------

The amplitude row runs the die's own search with its own detector and comparator offsets, 10 mismatch samples at each corner, and mismatch_margin runs 40 at ss_cold. The trim bench prints m for every sample, so the m figures below come from the same runs. The distances are from the specification's limits (0.68 and 0.92 V, m from 1.3 to 3 and 1.15 with mismatch at ss_cold).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Samples
     - Mean
     - Sigma
     - Worst sample
     - Mean - 3 sigma, above the lower limit
     - Mean + 3 sigma, below the upper limit
   * - Amplitude (V)
     - tt
     - 10
     - 0.8015
     - 0.0210
     - 0.761
     - 0.739, 0.059
     - 0.865, 0.056
   * - Amplitude (V)
     - ss_cold
     - 10
     - 0.7675
     - 0.0130
     - 0.747
     - 0.729, 0.049
     - 0.806, 0.114
   * - Amplitude (V)
     - ff_hot
     - 10
     - 0.8342
     - 0.0230
     - 0.866
     - 0.765, 0.085
     - 0.903, 0.017
   * - m
     - tt
     - 10
     - 1.988
     - 0.031
     - 1.929
     - 1.896, 0.596
     - 2.080, 0.920
   * - m
     - ss_cold
     - 40
     - 2.156
     - 0.029
     - 2.096
     - 2.069, 0.919 above 1.15
     - 2.242, 0.758
   * - m
     - ff_hot
     - 10
     - 1.818
     - 0.028
     - 1.784
     - 1.735, 0.435
     - 1.901, 1.099

The ten amplitudes at tt are 0.818, 0.798, 0.832, 0.780, 0.798, 0.810, 0.761, 0.788, 0.817 and 0.814 V. The ss_cold amplitudes of the 40 mismatch_margin samples run from 0.725 to 0.794 V with a mean of 0.761 V. The means move with the corner, 0.768 V at ss_cold and 0.834 V at ff_hot, because VREF is one setting and the detector's balance moves with the corner (the trim bench's threshold_vpp is 0.780 Vpp at ss_cold, 0.816 Vpp at tt and 0.837 Vpp at ff_hot). The upper end at ff_hot, 17 mV inside the limit at three sigma, is the tightest.

D15: band choice from the oscillation
-------------------------------------

The macro bench runs the tuning bench's own transient at tail code 11000 and takes the code nearest 2.44 GHz, as a tester with a counter would. The tuning bench's choice and the macro's end frequency after the production sequence, side by side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tuning, code nearest 2.44 GHz
     - Tuning, its frequency
     - Macro, chosen code
     - Macro, trimmed tail code
     - Macro, final frequency
   * - tt
     - 6
     - 2.4358 GHz
     - 6
     - 23
     - 2.4361 GHz
   * - ss_cold
     - 1
     - 2.4496 GHz
     - 1
     - 20
     - 2.4468 GHz
   * - ff_hot
     - 12
     - 2.4296 GHz
     - 12
     - 25
     - 2.4310 GHz

The final frequency lies within 3 MHz of the oscillation that the tester read at code 11000, so the choice holds after the trim. These figures are from the recorded run before the varactor.

Since the CPU cut (E3) the benches read the oscillation of three codes around the small-signal pick instead of all 16, and the codes before and after a code change the history of the tank, which moves a read by up to 0.5 MHz. In the CI run of commit a2a080d the two reads agree at tt (code 6) and ss_cold (code 2). At ff_hot the tuning bench's 16-code sweep puts code 11 at 2.4303 GHz, 9.7 MHz below 2.44 GHz, while the three-code read puts code 10 at 2.4496 GHz, 9.6 MHz above, and takes code 10. The macro then ends at 2.4513 GHz. Both codes hold the channel inside their fine range.

D4: extraction and run time
---------------------------

One trim and one macro run at tt, timed as soon as the leaves extracted (``signoff sim signoff/joilc.toml trim`` and ``macro``, one thread a run, up to six runs sharing 8 cores). The extracted runs had the fixed caps at 19.75 um.

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic leaves
     - Sign-off's extraction, one device a finger
     - Project's extraction, fingers merged
   * - trim, band choice
     - 16.5 s
     - 79.9 s
     - 19.2 s
   * - trim, search
     - 96.9 s
     - 222.4 s
     - 102.5 s
   * - trim, whole run
     - 114.7 s
     - 306.1 s (2.67 times)
     - 123.2 s (1.07 times)
   * - macro, sequence
     - 307.1 s
     - 665.7 s
     - 317.1 s
   * - macro, whole run
     - 334.7 s
     - 757.9 s (2.26 times)
     - 348.0 s (1.04 times)

The sign-off's extraction runs more than 1.3 times slower, so signoff/joilc.toml simulates the project's own extraction (the ``extracted`` key). Both extractions give the same capacitance, 62.6 fF in the pair for instance. The drawn core's own rows in signoff/core.toml take the sign-off's extraction, one device a finger, so their mismatch samples draw each finger apart.

Schematic to extracted core
---------------------------

The first cut's CI run (commit 7dcd75a, leaves as schematics with estimated wiring, fixed MIM of 39.5 um a side, band chosen from the small-signal resonance) against the recorded run (extracted core, fixed MIM of 2 x 2 units of 19.1 um, band chosen from the oscillation). Band frequencies are the tuning bench's, at tail code 11000; those of commit 7dcd75a come from ``signoff sim signoff/joilc.toml tuning --samples 0`` at that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic, 7dcd75a
     - Extracted core
   * - Code 0, code 7, code 15 (GHz)
     - tt
     - 2.627, 2.429, 2.249
     - 2.607, 2.412, 2.240
   * - Code 0, code 7, code 15 (GHz)
     - ss_cold
     - 2.496, 2.301, 2.125
     - 2.480, 2.287, 2.118
   * - Code 0, code 7, code 15 (GHz)
     - ff_hot
     - 2.770, 2.569, 2.385
     - 2.744, 2.547, 2.372
   * - Trimmed amplitude, function (V)
     - tt, ss_cold, ff_hot
     - 0.817, 0.760, 0.828
     - 0.816, 0.762, 0.824
   * - m at the trimmed code
     - tt, ss_cold, ff_hot
     - 2.00, 2.15, 1.80
     - 2.01, 2.16, 1.81
   * - t90 (ns)
     - tt, ss_cold, ff_hot
     - 8.0, 8.4, 8.9
     - 7.9, 8.5, 8.7
   * - Supply current (mA)
     - tt
     - 2.53
     - 2.53

The bands moved down by 0.3 to 0.9%: the drawn wiring came out near its estimates, Magic adds each MIM's plate-to-plate capacitance a second time, and the fixed caps went from one 39.5 um square to four 19.1 um units (see Design failures). The trimmed amplitude, m and t90 moved by at most 2%, because the search absorbs the change in the tank.

R3: CPU record
--------------

Times of the CI run of commit 48ddcd0 (``.ci/run`` on a clean clone, 8 cores). Each run is one ngspice, Icarus or OpenROAD job, so its wall time stands for its CPU time, except the flow's, which takes two cores. Bench times come from the commands' own figures (trim, macro, model) and from the run folders' file times (the others). The first cut's figures are those of its two CI runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Plan, one run
     - First cut, one run
     - Now, one run
     - Now, total
   * - trim
     - 63
     - 90 s
     - 82 s and 97 s mean
     - 136 s mean (124 to 153 s), of which the band choice takes about 25 s
     - 8,595 s
   * - macro
     - 3
     - 280 s
     - 260 s and 283 s
     - 371 to 386 s
     - 1,129 s
   * - model
     - 3
     - 110 s
     -
     - 182 to 190 s, of which the transistor search takes 114 to 117 s and the detector decks 35 to 39 s
     - 560 s
   * - tuning
     - 3
     - 15 s
     - 14 s
     - 24 to 27 s
     - 74 s
   * - noise
     - 3
     - 15 s
     - about 1 s
     - 24 to 25 s, of which the band choice takes about 20 s
     - 74 s
   * - detector_trip
     - 3
     - 15 s
     - 13 s and 14 s
     - 15 to 19 s
     - 51 s
   * - logic
     - 1
     - 400 s with the flow
     -
     - 71 s
     - 71 s
   * - flow
     - 1
     - 400 s with the logic
     -
     - 69 s on two cores
     - 69 s
   * - faults
     - 3
     - 600 s
     -
     - circuit_dac_bit_order, logic_trial_bit and circuit_model_det_ref one after another
     - 315 s of wall time

The run took 1,833 s (30.5 minutes) of wall time: about 112 s for the build and ``make test``, about 10 s for signoff/core.toml, 1,394 s for the spec check of signoff/joilc.toml and 315 s for its faults. It printed the same value for each of the 94 row figures that the recorded run has, and met the eleven new ones (model, logic and flow).

After that run the model's envelope step went from 10 ps to 20 ps, which halves the logic bench and its mutant test in ``make test`` (32 s for the three runs side by side, against 69 s) and leaves the model's trimmed results unchanged (the model's search at tt printed the same figures from the same parameter file). The trim bench still runs 50% over the plan's figure, mostly the band choice (D15), and the model bench 70% over, mostly its transistor search.

E3: CPU cut
-----------

One trim run at tt before the cut, from the CI run of commit 48ddcd0: 136 s mean, of which the band choice took about 25 s and the 575 ns search transient at a 10 ps step limit the rest, with I-V, AC and extraction near 2 s. The co-simulated logic runs inside the search's ngspice, so its cost is part of the search's. We cut it in three steps, each timed by a standalone run at tt (one thread a run, up to four runs sharing 8 cores).

.. list-table::
   :header-rows: 1

   * - Step
     - Search transient
     - Its CPU
     - What moved
   * - 50 ns bit strobed 45 ns in, at 10 ps
     - 425 ns
     - 100.2 s
     - the five strobes' swings within 0.1% of the 80 ns bit's, the same code
   * - step limit 15 ps
     - 425 ns
     - 64.8 s
     - every strobe's swing within 0.2% of 10 ps, the frequency read 4.8 MHz low
   * - step limit 20 ps
     - 425 ns
     - 54.1 s
     - every strobe's swing within 0.3%, the frequency read 9 MHz low, so the search no longer reports one

The band choice went from the 16-code transient (25 s) to the small-signal resonance of all 16 codes and a transient of the pick and its neighbours, 5.2 s at tt. The 50 ns bit leaves 45 ns between a trial code and its strobe, against a detector time constant near 4 ns and a t90 of 8 to 9 ns from the enable edge with the 1 mV start.

Codes and row figures after the cut, at commit cb4ea02 before the varactor (standalone trim runs; slow_hot through the same bench with that crossing's corner), against the recorded runs (CI run of commit 48ddcd0, and the extracted crossings of doc/crossings.rst at commit a4b9d76 for slow_hot):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bank, tail code, recorded and 5 MHz macro search
     - Bank, tail code, after the cut
     - Amplitude, recorded and after
     - m, recorded and after
   * - tt
     - 6, 23
     - 6, 23
     - 0.816, 0.814 V
     - 2.01, 2.01
   * - ss_cold
     - 1, 20
     - 1, 20
     - 0.762, 0.760 V
     - 2.16, 2.16
   * - ff_hot
     - 12, 25
     - 12, 25
     - 0.824, 0.821 V
     - 1.81, 1.81
   * - slow_hot
     - 1, 23
     - 1, 23
     - 0.852, 0.849 V
     - 1.93, 1.93

The amplitudes moved by 0.2 to 0.4% and m by less than 0.005. With the varactor in, the search stops 5 ns after its last edge, and the trimmed swing comes from a 60 ns power-up at the code found with VTUNE at the trim point, a deck that the ends of VTUNE need anyway. At tt it read 0.783 Vpp where the whole macro's search, run on to its settled swing, read 0.784 Vpp.

CPU record, past the specification
----------------------------------

Times of the CI run of commit a2a080d (``.ci/run`` on a clean clone under ``/usr/bin/time``, 8 cores). The run took 9,644 CPU s (9,503 s user and 141 s system) and 24.6 minutes of wall time. Each run is one ngspice, Icarus or OpenROAD job, so its wall time stands for its CPU time, except the flow's, which takes two cores. Bench times come from the commands' own wall_s figures (trim, macro, model, channels) and from the run folders' file times (tuning, noise, detector_trip). The plan's column is its table for the specification's benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Plan, one run
     - Before the cut (commit 48ddcd0)
     - Now, one run
     - Now, total
   * - trim
     - 63
     - 90 s
     - 136 s
     - 80 to 103 s, mean 87.5 s: band choice 9.9 s, search 61.1 s, I-V, AC and extraction 3.4 s, power-up and VTUNE ends 13.0 s
     - 5,514 s
   * - macro
     - 3
     - 280 s
     - 371 to 386 s
     - 449 to 458 s
     - 1,358 s
   * - model
     - 3
     - 110 s
     - 182 to 190 s
     - 132 to 139 s, of which the transistor search takes 67 to 74 s
     - 408 s
   * - channels
     - 3
     - new
     -
     - 163 to 170 s
     - 500 s
   * - tuning
     - 3
     - 15 s
     - 24 to 27 s
     - 134 to 137 s, three sweeps of the 16 codes
     - 407 s
   * - noise
     - 3
     - 15 s
     - 24 to 25 s
     - 35 to 37 s
     - 109 s
   * - detector_trip
     - 3
     - 15 s
     - 15 to 19 s
     - 14 to 15 s
     - 45 s
   * - logic, flow
     - 1 each
     - 400 s
     - 71 s and 69 s
     - 30 s and 56 s (flow on two cores)
     - about 140 s
   * - faults
     - 4
     - 600 s
     - 315 s of wall time
     - circuit_dac_bit_order, circuit_model_det_ref, logic_trial_bit and circuit_varactor_gate_well
     - 261 s of wall time

The spec check of signoff/joilc.toml took 1,142 s of wall time and its faults 261 s, and the build, ``make test`` and signoff/core.toml about 75 s. The varactor made each ngspice time point dearer: the macro bench, whose search is unchanged, went from about 380 s to 453 s. On a 2-core machine kept busy, the same work would take about 80 minutes of wall time.

CPU record, drawn varactor, detector and comparator
---------------------------------------------------

Times of the CI run of commit 7a299d2 (``.ci/run`` on a clean clone under ``/usr/bin/time``, 8 cores, nothing else running). The run took 9,489 CPU s (9,346 s user and 143 s system) and 26.7 minutes of wall time, against 9,644 CPU s at commit a2a080d and the 11,000 s that CI may spend. Bench times come as before from the commands' wall_s figures and from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run, commit a2a080d
     - One run now
     - Total now
   * - trim
     - 63
     - 80 to 103 s, mean 87.5 s
     - 77 to 96 s, mean 84.3 s: band choice 9.2 s, search 59.7 s, I-V, AC and extraction 2.8 s, power-up and VTUNE ends 12.4 s
     - 5,309 s
   * - macro
     - 3
     - 449 to 458 s
     - 432 to 439 s
     - 1,304 s
   * - model
     - 3
     - 132 to 139 s
     - 142 to 150 s, of which the varactor at the tank's swing takes 4.8 s and the transistors' KVCO 8.0 s
     - 435 s
   * - channels
     - 3
     - 163 to 170 s
     - 153 to 164 s
     - 477 s
   * - tuning
     - 3
     - 134 to 137 s
     - 138 to 143 s
     - 422 s
   * - noise
     - 3
     - 35 to 37 s
     - 33 to 35 s
     - 102 s
   * - detector_trip
     - 3
     - 14 to 15 s
     - 15 to 16 s
     - 46 s
   * - signoff/core.toml: DRC, LVS, extraction and rows of six leaves, 30 mismatch runs a new row
     - 1
     - about 10 s of wall time
     - 12 s for the rows, 0.4 to 1.2 s a run
     - 15 s of wall time
   * - faults of signoff/joilc.toml
     - 5
     - 261 s of wall time
     - circuit_varactor_pins added
     - 411 s of wall time

The six extracted leaves cost the benches nothing measurable: the trim bench's mean fell from 87.5 s to 84.3 s, within the spread between runs of a shared machine, and the macro bench from 453 s to 435 s. The spec check of signoff/joilc.toml took 1,111 s of wall time. On a 2-core machine kept busy the same work would take about 80 minutes of wall time.

CPU record, assembled macro
---------------------------

Times of the CI run of commit 9ced2f2 (``.ci/run`` on a clean clone under ``/usr/bin/time``, 8 cores, nothing else running). The run took 10,475 CPU s (10,306 s user and 169 s system) and 31.4 minutes of wall time, against 9,489 CPU s at commit 7a299d2 and the 11,000 s that CI may spend. The first CI run on the assembled macro, at commit e62cdf9, took 11,712 CPU s, and the cuts that followed are in doc/failures.rst ("Benches slowed by the whole macro"). Bench times come from the commands' wall_s figures and from the run folders' file times, as before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run, commit 7a299d2
     - One run now
     - Total now
   * - trim
     - 63
     - 77 to 96 s, mean 84.3 s
     - 76 to 106 s, mean 88.3 s: band choice 13.4 s, search 51.5 s, I-V, AC and extraction 9.9 s, VTUNE ends 13.4 s
     - 5,562 s
   * - macro
     - 3
     - 432 to 439 s
     - 396 to 416 s
     - 1,211 s
   * - model
     - 3
     - 142 to 150 s
     - 138 to 147 s
     - 428 s
   * - channels
     - 3
     - 153 to 164 s
     - 171 to 182 s, with its VTUNE ends at 20 ps steps, which it no longer uses
     - 533 s
   * - tuning
     - 3
     - 138 to 143 s
     - 140 to 213 s
     - 523 s
   * - noise
     - 3
     - 33 to 35 s
     - 43 to 52 s
     - 139 s
   * - detector_trip
     - 3
     - 15 to 16 s
     - 17 to 18 s
     - 53 s
   * - faults of signoff/joilc.toml
     - 5
     - 411 s of wall time
     - 595 s of wall time
     -

The trim bench's mean stays 4.7% above its last record, inside the plan's 10%. The channels bench has since gone back to 10 ps steps at its VTUNE ends, about 24 s a run more, because the datasheet places each channel in its band's fine range from the frequencies there. On a 2-core machine kept busy the same work would take about 90 minutes of wall time.
