Design review
=============

We keep here the findings of the plan's design review (R1 to R16) and the cases of its second review (C1), with the fix we carry and the test or run that covers each. Figures come from the CI run of this design (``signoff run signoff/joilc.toml``, signoff 1.6c, all rows on the schematic), unless a row names another run.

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
     - VREF is VDD + 80 mV. The trip bench balances at 77.5 mV for 0.8 Vpp and at 80.7 mV for 0.82 Vpp at tt (the second from ``signoff sim signoff/joilc.toml detector_trip --corner tt --at amp=0.205``), so 80 mV sets the threshold near 0.816 Vpp, about half a step above 0.8 Vpp at the trimmed code of 23 (a step is about 4.3%). The 100 uA unit keeps the trimmed code at 18 or more (20 at ss_cold, 23 at tt, 25 at ff_hot)
     - Row amplitude, 10 mismatch samples a corner, tt samples below. The logic bench's amplitude ramp is not built yet (pending)
   * - R3
     - The CPU estimate of CI was about 2.5 times low
     - serious
     - Trim search with an 80 ns bit strobed 70 ns in, and a 100 ps noise step (see Design failures)
     - CPU record below
   * - R4
     - EN restarting the mirror gate from 0 V costs 16 ns a picofarad
     - minor
     - IREF and the mirror gate stay biased, and EN reaches the unit switches through kit and2 gates
     - Macro bench prints tail_ns, EN to 90% of the tail current: 0.31 ns at tt, 0.49 ns at ss_cold, 0.25 ns at ff_hot. The slow-hot crossing is not run yet (pending)
   * - R5
     - Band choice at code 10000 leaves low bands below start-up at cap high
     - minor
     - Band choice holds the tail at 11000 in the tuning bench and in the production sequence
     - Tuning bench prints each code's amplitude and runs flag, and counts only codes that oscillate. All 16 codes oscillate at tt, ss_cold and ff_hot. The crossing is not run yet (pending)
   * - R6
     - An .ic of 1 mV through the operating point starts the tank near 10 mV
     - minor
     - The 1 mV start is a charge of C_d times 1 mV put on the tank at the enable edge with no inductor current
     - Tuning, trim and macro print start_mv and swing_1ns_mv (trim at tt: 1.10 and 1.11 mV; macro power-up at tt: 0.83 and 1.37 mV)
   * - R7
     - The lowest m is hot, not at ss_cold
     - minor
     - The m budget names ff_hot as the low end
     - Row margin: m is 1.80 at ff_hot, 2.00 at tt, 2.15 at ss_cold. The slow-hot crossing is not run yet (pending)
   * - R8
     - The MIM moves more than 11% at the cap corners
     - minor
     - The fixed MIM was cut to 39.5 x 39.5 um so that both cap corners still reach 2.44 GHz
     - Row frequency: 2.429 GHz at tt, 2.436 GHz at ss_cold, 2.448 GHz at ff_hot. The crossings are not run yet (pending)
   * - R9
     - Detector ripple at ff_hot above its share of the budget
     - minor
     - Filter time constant near 4 ns (4.0 ns at tt, 3.2 ns at ff_hot in the kit's models)
     - Row detector_ripple at every corner, limit 1.2 mV: 0.29 mV at tt, 0.27 mV at ss_cold, 0.33 mV at ff_hot
   * - R10
     - The offset line needs stated device areas
     - minor
     - Followers, replica followers, sinks and StrongARM inputs have 22 um2 of gate each
     - Row amplitude with its mismatch samples
   * - R11
     - The start-up budget and the restart time disagreed
     - minor
     - Budget of 10 ns switch edge, 25 ns growth and 40 ns settling
     - Row startup_time: t90 is 8.0 ns at tt, 8.4 ns at ss_cold, 8.9 ns at ff_hot
   * - R12
     - The production sequence never reset the logic
     - minor
     - The tester holds RST_N low until the first falling edge of CLK
     - Icarus test of the trim logic (tests/run_trim_test.sh), co-simulation test (tests/run_cosim_test.sh) and the macro bench
   * - R13
     - model_agreement cannot see a wrong amplitude law
     - minor
     - The model bench prints model and transistor amplitude at code 10000
     - Not built yet (pending model)
   * - R14
     - Raising TRIM with EN strobes before the tank has settled
     - minor
     - TRIM rises 100 ns after EN in the trim bench and 110 ns after EN in the production sequence
     - Trim and macro benches
   * - R15
     - A tank that never starts gives a t90 near zero
     - minor
     - The macro bench prints t90_ns only where the final amplitude is at least 0.5 Vpp, so the row fails for lack of a figure
     - The planted fault that stops the tank is not built yet (pending)
   * - R16
     - A short EN low time lets t90 start from a leftover swing
     - minor
     - The tester holds EN low for 60 ns before the power-up it measures
     - Macro bench prints enable_low_ns (60 ns at every corner)
   * - C1
     - Frequency and amplitude rows are judged on schematics and can lose all wire loads once a leaf is extracted
     - serious
     - When the layout exists, tuning and trim take the netlists of pair, tail_dac and bank extracted in the same CI run, fail when one is missing, and keep the estimated wiring between leaves (subcircuit wires_between in spice/core.spice, which stays when a leaf's own wiring goes)
     - Not built yet: no leaf is drawn, so both rows stand on schematics with the estimated wiring of every leaf. Pending row extracted_rows

R2: amplitude samples at tt
---------------------------

The ten mismatch samples of the amplitude row at tt, each the die's own search with its own detector and comparator offsets.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Vpp (V)
     - 0.816
     - 0.786
     - 0.788
     - 0.808
     - 0.826
     - 0.798
     - 0.805
     - 0.808
     - 0.783
     - 0.842

The mean is 0.806 V and the spread 0.783 to 0.842 V, against 0.68 to 0.92 V. The mean at ss_cold is 0.770 V and at ff_hot 0.828 V, because VREF is one setting for every corner and the detector's balance moves with the corner (77.5 mV at tt, 83.3 mV at ss_cold and 74.2 mV at ff_hot for 0.8 Vpp).

R3: CPU record
--------------

We ran ``.ci/run`` twice on a clean clone of this design (8 cores, an empty HOME), at commits 950bc2f and 81af607, which differ in documents, a comment, the pending list and the name of one figure that the tuning bench prints. The whole run took 786 s and 914 s of wall time, of which ``signoff run signoff/joilc.toml`` spent 760 s and 893 s on its spec check. Each run is one ngspice thread, so its wall time stands for its CPU time. Bench times are those of one run, read from the commands' own figures (trim, macro) and from the run folders' file times (decks), first run then second.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Plan, one run
     - Measured, one run
     - Measured, total
   * - trim
     - 63
     - 75 s
     - 82 s mean (71 to 95 s), then 97 s mean (80 to 134 s)
     - 5,160 s, then 6,120 s
   * - macro
     - 3
     - 300 s
     - 260 s, then 283 s
     - 780 s, then 850 s
   * - tuning
     - 3
     - 75 s
     - 14 s, then 14 s
     - 43 s, then 43 s
   * - noise
     - 3
     - 20 s
     - about 1 s
     - about 2 s
   * - detector_trip
     - 3
     - none
     - 13 s, then 14 s
     - 40 s, then 41 s

The trim bench runs 10 to 30% over its budget when eight runs share the machine, and at 77 s when it runs alone at tt. Its search is held by the timestep that the tank needs (about 7.6 ps on average), not by the noise source any more. Figures other than times were the same in both runs.
