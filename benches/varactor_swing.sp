joilc varactor_swing: capacitance swing a side of the varactor at 2.44 GHz between the VTUNE ends
.csparam vdd = {vdd}

* TANK NODES
* Both sides sit at VDD and are driven in antiphase, as the tank drives them, so OUTP sees
* the differential capacitance a side.
vp outp 0 dc {vdd} ac 0.5
vn outn 0 dc {vdd} ac 0.5 180
vdd vdd 0 {vdd}

* TUNING INPUT
vdrive tune_drive 0 dc 0.3
rloop tune_drive vtune 10k

* VARACTOR
xvaractor outp outn vtune vdd 0 varactor

.control
* SPAN ENDS
let supply = vdd
let ends = vector(2)
let ends[0] = 0.3
let ends[1] = supply - 0.3
let caps = vector(2)
let k = 0
while k < 2
  let tune = ends[k]
  alter vdrive dc = $&tune
  ac lin 1 2.44e9 2.44e9
  let const.caps[k] = imag(-i(vp) / v(outp)) / (2 * pi * 2.44e9) * 1e15
  destroy all
  setplot const
  let k = k + 1
end
let c_low_ff = caps[0]
let c_high_ff = caps[1]
let swing_ff = c_low_ff - c_high_ff
print c_low_ff c_high_ff swing_ff
.endc
.end
