joilc bank_cap: differential capacitance of the bank at 2.44 GHz through the 16 codes
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0

* SUPPLY AND BITS
vdd vdd 0 {vdd}
vb0 b0_src 0 {b0 * vdd}
vb1 b1_src 0 {b1 * vdd}
vb2 b2_src 0 {b2 * vdd}
vb3 b3_src 0 {b3 * vdd}
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
rb3 b3_src b3 100

* BANK
* The 1 mH chokes hold both tank nodes at VDD and add under 0.01 fF at 2.44 GHz.
xbank outp outn b0 b1 b2 b3 vdd 0 bank
lp vdd outp 1m
ln vdd outn 1m
iprobe outn outp dc 0 ac 1

.control
save outp outn

* CODES
* Each code's bits are set by alterparam, and its capacitance is kept in the constants plot.
let caps = vector(16)
let code = 0
while code < 16
  let bit = code % 2
  alterparam b0 = $&bit
  let bit = floor(code / 2) % 2
  alterparam b1 = $&bit
  let bit = floor(code / 4) % 2
  alterparam b2 = $&bit
  let bit = floor(code / 8) % 2
  alterparam b3 = $&bit
  reset
  ac lin 1 2.44e9 2.44e9
  let cap = imag(1 / v(outp, outn)) / (2 * pi * 2.44e9) * 1e15
  let const.caps[code] = cap
  set index = "$&code"
  echo c_code{$index}_ff = $&cap
  destroy
  let code = code + 1
end

* STEPS IN LSB
let lsb = (caps[15] - caps[0]) / 15
let steps = (caps[1,15] - caps[0,14]) / lsb
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo lsb_ff = $&lsb
echo step_min_lsb = $&step_min
echo step_max_lsb = $&step_max
.endc
.end
