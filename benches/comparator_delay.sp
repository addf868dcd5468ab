* comparator decision time from the strobe at 1 mV past its flip, both signs

* A fixed 1 mV would meet the wrong side of the flip in the samples whose offset is larger, and
* OUT would not move. The first transient therefore finds the flip by the offset bench's bisection,
* and the second strobes at the flip plus and minus 1 mV, each after a strobe at 20 mV that sets
* the SR latch the other way.

.param period=200n cm_drop=0.82 first_step=10.24m search=1 flip=0 overdrive=1m preset=20m

* SUPPLY AND CLOCK
* CLKC rises at the middle of each period, as the inverted CLK does in the macro.
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clock clkc 100

* INPUTS
* The detector's common mode, as in the offset bench. The steps change the input 20 ns into
* each precharge.
einp inp 0 vol = '{vdd - cm_drop} + v(input)/2'
einn inn 0 vol = '{vdd - cm_drop} - v(input)/2'
einput input 0 vol = 'v(diff) + (1 - search) * (flip + v(steps))'
vsteps steps 0 pwl(0 {-preset} {period+20n} {-preset} {period+21n} {overdrive}
+ {2*period+20n} {overdrive} {2*period+21n} {preset} {3*period+20n} {preset} {3*period+21n} {-overdrive})

* BISECTION
* The offset bench's search, on only while search is 1.
cdiff diff 0 1n
rdiff diff 0 1e12
vwindow window 0 pulse(0 1 {2*period+20n} 1n 1n 49n {period})
bstep 0 diff i = {search * 1n / 50n * first_step} * v(window) * pow(2, 2 - min(floor(time / {period}), 9))
+ * (v(out) > {vdd/2} ? -1 : 1)

xcmp inp inn clkc out vdd 0 comparator

* LOAD
* The decision buffer's input of 1.7 fF and about 8 fF of route to it.
cload out 0 10f

.options reltol=1e-4

.control
save out diff clkc vdd
tran 1n 2.6u
let strobes = 13
let supply = v(vdd)[0]
let rail = 0.2*supply
let diffs = vector(strobes)
let decisions = vector(strobes)
let strobe = 1
while strobe < strobes
  let strobe_time = (strobe + 0.5)*200e-9
  let decided = strobe_time + 90e-9
  let diff_now = 1e9
  let decision_now = -1e9
  meas tran diff_now find v(diff) at=$&strobe_time
  meas tran decision_now find v(out) at=$&decided
  if diff_now > 1e8 or decision_now < -1e8
    echo "error: measure failed at strobe" $&strobe
    quit 1
  end
  let diffs[strobe] = diff_now
  let decisions[strobe] = decision_now
  let strobe = strobe + 1
end

* FLIP
let lowest_high = 1
let highest_low = -1
let strobe = strobes - 4
while strobe < strobes
  let decision = decisions[strobe]
  let input = diffs[strobe]
  if abs(decision - supply/2) < supply/2 - rail
    echo "error: the decision at strobe" $&strobe "did not reach a rail"
    quit 1
  end
  if decision > supply/2 and input < lowest_high
    let lowest_high = input
  end
  if decision < supply/2 and input > highest_low
    let highest_low = input
  end
  let strobe = strobe + 1
end
if lowest_high = 1 or highest_low = -1
  echo "error: the search did not bracket the flip within +-20.4 mV"
  quit 1
end
let flip = (lowest_high + highest_low)/2
let half = supply/2
set flip_value = "$&flip"
set half_value = "$&half"

* DECISIONS
* Strobes at 0.5 and 2.5 periods set the latch, those at 1.5 and 3.5 periods are timed. A
* crossing is looked for only before the next strobe, so a decision that went the wrong way
* fails its measure.
alterparam search = 0
alterparam flip = $flip_value
reset
tran 10p 800n 0 50p
let rising_strobe = -1
let rising_out = -1
let falling_strobe = -1
let falling_out = -1
meas tran rising_strobe when v(clkc)=$half_value rise=2
meas tran rising_out when v(out)=$half_value rise=1 from=300n to=500n
meas tran falling_strobe when v(clkc)=$half_value rise=4
meas tran falling_out when v(out)=$half_value fall=1 from=700n to=800n
if rising_strobe < 0 or falling_strobe < 0
  echo "error: CLKC did not cross half VDD"
  quit 1
end
if rising_out < 0
  echo "error: OUT did not rise at 1 mV above the flip"
  quit 1
end
if falling_out < 0
  echo "error: OUT did not fall at 1 mV below the flip"
  quit 1
end
let rising_ns = 1e9*(rising_out - rising_strobe)
let falling_ns = 1e9*(falling_out - falling_strobe)
let decision_ns = rising_ns
if falling_ns > rising_ns
  let decision_ns = falling_ns
end
echo "rising_ns = $&rising_ns"
echo "falling_ns = $&falling_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
