joilc varactor_cv: capacitance, Q and tuning noise of the varactor at 2.44 GHz across VTUNE
.csparam vdd = {vdd}

* TANK NODES
* Both sides sit at VDD. The AC source drives them in antiphase, and the sines are for the
* large-signal runs, 0.8 Vpp differential.
vp outp 0 dc {vdd} ac 0.5 sin({vdd} 0.2 2.44e9 0 0 0)
vn outn 0 dc {vdd} ac 0.5 180 sin({vdd} 0.2 2.44e9 0 0 180)
vdd vdd 0 {vdd}

* TUNING INPUT
vdrive tune_drive 0 dc 0.9
rloop tune_drive vtune 10k

* VARACTOR
xvaractor outp outn vtune vdd 0 varactor
egate gate_mean 0 vol='(v(xvaractor.gatep_low) + v(xvaractor.gatep_high) + v(xvaractor.gaten_low) + v(xvaractor.gaten_high)) / 4'

.control
* enable_noisy_r works only from .spiceinit, before the deck is read, so the run stops without
* it rather than read the varactor's series resistance as noiseless.
if $?enable_noisy_r = 0
  echo "varactor_cv: enable_noisy_r is not set"
  quit 1
end

* SWEEP POINTS
* Three points below the span, 24 steps across 0.3 V to VDD - 0.3 V, and three above it.
let supply = vdd
let step = (supply - 0.6) / 24
let index = vector(31)
let below = index lt 3
let above = index gt 27
let inside = 1 - below - above
let tunes = below * 0.1 * index + inside * (0.3 + (index - 3) * step) + above * (supply - 0.3 + 0.1 * (index - 27))
let caps = vector(31)
let quality = vector(31)
let resistance = vector(31)

* SMALL-SIGNAL C-V
echo "vtune_v c_ff q rp_kohm"
let k = 0
while k < 31
  let tune = const.tunes[k]
  alter vdrive dc = $&tune
  ac lin 1 2.44e9 2.44e9
  let y = -i(vp) / v(outp)
  let cap = imag(y) / (2 * pi * 2.44e9) * 1e15
  let q = imag(y) / real(y)
  let rp = 1 / real(y) / 1e3
  let const.caps[k] = cap
  let const.quality[k] = q
  let const.resistance[k] = rp
  echo "$&tune $&cap $&q $&rp"
  destroy
  let k = k + 1
end

* SPAN FIGURES
* The mean is a trapezoid over the span, the capacitance that comes off the bank's fixed MIM.
let c_low_ff = caps[3]
let c_mid_ff = caps[15]
let c_high_ff = caps[27]
let swing_ff = c_low_ff - c_high_ff
let span = caps[3,27]
let c_mean_ff = (mean(span) * 25 - (c_low_ff + c_high_ff) / 2) / 24
let q_low = quality[3]
let q_mid = quality[15]
let q_high = quality[27]
let rp_low_kohm = resistance[3]
let rp_mid_kohm = resistance[15]
let rp_high_kohm = resistance[27]
let rp_min_kohm = vecmin(resistance[3,27])
let slopes = (caps[3,26] - caps[4,27]) / step
let slope_max_ff_per_v = vecmax(slopes)
let vtune_steepest_v = 0
let k = 0
while k < 24
  if slopes[k] = slope_max_ff_per_v
    let j = k + 3
    let vtune_steepest_v = tunes[j] + step / 2
  end
  let k = k + 1
end
print c_low_ff c_mid_ff c_high_ff swing_ff c_mean_ff
print q_low q_mid q_high rp_low_kohm rp_mid_kohm rp_high_kohm rp_min_kohm
print slope_max_ff_per_v vtune_steepest_v

* TUNING NOISE
* V(gate) - V(VTUNE) at 1 MHz from the divider, the gate resistors and the loop's 10 kohm.
let ends = vector(3)
let ends[0] = 0.3
let ends[1] = supply / 2
let ends[2] = supply - 0.3
let noise = vector(3)
let k = 0
while k < 3
  let tune = ends[k]
  alter vdrive dc = $&tune
  noise v(gate_mean, vtune) vp lin 1 1e6 1e6
  let const.noise[k] = onoise_spectrum * 1e9
  destroy all
  setplot const
  let k = k + 1
end
let noise_low_nv_rthz = noise[0]
let noise_mid_nv_rthz = noise[1]
let noise_high_nv_rthz = noise[2]
print noise_low_nv_rthz noise_mid_nv_rthz noise_high_nv_rthz

* LARGE SIGNAL
* C from the fundamental of the current over the last 4 of 10 periods, 64 points a period.
* The gates keep their charge over so short a run instead of settling through the bias
* resistors, which reads mid span about 1% low against a 245 ns run.
let period = 1 / 2.44e9
let tick = period / 64
let stop = 10 * period
let large = vector(3)
save outp vp#branch
let k = 0
while k < 3
  let tune = ends[k]
  alter vdrive dc = $&tune
  tran $&tick $&stop 0 $&tick
  linearize v(outp) vp#branch
  let phase = 2 * pi * 2.44e9 * time[384,639]
  let wave = v(outp)[384,639] - supply
  let current = -vp#branch[384,639]
  let vc = mean(wave * cos(phase))
  let vs = mean(wave * sin(phase))
  let ic = mean(current * cos(phase))
  let is = mean(current * sin(phase))
  let const.large[k] = (ic * vs - is * vc) / (vc^2 + vs^2) / (2 * pi * 2.44e9) * 1e15
  destroy all
  setplot const
  let k = k + 1
end
let c_large_low_ff = large[0]
let c_large_mid_ff = large[1]
let c_large_high_ff = large[2]
let swing_large_ff = c_large_low_ff - c_large_high_ff
print c_large_low_ff c_large_mid_ff c_large_high_ff swing_large_ff
.endc
.end
