* comparator input offset at the detector's common mode, by a bisection in one transient

* The kit draws mismatch from device area and models no gradient, so a drawn layout can only
* add parasitic asymmetry to this offset. The cross-quad and mirrored latch are for silicon.

.param period=200n cm_drop=0.82 first_step=10.24m

* SUPPLY AND CLOCK
* CLKC rises at the middle of each period, as the inverted CLK does in the macro.
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clock clkc 100

* INPUTS
* The detector holds DET and REF near VDD - 0.82 V at every corner: 0.98 V at tt, 0.79 V at
* ss_cold and 1.17 V at ff_hot with VREF at VDD + 78 mV and a 0.8 Vpp tone.
einp inp 0 vol = '{vdd - cm_drop} + v(diff)/2'
einn inn 0 vol = '{vdd - cm_drop} - v(diff)/2'

* BISECTION
* INP - INN is held on 1 nF. A 50 ns current pulse in each precharge moves it by that cycle's
* step, down after a high decision and up after a low one, while the SR latch still holds the
* decision. Steps halve from 10.24 mV to 0.08 mV and then hold, so the search reaches
* +-20.4 mV and its last strobes dither across the flip. The first strobe only settles the SR
* latch, which the operating point leaves metastable; searches that used it failed in 2 of 10
* samples.
cdiff diff 0 1n
rdiff diff 0 1e12
vwindow window 0 pulse(0 1 {2*period+20n} 1n 1n 49n {period})
bstep 0 diff i = {1n / 50n * first_step} * v(window) * pow(2, 2 - min(floor(time / {period}), 9))
+ * (v(out) > {vdd/2} ? -1 : 1)

xcmp inp inn clkc out vdd 0 comparator

* reltol 1e-4 holds the flip within 0.01 mV from a 1 ns to a 0.1 ns step, where the default
* moved it by 0.16 mV.
.options reltol=1e-4

.control
save out diff vdd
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
* The last four strobes dither at 0.08 mV and must decide both ways. The flip lies between
* the lowest input that decided high and the highest that decided low. In some samples the
* state the SR latch holds moves the flip by a step, so that both fall on one input. A search
* that ran out of range, or a decision that did not reach a rail, is a failure.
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
let offset_mv = 1e3*(lowest_high + highest_low)/2
let gap_mv = 1e3*(lowest_high - highest_low)
echo "offset_mv = $&offset_mv"
echo "gap_mv = $&gap_mv"
.endc
.end
