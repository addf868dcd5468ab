joilc core_cap: differential capacitance of the macro at 2.44 GHz, bank codes 0 and 15, pair off
.param bank = 0

* SUPPLIES AND BIAS
* EN low turns the unit switches and the detector off, while IREF keeps the mirror biased.
vdd vdd 0 {vdd}
iref vdd iref 50u
vref vref_src 0 {vdd + 0.076}
rref vref_src vref 1k
vtune vtune_src 0 {vdd / 2}
rtune vtune_src vtune 10k

* PINS
* Every digital pin is held through 100 ohm, the bank bits at the code under test.
vlow low 0 0
rclock low clk 100
renable low en 100
rcode0 low code0 100
rcode1 low code1 100
rcode2 low code2 100
rcode3 low code3 100
rcode4 low code4 100
vbank bank_src 0 {bank * vdd}
rbank0 bank_src bank0 100
rbank1 bank_src bank1 100
rbank2 bank_src bank2 100
rbank3 bank_src bank3 100

* MACRO
* The 1 mH chokes hold both tank pins at VDD and add under 0.01 fF at 2.44 GHz.
xcore outp outn en bank0 bank1 bank2 bank3 code0 code1 code2 code3 code4 clk decision
+ iref vref vtune vdd 0 joilc_core
lp vdd outp 1m
ln vdd outn 1m
iprobe outn outp dc 0 ac 1

.control
save outp outn
foreach code 0 15
  if $code = 0
    alterparam bank = 0
  else
    alterparam bank = 1
  end
  reset
  ac lin 1 2.44e9 2.44e9
  let cap = imag(1 / v(outp, outn)) / (2 * pi * 2.44e9) * 1e15
  echo c_code{$code}_ff = $&cap
  destroy
end
.endc
.end
