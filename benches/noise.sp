joilc noise: Leeson estimate from .noise of the core at its band and tail code 10111
.include $ROOT/spice/leads.spice
.include $ROOT/spice/ind_2n.spice
.include $ROOT/benches/lo_load.spice

* OPERATING POINT
* The noise bench sets the bank bits to its own band choice at each corner. Tail code 10111 is
* the one the trim finds at tt, and is held at every corner.
.param tail = 1
.param bank0 = 0
.param bank1 = 1
.param bank2 = 1
.param bank3 = 0
vdd vdd 0 {vdd}
iref vdd iref 50u
vhigh high 0 {vdd}
vtail tail_on 0 {tail * vdd}
vb0 b0_source 0 {bank0 * vdd}
vb1 b1_source 0 {bank1 * vdd}
vb2 b2_source 0 {bank2 * vdd}
vb3 b3_source 0 {bank3 * vdd}
rb0 b0_source b0 100
rb1 b1_source b1 100
rb2 b2_source b2 100
rb3 b3_source b3 100
rcode0 tail_on code0 100
rcode1 tail_on code1 100
rcode2 tail_on code2 100
rcode3 code3 0 100
rcode4 tail_on code4 100
ren high en 100
rclock clk 0 100
vref vref 0 {vdd + 0.076}

* LOOP FILTER
* The PLL's loop filter drives VTUNE through its 10 kohm, held at the trim point.
.param vtune = {vdd / 2}
vloop loop 0 {vtune}
rloop loop vtune 10k

* MACRO
* The AC probe and the noise read sit at the drawn cell's tank ports, where the pair meets the
* tank, and the inductor and the LO load at the pins behind the leads.
xcore tankp tankn en b0 b1 b2 b3 code0 code1 code2 code3 code4 clk decision
+ iref vref vtune vdd 0 joilc_core
xleads outp outn tankp tankn vdd tap leads
xind outp outn tap ind_2n
xloadp outp 0 lo_load
xloadn outn 0 lo_load
iprobe tankp tankn dc 0 ac 1

* TUNING NOISE
* The varactor tunes through each gate's voltage against its n-well. The four gates are weighted
* equally, which puts the bias noise of the half that does most of the tuning near an end at half
* its weight.
etune tune_noise 0 vol='(v(xcore.xvaractor.gatep_low) + v(xcore.xvaractor.gatep_high) + v(xcore.xvaractor.gaten_low) + v(xcore.xvaractor.gaten_high)) / 4 - v(vtune)'
.csparam trim_point = {vtune}
.csparam supply = {vdd}

.control
* The noise bench puts KVCO in Hz/V at the trim point and both ends into kvco ahead of this line.
let tunes = vector(3)
let tunes[0] = trim_point
let tunes[1] = 0.3
let tunes[2] = supply - 0.3
let offset = 1e6
let inductance = 2e-9
let amplitude = 0.4
let point = 0
while point < 3
  let tune = const.tunes[point]
  alterparam vtune = $&tune

  * TANK ALONE
  alterparam tail = 0
  reset
  ac lin 201 2.0e9 2.9e9
  let y = 1 / (v(tankn) - v(tankp))
  let yim = imag(y)
  let yre = real(y)
  meas ac f0 when yim=0
  meas ac g_tank find yre when yim=0
  set resonance = "$&f0"
  set conductance = "$&g_tank"
  noise v(tankp,tankn) iprobe lin 1 $resonance $resonance
  let si = inoise_spectrum
  set si_tank = "$&si"

  * TAIL ON
  alterparam tail = 1
  reset
  noise v(tankp,tankn) iprobe lin 1 $resonance $resonance
  let si = inoise_spectrum
  set si_total = "$&si"
  noise v(tune_noise) iprobe lin 1 1e6 1e6
  let sv = onoise_spectrum
  set sv_tune = "$&sv"

  * LEESON ESTIMATE
  * With the noise referred to a current at the port, L = S_i |Z(df)|^2 / A^2 and |Z(df)| = w0 L_d f0 / (2 df).
  * Vectors live in the plot of their analysis, so the results cross over as variables.
  setplot const
  let f0 = $resonance
  let si_tank = $si_tank
  let si_total = $si_total
  let g_tank = $conductance
  let w0 = 2 * 3.14159265 * f0
  let zoffset = w0 * inductance * f0 / (2 * offset)
  let pn = si_total^2 * zoffset^2 / amplitude^2

  * FM TERM
  * KVCO^2 S_v / (2 df^2), with S_v the density of the tuning voltage that the varactor sees.
  let sv_tune = $sv_tune
  let fm = kvco[point]^2 * sv_tune^2 / (2 * offset^2)
  let total = pn + fm
  let tune_nv_rthz = sv_tune * 1e9
  let kvco_mhz_v = kvco[point] / 1e6
  let leeson_dbc = 10 * log10(pn)
  let fm_dbc = 10 * log10(fm)
  let total_dbc = 10 * log10(total)
  if point = 0
    let pn_1mhz_dbc = leeson_dbc
    let noise_factor = si_total^2 / si_tank^2
    let f0_ghz = f0 / 1e9
    let rpd_tank = 1 / g_tank
    print f0_ghz rpd_tank noise_factor pn_1mhz_dbc
    echo "kvco_mid_mhz_v = $&kvco_mhz_v"
    echo "tune_noise_mid_nv_rthz = $&tune_nv_rthz"
    echo "fm_mid_dbc = $&fm_dbc"
    echo "pn_total_mid_dbc = $&total_dbc"
  end
  if point = 1
    echo "kvco_low_mhz_v = $&kvco_mhz_v"
    echo "tune_noise_low_nv_rthz = $&tune_nv_rthz"
    echo "pn_leeson_low_dbc = $&leeson_dbc"
    echo "fm_low_dbc = $&fm_dbc"
    echo "pn_total_low_dbc = $&total_dbc"
  end
  if point = 2
    echo "kvco_high_mhz_v = $&kvco_mhz_v"
    echo "tune_noise_high_nv_rthz = $&tune_nv_rthz"
    echo "pn_leeson_high_dbc = $&leeson_dbc"
    echo "fm_high_dbc = $&fm_dbc"
    echo "pn_total_high_dbc = $&total_dbc"
  end
  let point = point + 1
end
.endc
.end
