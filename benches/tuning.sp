joilc tuning: the core at tail code 11000 through the 16 bank codes
.include $ROOT/spice/leads.spice
.include $ROOT/spice/ind_2n.spice
.include $ROOT/benches/lo_load.spice

* TIMING
* Code 0 gets the start-up, then each code holds for one window and is judged on its last 10.5 ns.
.param first = 60n
.param window = 27n
.param edge = 100p
.param tick = 100p
.param isigma = 0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u

* LOOP FILTER
* The PLL's loop filter drives VTUNE through its 10 kohm, held at the trim point.
.param vtune = {vdd / 2}
vloop loop 0 {vtune}
rloop loop vtune 10k
.csparam trim_point = {vtune}
.csparam supply = {vdd}

* DIGITAL PINS
* The bank bits count up one code a window, each through 100 ohm of source.
vb0 b0_src 0 pulse(0 {vdd} {first + window} {edge} {edge} {window - edge} {2*window})
vb1 b1_src 0 pulse(0 {vdd} {first + 2*window} {edge} {edge} {2*window - edge} {4*window})
vb2 b2_src 0 pulse(0 {vdd} {first + 4*window} {edge} {edge} {4*window - edge} {8*window})
vb3 b3_src 0 pulse(0 {vdd} {first + 8*window} {edge} {edge} {8*window - edge} {16*window})
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
rb3 b3_src b3 100
* EN rises at the start, with tail code 11000 held on the code pins.
ven en_src 0 pwl(0 0 {edge} {vdd})
ren en_src en 100
vhigh high 0 {vdd}
rcode3 high code3 100
rcode4 high code4 100
rcode0 code0 0 100
rcode1 code1 0 100
rcode2 code2 0 100
rclock clk 0 100

* MACRO, LEADS, INDUCTOR AND LOAD
* The swing is read at the pins (outp, outn), and the start, the noise and the AC probe sit at
* the drawn cell's tank ports (tankp, tankn).
xcore tankp tankn en b0 b1 b2 b3 code0 code1 code2 code3 code4 clk decision
+ iref vref vtune vdd 0 joilc_core
vref vref 0 {vdd + 0.076}
xleads outp outn tankp tankn vdd tap leads
xind outp outn tap ind_2n
xloadp outp 0 lo_load
xloadn outn 0 lo_load

* START AND NOISE
* The 1 mV start is a charge of C_d times 1 mV at the enable edge, so the inductor starts with no current.
istart tankn tankp pulse(0 210u 0 1p 1p 10p 1)
iprobe tankp tankn dc 0 ac 1
* The noise steps start 7.3 ps late, because a step that falls on a source breakpoint stops the run.
vunit unit 0 dc 0 trrandom(2 {tick} 7.3p 1 0)
bnoise tankn tankp i = {isigma} * v(unit)

.control
* TANK NOISE
* The noise current is the tank's own, referred to the port with the tail off, at 2.44 GHz.
* The source holds each value for one tick, so its density at f0 is 2 sigma^2 tick sinc^2(pi f0 tick).
noise v(tankp,tankn) iprobe lin 1 2.44e9 2.44e9
let si = inoise_spectrum
let hold = pi * 2.44e9 * 100e-12
let sigma = si / sqrt(2 * 100e-12) / (sin(hold) / hold)
echo "noise_a_rthz = $&si"
alterparam isigma = $&sigma
reset
destroy all

* SPAN
* The sweep runs at the trim point first, then at each end of the span that a charge pump drives.
let tunes = vector(3)
let tunes[0] = trim_point
let tunes[1] = 0.3
let tunes[2] = supply - 0.3
let f_mid = vector(16)
let f_low = vector(16)
let f_high = vector(16)
let vpp_mid = vector(16)
let vpp_low = vector(16)
let vpp_high = vector(16)
save v(outp) v(outn)
* The ends of the span are read only up to the last code whose trim-point frequency is at least
* 2.40 GHz, the bands that fine_overlap judges. The codes come up in the same order, so each
* one read has the same history as in a sweep of all 16.
let last = 15
let stop = 492e-9
let point = 0
while point < 3
  if point > 0
    if last < 0
      break
    end
    let stop = 60e-9 + (last + 1) * 27e-9
  end
  let tune = const.tunes[point]
  alterparam vtune = $&tune
  reset
  tran 5p $&stop 0 10p
  let vd = v(outp) - v(outn)
  if point = 0
    let vabs = abs(vd)
    meas tran start_swing max vabs from=0.02n to=0.15n
    meas tran swing_1ns max vabs from=0.6n to=1n
    let start_mv = start_swing * 1000
    let swing_1ns_mv = swing_1ns * 1000
    print start_mv swing_1ns_mv
  end

  * BANK CODES
  let first = 60e-9
  let window = 27e-9
  let fbest = 0
  let best = -1
  let oscillating = 0
  let j = 0
  while j <= last
    let te = first + (j + 1) * window
    let ta = te - 10.5e-9
    let tb = te - 4.5e-9
    let tm = te - 6e-9
    let t1 = -1
    let t21 = -1
    let high = -1
    let low = -1
    let higha = -1
    let lowa = -1
    let highb = -1
    let lowb = -1
    meas tran t1 when vd=0 rise=1 from=$&ta to=$&te
    meas tran t21 when vd=0 rise=21 from=$&ta to=$&te
    meas tran high max vd from=$&ta to=$&te
    meas tran low min vd from=$&ta to=$&te
    meas tran higha max vd from=$&ta to=$&tm
    meas tran lowa min vd from=$&ta to=$&tm
    meas tran highb max vd from=$&tb to=$&te
    meas tran lowb min vd from=$&tb to=$&te
    let vpp = high - low
    let vppa = higha - lowa
    let vppb = highb - lowb
    let f = 0
    if t21 > t1
      if t1 > 0
        let f = 20 / (t21 - t1) / 1e9
      end
    end
    let runs = 0
    if vpp >= 0.5
      if vppb >= 0.97 * vppa
        if f > 0
          let runs = 1
        end
      end
    end
    if point = 0
      let const.f_mid[j] = f
      let const.vpp_mid[j] = vpp
      echo "f_code{$&j}_ghz = $&f"
      echo "vpp_code{$&j} = $&vpp"
      echo "runs_code{$&j} = $&runs"
      if runs > 0
        let oscillating = oscillating + 1
        if abs(f - 2.44) < abs(fbest - 2.44)
          let fbest = f
          let best = j
        end
      end
    end
    if point = 1
      let const.f_low[j] = f
      let const.vpp_low[j] = vpp
      echo "f_low_code{$&j}_ghz = $&f"
    end
    if point = 2
      let const.f_high[j] = f
      let const.vpp_high[j] = vpp
      echo "f_high_code{$&j}_ghz = $&f"
    end
    let j = j + 1
  end
  if point = 0
    echo "oscillating_codes = $&oscillating"
    echo "bank_best = $&best"
    echo "f_best_ghz = $&fbest"
    let const.last = -1
    let k = 0
    while k < 16
      if const.f_mid[k] >= 2.40
        let const.last = k
      end
      let k = k + 1
    end
  end
  destroy all
  setplot const
  let point = point + 1
end

* FINE OVERLAP
* Each band whose trim-point frequency lies in 2.40 to 2.48 GHz, its fine range against the larger
* step to a neighbour, and where the trim point sits in the range (0 at the low end, 1 at the high).
let overlap = 1e3
let position_low = 1
let position_high = 0
let excursion_low = 0
let excursion_high = 0
let bands = 0
let j = 0
while j < 16
  if f_mid[j] >= 2.40 & f_mid[j] <= 2.48
    let step = 0
    if j > 0
      let step = f_mid[j - 1] - f_mid[j]
    end
    if j < 15
      if f_mid[j] - f_mid[j + 1] > step
        let step = f_mid[j] - f_mid[j + 1]
      end
    end
    let range = f_high[j] - f_low[j]
    let ratio = 0
    if step > 0
      let ratio = range / step
    end
    let position = (f_mid[j] - f_low[j]) / range
    let below = 100 * (vpp_low[j] / vpp_mid[j] - 1)
    let above = 100 * (vpp_high[j] / vpp_mid[j] - 1)
    let range_mhz = range * 1000
    echo "fine_range_code{$&j}_mhz = $&range_mhz"
    echo "overlap_code{$&j} = $&ratio"
    echo "trim_position_code{$&j} = $&position"
    if ratio < overlap
      let overlap = ratio
    end
    if position < position_low
      let position_low = position
    end
    if position > position_high
      let position_high = position
    end
    if below < excursion_low
      let excursion_low = below
    end
    if above > excursion_high
      let excursion_high = above
    end
    let bands = bands + 1
  end
  let j = j + 1
end
if bands = 0
  let overlap = 0
end
echo "overlap_bands = $&bands"
echo "fine_overlap = $&overlap"
echo "trim_position_low = $&position_low"
echo "trim_position_high = $&position_high"
echo "vtune_excursion_low_pct = $&excursion_low"
echo "vtune_excursion_high_pct = $&excursion_high"
.endc
.end
