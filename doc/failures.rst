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
