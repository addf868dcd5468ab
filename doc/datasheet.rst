joilc datasheet
===============

joilc is a trimmed 2.4 GHz LC VCO hard macro in SKY130 for the local oscillator of a low-power transceiver. An NMOS cross-coupled pair (nfet_01v8) drives a 2 nH differential inductor with a Q of 10. A 4-bit binary MIM bank picks the band, and a 5-bit binary tail DAC of 100 uA units sets the pair's negative conductance. At test, a successive-approximation search trims the tail code until a peak detector and a StrongARM comparator see the target amplitude. Because the steady amplitude of the pair follows sqrt(1 - 1/m), trimming the amplitude also trims the start-up margin m, so the tail gives the conductance that start-up needs and little more.

.. code-block:: text

                     VDD
                      |
                +-- ind_2n --+            2 x (1 nH + 1.53 ohm), centre tap on VDD
                |            |
       OUTP ----+------------+---- OUTN ----> LO buffer
                |   bank     |            BANK[3:0], 4-bit MIM bank
                |   varactor |  <-------- VTUNE, fine tuning through the PLL's loop filter
                |   pair     |            cross-coupled nfet_01v8
                +---- TAIL --+
                       |
                   tail_dac  <---- IREF 50 uA, switches = CODE_OUT AND EN
                       |
       OUTP, OUTN --> detector --> DET, REF --> comparator --> decision
                       ^ VREF                     ^ CLK inverted
                                                  |
       CLK, RST_N, TRIM, CODE_IN[4:0] --> joilc_trim --> CODE_OUT[4:0], DONE

The six analog leaves and the kit's standard-cell drivers are drawn as one hard macro, joilc_core (Magic layout, extracted with its capacitance). The trim logic, joilc_trim, is synthesised with the chip's logic, and the inductor is a lumped model outside the macro.

The varactor is two halves a side of the kit's cap_var_hvt (43 fingers of 5 x 0.18 um each), with the n-wells on VTUNE. Each half's gate couples to the tank through an 18.3 um MIM and takes its bias through 20 kohm of res_high_po at W 0.69, a width that the kit characterises, from a divider tap, at 0.50 VDD for one half and 0.77 VDD for the other. The two C-V steps overlap into one wider step, so the trim point stays near the middle of each band's fine range at every corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function, level and timing
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - OUTP, OUTN
     - output
     - Tank nodes, at VDD in DC, about 0.8 Vpp differential after trim. Load of the benches: one LO buffer input (two nfet_01v8 gates) and 20 fF of wire on each side
   * - EN
     - input
     - High enables the tail through the unit switches and the detector. IREF and the mirror gate stay biased while EN is low, so the tail returns within the switch edge (0.3 to 0.6 ns to 90% of its current)
   * - BANK[3:0]
     - input
     - Band code, 0 is the highest band. Static in operation
   * - IREF
     - input
     - 50 uA into the pin, the reference of the tail DAC and of the detector's sinks
   * - VTUNE
     - input
     - Fine tuning for a PLL, the n-wells of the varactor. Span 0.3 V to VDD - 0.3 V, where the frequency rises with VTUNE. Held at 0.5 VDD, the trim point, during the band choice and the search. The benches drive it through 10 kohm, the loop filter's resistor. DC load: the n-well junctions only
   * - VREF
     - input
     - Gate of the detector's replica followers at VDD + 76 mV, which sets the amplitude threshold at the pins near 0.82 Vpp at tt. Used only during trim
   * - CLK
     - input
     - Trim clock, 5 MHz, 50% duty. A trial code is applied on the rising edge and the comparator is strobed on the falling edge. With TRIM low, each rising edge loads CODE_IN into CODE_OUT
   * - RST_N
     - input
     - Asynchronous reset of the trim logic, active low. It clears CODE_OUT to 00000 and DONE
   * - TRIM
     - input
     - High runs the search from 10000. Change it on a falling edge of CLK
   * - CODE_IN[4:0]
     - input
     - Programmed tail code, loaded on each rising edge of CLK while TRIM is low
   * - CODE_OUT[4:0]
     - output
     - Tail code in use, valid within 10 ns of the rising edge of CLK
   * - DONE
     - output
     - Rises on the sixth rising edge of CLK that sees TRIM high, and falls on the first rising edge that sees TRIM low

Every digital input is a 1.8 V CMOS level that reaches the analog blocks through the kit's sky130_fd_sc_hd buffers and and2 gates. The benches drive each one through 100 ohm with 100 ps edges.

Hard macro
----------

joilc_core is the drawn hard macro: the six analog leaves and the kit's driver cells in one cell, 168 x 307 um (0.0516 mm2) without the inductor. layout/joilc_core.tcl places the leaves about one vertical axis, OUTP on the left and OUTN on the right. From the top edge down are the bank, the varactor, the pair (turned a quarter turn), the tail DAC, the detector with the comparator beside it, and one row of sky130_fd_sc_hd cells with four taps along the bottom edge. Stacked metal 4 and metal 5 tank straps run down the outer edges from the OUTP and OUTN pins to the pair and carry the bank's plates and the varactor's outer bars, and a narrow metal 4 tap on each side runs down to the detector. VDD runs in a channel along the left edge and VSS along the right, and both cross the top above the bank. ``make lef`` writes the LEF (build/lef/joilc_core.lef) from the layout with everything but the pins hidden.

.. image:: layout_joilc_core.png

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 50

   * - Pin
     - Edge
     - Layer
     - Place, x from the left edge
   * - OUTP, OUTN
     - top
     - metal 5
     - 10 to 40 um and 128 to 158 um, 30 um wide each, where the inductor lands
   * - VDD (centre tap)
     - top
     - metal 5
     - 81 to 87 um, between OUTP and OUTN
   * - VDD
     - bottom
     - metal 4
     - 0 to 8 um, the foot of the supply channel
   * - VSS
     - bottom
     - metal 3
     - 160 to 168 um, the foot of the ground channel
   * - IREF
     - bottom
     - metal 2
     - 84.2 to 84.8 um
   * - DECISION
     - bottom
     - metal 2
     - 111.9 to 112.1 um
   * - CLK, EN, CODE[4:0], BANK[3:0]
     - bottom
     - metal 2
     - 114.6 to 142.0 um, 0.28 um wide at the driver row's inputs, in the order CLK, EN, CODE0 to CODE4, BANK0 to BANK3
   * - VREF
     - left
     - metal 3
     - 76.9 to 77.5 um from the bottom edge
   * - VTUNE
     - left
     - metal 3
     - 215.2 to 216.0 um from the bottom edge

CODE[4:0] is the tail code in use, which the chip's logic (joilc_trim) drives, and DECISION is the comparator's buffered decision, which that logic samples. The VDD pins are one net inside the macro. DECISION settles after CLK falls by the comparator's decision time plus the delays of the clock inverter and the decision buffer. The comparator alone decides, 1 mV past its flip with 10 fF on its output, within 2.50 to 2.72 ns at tt, 4.53 to 4.82 ns at ss_cold and 1.82 to 2.00 ns at ff_hot (row comparator_delay, 10 mismatch samples a corner, CI run of commit 9ced2f2). No bench times the two kit cells alone. The chip's logic should sample DECISION on the next rising edge of CLK, as joilc_trim does.

The macro has no DRC error in the kit's KLayout deck and in Magic's full rules, and its extraction matches spice/joilc_core.spice under the sign-off's LVS (``signoff run signoff/core.toml``). Its own rows hold the differential capacitance at the pins at 2.44 GHz with the pair off and the pins held at VDD: at most 2.059 pF at bank code 0 and at least 2.199 pF at bank code 15, the capacitances that put the 2 nH tank at 2.48 and 2.40 GHz.

Every bench of the whole circuit simulates the macro as extracted in one piece by the project's own extraction (fingers and resistor segments merged, all of Magic's capacitance kept), drivers included. The leaves keep their own extractions for the benches that hold a leaf alone.

Tank leads
~~~~~~~~~~

Magic extracts capacitance only, so the resistance and inductance of the tank straps and of the VDD route sit outside the extracted cell in spice/leads.spice, between the pins and the cell's tank ports. Each side's element is an energy-weighted sum over the strap's segments, with f the share of the tank current that passes a segment (bank 0.806, varactor 0.109, pair 0.055 and detector 0.030 of the capacitance at tt, bank code 6).

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Formula
   * - Resistance a side
     - 0.022 ohm
     - sum of R_segment f^2, sheet resistance times squares (metal 4 47 and metal 5 29 mohm a square, typical)
   * - Inductance a side
     - 9.2 pH
     - sum of L_segment f^2, L = 0.2 pH/um l (ln(2 l / (w + t)) + 0.5) for each strap, less the opposite strap's mutual inductance
   * - VDD route, VDD pin to centre tap
     - 1.60 ohm
     - left channel (metal 4 under metal 5, 296 by 8 um) and the metal 4 bar above the bank (80 by 4 um)

Because the bank sits at the pins, about 80% of the tank current never reaches the long straps, and both figures stay far under the plan's budget of 0.08 ohm and 0.05 nH a side. The pins are the leads' outer node: the inductor and the LO load attach there, and the amplitude, frequency and start-up time are read there. The swing at the cell's tank ports, where the detector taps the tank, is larger by |r + R + jw(L + L_lead)| / |r + jwL|, 1.009 at 2.45 GHz, and the trim bench holds its measured ratio to that formula (row lead_ratio, within 0.5%). The tank's DC current through the VDD route puts the centre tap about 3.7 mV below the VDD pin at tt, and VREF (VDD + 76 mV) is centred with that drop in place. The supply should therefore be brought to the bottom-left VDD pin, where the benches connect it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Process corners of the sign-off
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low)
   * - Reference current
     - 50 uA
   * - Trim clock
     - 5 MHz

Results
-------

Figures from the CI run of commit 9ced2f2 (``.ci/run`` on a clean clone, ``signoff run signoff/joilc.toml``), which ended SIGNOFF OPEN with every row met and one planted fault in signoff/pending. Every bench of the whole circuit simulates joilc_core as extracted in one piece (capacitance only) with the leads of spice/leads.spice, and reads the swing at the pins.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Amplitude after the production trim, OUTP - OUTN
     - 0.68 to 0.92 Vpp
     - 0.792
     - 0.776
     - 0.849
     - macro bench
   * - Amplitude after trim, 10 mismatch samples a corner
     - 0.68 to 0.92 Vpp
     - 0.787 to 0.824
     - 0.754 to 0.800
     - 0.819 to 0.867
     - trim bench
   * - Amplitude at VTUNE = 0.3 V and VDD - 0.3 V, same samples
     - 0.68 to 0.92 Vpp
     - 0.757 to 0.861
     - 0.722 to 0.832
     - 0.795 to 0.903
     - trim bench
   * - Band nearest 2.44 GHz at tail code 11000, VTUNE at the trim point
     - 2.40 to 2.48 GHz
     - 2.448
     - 2.433
     - 2.437
     - tuning bench
   * - Frequency after the production sequence
     - 2.40 to 2.48 GHz
     - 2.447
     - 2.431
     - 2.438
     - macro bench
   * - Bank code chosen, trimmed tail code
     - 
     - 6, 23
     - 3, 22
     - 11, 26
     - trim bench
   * - Start-up margin m at the trimmed code
     - 1.3 to 3
     - 1.98
     - 2.16
     - 1.84
     - trim bench
   * - m at both VTUNE ends, 10 mismatch samples a corner
     - 1.3 to 3
     - 1.91 to 2.09
     - 2.05 to 2.26
     - 1.76 to 1.92
     - trim bench
   * - m over 40 mismatch samples
     - at least 1.15
     - 
     - 2.10 to 2.19
     - 
     - trim bench
   * - Tail codes left above the trimmed code, 10 mismatch samples a corner
     - at least 3
     - 7 to 8
     - 9 to 10
     - 5 to 6
     - trim bench
   * - Start-up time, EN to 90% of final amplitude, from a 1 mV differential start
     - at most 200 ns
     - 7.9 ns
     - 8.1 ns
     - 8.1 ns
     - macro bench
   * - Supply current at the programmed code, IREF included
     - at most 5 mA
     - 2.56 mA
     - 
     - 
     - macro bench
   * - Phase noise at 1 MHz offset (stretch), Leeson estimate from .noise, VTUNE at the trim point
     - below -105 dBc/Hz
     - -116.7
     - -117.5
     - -116.4
     - noise bench
   * - Swing at the tank ports over the pins, against the leads' formula
     - within 0.5%
     - -0.008%
     - -0.008%
     - -0.008%
     - trim bench
   * - Comparator trip against the balancing VREF
     - within 1 mV
     - -0.017 mV
     - 
     - 
     - detector_trip bench
   * - Detector ripple at 2f0 before the strobe
     - at most 1.2 mV
     - 0.24 mV
     - 0.23 mV
     - 0.27 mV
     - detector_trip bench
   * - Model against transistors, trimmed amplitude
     - within 10%
     - 0.20%
     - 1.96%
     - 4.97%
     - model bench
   * - Model law at the transistors' trimmed code
     - within 10%
     - 1.69%
     - 0.23%
     - 4.97%
     - model bench
   * - Model KVCO at the trim point against the transistors', tail code 23
     - within 10%
     - 2.98%
     - 4.71%
     - 1.73%
     - model bench
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL around the model in Icarus, logic bench
   * - Trim logic in the stock flow: route violations, worst setup and hold slack at the slow and fast Liberty with a 5% derate
     - 0, at least 0, at least 0
     - 0, 8.01 ns, 0.27 ns
     -
     -
     - OpenROAD flow on sky130hd, flow bench

The drawn cells pass their own configuration (signoff/core.toml) in the same CI run with SIGNOFF PASS: no DRC error and an LVS match in all eight (the six leaves, the driver row and joilc_core), the macro's LEF, and one row on each block alone.

.. list-table::
   :header-rows: 1

   * - Row on the block alone
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Varactor swing a side, VTUNE 0.3 V to VDD - 0.3 V, 10 mismatch samples
     - at least 165 fF
     - 203 to 214 fF
     - 180 to 193 fF
     - 211 to 220 fF
   * - Detector DET - REF at a 0.8 Vpp tone, VREF at VDD + 77.5 mV, 10 mismatch samples
     - within 9.8 mV
     - -0.69 to 1.17 mV
     - 4.26 to 6.18 mV
     - -3.49 to -1.69 mV
   * - Comparator input offset at VDD - 0.82 V, 10 mismatch samples
     - within 5.1 mV
     - 0.12 to 1.24 mV
     - -0.20 to 0.76 mV
     - 0.12 to 1.48 mV
   * - Comparator offset sigma, 30 mismatch samples
     - at most 1.0 mV
     - 0.62 mV
     - 0.46 mV
     - 0.69 mV
   * - Comparator decision from the strobe, 1 mV past the flip, 10 mismatch samples
     - at most 7.5 ns
     - 2.50 to 2.72 ns
     - 4.53 to 4.82 ns
     - 1.82 to 2.00 ns
   * - Macro's differential capacitance at 2.44 GHz, pair off, bank code 0
     - at most 1985 fF
     - 1765 fF
     - 1908 fF
     - 1630 fF
   * - The same at bank code 15
     - at least 2086 fF
     - 2394 fF
     - 2633 fF
     - 2172 fF

The detector's figure moves with the corner because VREF is held at tt's balance. At ss_cold it reads the amplitude 4.5% high against tt, inside the 5% that the amplitude budget gives the detector's gain over corners.

Fine tuning
~~~~~~~~~~~

A PLL holds the channel with VTUNE while the bank code stays where the band choice put it. The frequency rises with VTUNE. Figures from the same CI run, on the extracted macro. The tuning bench reads every band at tail code 11000 with VTUNE at the trim point and at each end, and judges the bands whose trim-point frequency lies from 2.40 to 2.48 GHz. The noise bench reads KVCO from the oscillating frequency 0.1 V apart in its chosen band at tail code 10111. It reads them at 20 ps steps, where each frequency reads 0.57% low, which moves KVCO by the same share.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Fine range of the bands from 2.40 to 2.48 GHz
     - 62.2 to 66.2 MHz (codes 5 to 7)
     - 54.2 to 58.5 MHz (codes 2 to 4)
     - 63.6 to 68.8 MHz (codes 9 to 12)
   * - fine_overlap, range over the larger adjacent step (limit at least 1.5)
     - 2.05
     - 1.69
     - 2.90
   * - Trim point's place in the fine range, 0 at VTUNE = 0.3 V
     - 0.48
     - 0.55
     - 0.42
   * - Amplitude from the trim point to the ends, at tail code 11000
     - -3.9% to +4.5%
     - -4.3% to +3.9%
     - -3.1% to +4.7%
   * - KVCO at 0.3 V, at the trim point and at VDD - 0.3 V
     - 16.7, 52.8, 19.5 MHz/V
     - 41.8, 58.4, 17.6 MHz/V
     - 7.4, 61.1, 30.9 MHz/V
   * - Tuning noise at 1 MHz that the varactor sees, trim point
     - 20.9 nV/rtHz
     - 18.2 nV/rtHz
     - 22.8 nV/rtHz
   * - FM term at 1 MHz, KVCO^2 S_v / (2 f_m^2), at 0.3 V, trim point, VDD - 0.3 V
     - -132.8, -122.2, -130.4 dBc/Hz
     - -125.9, -122.5, -132.6 dBc/Hz
     - -139.1, -120.1, -125.5 dBc/Hz
   * - Phase noise with the FM term at 0.3 V, trim point, VDD - 0.3 V
     - -116.8, -115.6, -116.4 dBc/Hz
     - -117.1, -116.3, -117.3 dBc/Hz
     - -116.5, -114.8, -115.7 dBc/Hz

With the schematic varactor at commit 4f0f763 the tuning noise at tt and the trim point, 21.7 nV/rtHz, was 17.2 nV/rtHz from the bias divider, 11.3 from the loop filter's 10 kohm and 6.7 from the four gate resistors (the .noise summary of each device in the varactor's C-V deck, benches/varactor_cv.sp, at 0.9 V). The drawn varactor reads 20.8 nV/rtHz in the noise bench, with the same divider and resistors. A larger divider current is the lever for the FM term. The phase noise row keeps the Leeson estimate alone, and the FM term is printed beside it.

The per-band trim at the edge channels, from the channels bench (band chosen with VTUNE at the trim point, search in that band, then the tank at both ends of VTUNE), ``signoff sim`` at each corner at commit 9ced2f2 with the ends read at 10 ps steps, as the channels bench now reads them:

.. list-table::
   :header-rows: 1

   * - Channel, corner
     - Bank, tail code
     - Fine range
     - Channel's place in the range
     - Amplitude at 0.3 V and VDD - 0.3 V
     - m at both ends
   * - 2.40 GHz, tt
     - 8, 25
     - 2.365 to 2.425 GHz
     - 0.58
     - 0.784, 0.845 Vpp
     - 1.92, 2.04
   * - 2.48 GHz, tt
     - 5, 23
     - 2.441 to 2.507 GHz
     - 0.59
     - 0.789, 0.858 Vpp
     - 1.97, 2.10
   * - 2.40 GHz, ss_cold
     - 4, 23
     - 2.370 to 2.424 GHz
     - 0.55
     - 0.749, 0.808 Vpp
     - 2.07, 2.20
   * - 2.48 GHz, ss_cold
     - 1, 20
     - 2.456 to 2.517 GHz
     - 0.40
     - 0.724, 0.792 Vpp
     - 2.09, 2.24
   * - 2.40 GHz, ff_hot
     - 13, 27
     - 2.371 to 2.433 GHz
     - 0.47
     - 0.822, 0.880 Vpp
     - 1.78, 1.87
   * - 2.48 GHz, ff_hot
     - 9, 24
     - 2.450 to 2.519 GHz
     - 0.43
     - 0.789, 0.853 Vpp
     - 1.77, 1.88

KVCO falls at the ends of the span because each half's C-V flattens there, most at ff_hot's low end, where the low half is already in accumulation. A PLL's loop gain therefore moves about 8 to 1 across the span at ff_hot and about 3 to 1 at tt.

For a PLL
~~~~~~~~~

``make pll-records`` reads the transistors' oscillating frequency at tail code 23 in every band at nine VTUNE points from 0.3 V to VDD - 0.3 V, at tt, ss_cold and ff_hot, and at tt it reads the drift and the pushing of the band that the production sequence chooses. We ran it on the circuit of commit 6fe26fc, with all six leaves extracted, and its files are in build/pll/.

.. figure:: plot_kvco.png
   :width: 90%

   KVCO against VTUNE in every band at tail code 23, from the oscillating frequency at points an eighth of the span apart. Extracted core, ``make pll-records``.

KVCO has two humps, one for each half's C-V step, with a dip between them near the trim point. In the band nearest 2.44 GHz:

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Frequency at 0.3 V and VDD - 0.3 V
     - KVCO at the trim point
     - KVCO over the span
     - KVCO over all 16 bands
   * - tt, 6
     - 2.4104, 2.4735 GHz
     - 58 MHz/V
     - 20 to 75 MHz/V
     - 15 to 88 MHz/V
   * - ss_cold, 2
     - 2.4210, 2.4781 GHz
     - 63 MHz/V
     - 21 to 71 MHz/V
     - 12 to 76 MHz/V
   * - ff_hot, 11
     - 2.4063, 2.4707 GHz
     - 61 MHz/V
     - 9 to 74 MHz/V
     - 8 to 97 MHz/V

The loop gain of a PLL therefore moves about 4 to 1 across the span at tt and 8 to 1 at ff_hot, most of it in the first and last eighth of the span. Between those, from about 0.6 V to VDD - 0.45 V, KVCO stays within 46 to 75 MHz/V at every corner.

Drift and pushing at tt, bank code 6, tail code 23, VTUNE held at 0.9 V:

.. list-table::
   :header-rows: 1

   * - Temperature
     - -40 C
     - -15 C
     - 10 C
     - 27 C
     - 50 C
     - 85 C
   * - Frequency
     - 2.4433 GHz
     - 2.4423 GHz
     - 2.4415 GHz
     - 2.4410 GHz
     - 2.4403 GHz
     - 2.4393 GHz
   * - Amplitude at a fixed code
     - 0.816 V
     - 0.807 V
     - 0.797 V
     - 0.790 V
     - 0.779 V
     - 0.760 V

.. list-table::
   :header-rows: 1

   * - VDD
     - 1.62 V
     - 1.71 V
     - 1.80 V
     - 1.89 V
     - 1.98 V
   * - Frequency
     - 2.4463 GHz
     - 2.4434 GHz
     - 2.4410 GHz
     - 2.4387 GHz
     - 2.4362 GHz
   * - Amplitude at a fixed code
     - 0.774 V
     - 0.783 V
     - 0.790 V
     - 0.795 V
     - 0.800 V

The band drifts 4.0 MHz from -40 to 85 C, -13 ppm/C, which VTUNE takes up with about 0.07 V at 58 MHz/V. The inductor model is ideal with a fixed series resistance, so the drift is that of the transistors, varactor and MIMs alone, and the inductor's own drift on silicon comes on top. Pushing is -28 MHz/V with VTUNE held while the varactor's bias taps follow VDD. We have not split it between the taps and the pair. A PLL sees it as about 0.5 V of VTUNE for each volt of VDD.

The real-number model carries VTUNE as an input and the frequency as an output, f = 1/(2 pi sqrt(L_d (C_d(bank) + C_v(VTUNE)))). L_d and C_d come from the port fit at the band in use, and C_v from the varactor alone driven by a sine at the band's frequency and 0.8 Vpp at nine VTUNE points, so that it carries the averaging of the swing. The row model_kvco holds the model's KVCO at the trim point within 10% of the transistors'. In the CI run of commit 9ced2f2 the model read 56.2, 57.8 and 59.3 MHz/V against the transistors' 57.9, 60.7 and 60.4 MHz/V at tt, ss_cold and ff_hot, 1.7 to 4.7% low, both at tail code 23 one varactor point either side of the trim point. The transistors' frequencies there are read at 20 ps steps, which reads each 0.57% low and their difference by the same share. ``make model-sweeps`` writes the model's frequency against VTUNE for every band into build/model/tune_CORNER.txt.


Records of the model
~~~~~~~~~~~~~~~~~~~~

``make model-sweeps`` runs the model at every tail and bank code at each corner from block benches on the extracted core. We ran it at commit 05f27d9, with all six leaves extracted, and its files are in build/model/. In each corner's chosen band:

.. list-table::
   :header-rows: 1

   * - Corner, band
     - First code that starts
     - m at code 16 and 31
     - Vpp at code 16 and 31
     - t90 at the trimmed code
   * - tt, 6
     - 10
     - 1.53, 2.38
     - 0.627, 0.877
     - 8.2 ns at 23
   * - ss_cold, 2
     - 8
     - 1.79, 2.71
     - 0.682, 0.873
     - 7.1 ns at 21
   * - ff_hot, 11
     - 12
     - 1.31, 2.05
     - 0.546, 0.879
     - 9.7 ns at 25

Over all 16 bands m at code 31 runs from 1.91 (bank 15 at ff_hot) to 2.90 (bank 0 at ss_cold). The record also shows where the 200 ns start-up limit fails. Of the 512 band and tail codes at each corner, 6 at tt and ss_cold and 7 at ff_hot start but take longer, from 207 ns to 3.3 us, and each is the first code above start-up in its band, none of them in a chosen band. No trimmed or programmed code comes near them, because the search's result lies 13 or more codes higher at every corner.

The model's frequency against VTUNE (build/model/tune_CORNER.txt, at the tail code whose steady swing lies nearest 0.8 Vpp) gives each chosen band a fine range of 60.1, 53.7 and 62.4 MHz at tt, ss_cold and ff_hot, against the transistors' 63.0, 57.2 and 64.5 MHz at tail code 23 in the PLL records. At the trim point it lies 4.6 and 10.0 MHz below the transistors at tt and ss_cold and 0.8 MHz above at ff_hot, because the port fit's C_d is the small-signal one.


Curves
------

We made these plots with ``make plots`` at commit 05f27d9, with all six leaves extracted.

.. figure:: plot_frequency.png

   Oscillation frequency against bank code at tail code 11000, the band choice of the production sequence. Extracted core, ``signoff sim signoff/joilc.toml tuning --samples 0`` at each corner, made by ``make plots``.

.. figure:: plot_amplitude.png

   Steady amplitude and m against tail code in each corner's chosen band. Real-number model, ``make model-sweeps``, made by ``make plots``.

.. figure:: plot_startup.png

   Start-up from the enable edge and a 1 mV differential start at tt, tail code 23, bank code 6. Extracted core, standalone transistor run of scripts/startup_wave.tcl, made by ``make plots``.

.. figure:: layout_tail_dac.png

   Layout of the tail DAC, an 8 x 8 common-centroid array in a ring of dummies. The pair and the bank are in layout_pair.png and layout_bank.png. Made by ``make pictures`` from the built GDS.

.. figure:: layout_varactor.png
   :width: 90%

   Layout of the varactor, 135.6 x 77.8 um. The OUTP side on the left is the mirror of the OUTN side about the tank's axis, with the bias divider on the axis under the VTUNE straps. The detector and comparator are in layout_detector.png and layout_comparator.png. Made by ``make pictures`` from the built GDS.

Production trim
---------------

The tester trims each die once for each channel that the radio uses (2.40, 2.44 and 2.48 GHz at the edges and the centre), because at a fixed tail code the amplitude moves 3 to 5% a band. It stores a bank code and a tail code for each, and the system programs the pair of the band in use. The times below are those of the macro bench, which runs the sequence for 2.44 GHz on the transistors at 5 MHz. The channels bench runs the band choice and the search for 2.40 and 2.48 GHz.

#. Power up with RST_N low, EN low, CODE_IN at 11000, VTUNE at 0.5 VDD (the trim point) and the clock running. Release RST_N on a falling edge of CLK. VTUNE stays at the trim point until the last search ends.
#. Raise EN. With TRIM low, the next rising edge loads 11000.
#. Band choice. Step BANK through the 16 codes and read the oscillation with the tester's counter, then keep the code nearest the channel. Read the oscillation, not the small-signal resonance, which lies 9 to 22 MHz lower. The higher tail code keeps the lowest bands above start-up at cap high.
#. Set CODE_IN to 10000 and, at the first falling edge at least 100 ns after the last change of EN or BANK, raise TRIM. The tank then settles before the first strobe.
#. The search takes six rising edges (1.2 us at 5 MHz). DONE rises with the last one.
#. On the falling edge after DONE rises, read CODE_OUT and store it with the bank code, then lower TRIM. For the next channel, set CODE_IN to 11000 and go back to the band choice with EN high.
#. To run, write the stored tail code of the band in use to CODE_IN with its bank code on BANK, hold EN low for at least 50 ns (the bench uses 60 ns) and raise it again. The tank starts from the enable edge at the programmed code, with t90 under 9 ns at every corner of the sign-off from a 1 mV differential start on the tank. From the enable edge alone, with no such start, it takes longer than 9 ns at ff_hot. The slow_hot and fast_hot_low crossings took 9.1 to 9.7 ns from the same start in their run at commit 4f0f763 (doc/crossings.rst). The PLL then takes VTUNE.

In the macro bench the sequence for one channel, band choice aside, takes 1.8 us of simulated time.

Mission mode
------------

- CODE_IN must hold the programmed code and TRIM must stay low.
- CODE_OUT follows CODE_IN only on a rising edge of CLK, and RST_N clears it to 00000. After every reset, at least one rising edge of CLK must arrive with the programmed code on CODE_IN, or the tail stays off and the tank does not start.
- EN must be high before TRIM is raised, and for at least 100 ns, because the comparator's first strobe must see a settled tank.
- VREF matters only during the search.
- VTUNE may move over 0.3 V to VDD - 0.3 V once the code of the band is programmed. The amplitude and m at both ends of the span are rows of the trim and channels benches.

Limits of the figures
---------------------

- Phase noise is a Leeson estimate from a .noise run of the core at each corner's own band with tail code 10111, because ngspice has no periodic noise analysis and its devices are silent in transient. It is a stretch figure and gates nothing. The FM term weights the four varactor gates equally, which near an end, where one half does most of the tuning, gives that half's bias noise half its weight.
- V(c0, c1) of the varactors stays within about 1.85 V, the high tap at 0.77 VDD at ff with VTUNE at 0 V plus about 0.3 V of coupled swing, against the 2.16 V that the kit's model states for short times. This is a calculation. No bench prints it.
- The extracted macro carries capacitance only. The tank straps' resistance and inductance and the VDD route's resistance come from the formulas above at typical sheet resistance, at every corner, and no other wire has resistance, so the varactor's Q is somewhat high.
- The kit models mismatch from device area and no gradient, so the drawn leaves' common-centroid and mirrored patterns show no gain in simulation. They are kept for the gradients of silicon.
- Magic counts each MIM's plate-to-plate capacitance a second time, and we keep it in the extracted figures. With the bank alone drawn this put the bands about 1.6% low against silicon, and the varactor's four coupling MIMs (about 31 fF each) add to it. We have not measured how much.
- The model's cubic law does not follow the current-limited pair far from the trimmed code. At code 10000 it is 25%, 25% and 27% above the transistors at tt, ss_cold and ff_hot (0.631 against 0.505, 0.673 against 0.537 and 0.550 against 0.432 Vpp, model bench in the CI run of commit 9ced2f2), while at the transistors' trimmed code it is within 5%. Amplitudes of the model's records away from the trimmed codes carry that error, and they read high.
- Every start-up time counts from a charge of C_d times 1 mV put on the tank at the enable edge. A tank that starts from noise alone takes longer.
- The model's start-up time is the envelope's growth from 1 mV with the small-signal m, so it leaves out the tail switch edge (0.3 to 0.6 ns in the macro bench).
- Mismatch figures come from 10 fixed-seed samples a corner (40 for m at ss_cold), not from a yield estimate.
- The crossings of the corners (slow_hot, fast_hot_low, fast_cold_high and the two passive crossings) run outside CI, and doc/crossings.rst records them.
