.subckt leads OUTP OUTN TANKP TANKN VDD TAP
* Resistance and inductance of the macro's tank straps and VDD route, which Magic does not
* extract. OUTP and OUTN are the pins, where the inductor and the LO buffer land, and TANKP and
* TANKN the extracted cell's tank ports. Each element is one side's energy-weighted sum over the
* strap's segments, R = sum(R_segment * f^2) and L = sum(L_segment * f^2), with f the share of
* the tank current that passes the segment. The shares come from an AC run of the leaves'
* extractions at tt, 2.44 GHz, bank code 6: bank 1679 fF, varactor 227 fF, pair 115 fF and
* detector 63 fF differential, so 0.806, 0.109, 0.055 and 0.030 of the total.
*
* RESISTANCE, typical sheet resistance (metal 4 47 and metal 5 29 mohm a square)
* segment                        length  width  mohm  weight f^2                mohm
* pin and bank plate, y 301-226    75 um  72 um    30  0.194^2 + 0.806(0.194) + 0.806^2/3  12.3
* strap to the varactor, 226-196   30 um   8 um    77  0.194^2                          2.9
* along the varactor, 196-156      40 um   8 um    86  0.085^2 + 0.085(0.109) + 0.109^2/3   1.8
* strap to the pair, 156-124       32 um   8 um    69  0.085^2                          0.5
* branch to the pair              65 um  13 um    90  0.085^2                          0.7
* detector tap, metal 4            45 um 0.5 um  4200  0.030^2                          3.8
* sum                                                                                   22
*
* INDUCTANCE, Grover's partial self-inductance of a bar, L = 0.2 pH/um * l * (ln(2 l / (w + t)) + 0.5)
* less the mutual inductance of the opposite strap at 140 um, M = 0.2 pH/um * l * (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)
* pin and bank plate, l 75, w + t 74    18.3 pH, weight 0.41                      7.5 pH
* strap, l 102, w + t 10.5             70.7 pH less M 7.2 pH, weight 0.021       1.4 pH
* branch, l 65, w + t 14.5             35 pH, weight 0.0072                      0.3 pH
* sum                                                                            9.2 pH
*
* VDD ROUTE, from the VDD pin at the bottom-left corner to the centre-tap pin
* left channel, metal 4 under metal 5, 296 um by 8 um   0.66 ohm
* bar above the bank, metal 4, 80 um by 4 um           0.94 ohm
* sum                                                  1.60 ohm
* The tank's whole DC current flows through it, so at 2.3 mA the centre tap sits 3.7 mV below
* the VDD pin. VREF is re-centred at the pins with this drop in place.

* LEADS
lp OUTP leadp 9.2p
rp leadp TANKP 0.022
ln OUTN leadn 9.2p
rn leadn TANKN 0.022
rvdd VDD TAP 1.60
.ends
