* detector and comparator trip point against VREF at a steady 0.8 Vpp tone

.param amp=0.2 f0=2.44g period=200n
.param voff=0.06 vstep=1m

* SOURCES
VDDA vdda 0 {vdd}
VOUTP outp 0 SIN({vdd} {amp} {f0} 0 0 0)
VOUTN outn 0 SIN({vdd} {amp} {f0} 0 0 180)
VEN en 0 {vdd}
IREF 0 vbn 50u
XMREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VCLK clock 0 PULSE(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
RCLK clock clkc 100

* VREF STAIRCASE
* Step 10 ns after each precharge begins, which leaves 90 ns (over 20 filter time constants) to settle.
VVREF vref 0 PWL(0 {vdd+voff}
+ {1*period+10n} {vdd+voff+0*vstep} {1*period+11n} {vdd+voff+1*vstep}
+ {2*period+10n} {vdd+voff+1*vstep} {2*period+11n} {vdd+voff+2*vstep}
+ {3*period+10n} {vdd+voff+2*vstep} {3*period+11n} {vdd+voff+3*vstep}
+ {4*period+10n} {vdd+voff+3*vstep} {4*period+11n} {vdd+voff+4*vstep}
+ {5*period+10n} {vdd+voff+4*vstep} {5*period+11n} {vdd+voff+5*vstep}
+ {6*period+10n} {vdd+voff+5*vstep} {6*period+11n} {vdd+voff+6*vstep})

XDET outp outn vref vbn en det ref vdda 0 detector
XCMP det ref clkc out vdda 0 comparator

.control
save det ref out vref vdda i(vdda)
let steps = 7
let clock_period = 200e-9
let ripple_window = 1/(2*2.44e9)

* FIND THE BALANCE
* Two short runs with VREF held still give the balance by the secant, since only REF moves with VREF.
* Results cross plots as shell variables, because a vector stays in the plot that made it.
alterparam vstep = 0
alterparam voff = 0.06
reset
tran 20p 60n
let diff = v(det) - v(ref)
let diff_low = 1e9
meas tran diff_low avg diff from=50n to=60n
if diff_low > 1e8
  echo "error: balance measure failed"
  quit 1
end
set diff_low = $&diff_low
alterparam voff = 0.08
reset
tran 20p 60n
let diff = v(det) - v(ref)
let diff_high = 1e9
meas tran diff_high avg diff from=50n to=60n
if diff_high > 1e8
  echo "error: balance measure failed"
  quit 1
end
let diff_low = $diff_low
if diff_low = diff_high
  echo "error: balance search failed"
  quit 1
end
let voff_guess = 0.06 - diff_low*0.02/(diff_high - diff_low)

* STAIRCASE THROUGH THE TRIP POINT
* Start half a step off the balance so that a comparator without offset flips halfway between two steps.
let voff_start = voff_guess - 2.5e-3
set voff_start = $&voff_start
alterparam vstep = 1m
alterparam voff = $&voff_start
reset
tran 20p 1.4u
let voff_start = $voff_start
let supply = v(vdda)[0]
let diff = v(det) - v(ref)
let diffs = vector(steps)
let decisions = vector(steps)
let ripples = vector(steps)
let step = 0
while step < steps
  let strobe = step*clock_period + clock_period/2
  let window_start = strobe - ripple_window
  let decided = strobe + 90e-9
  let diff_now = 1e9
  let ripple_now = 1e9
  let decision_now = -1e9
  meas tran diff_now avg diff from=$&window_start to=$&strobe
  meas tran ripple_now pp v(det) from=$&window_start to=$&strobe
  meas tran decision_now find v(out) at=$&decided
  if diff_now > 1e8 or ripple_now > 1e8 or decision_now < -1e8
    echo "error: measure failed at step" $&step
    quit 1
  end
  let diffs[step] = diff_now
  let decisions[step] = decision_now
  let ripples[step] = ripple_now
  let step = step + 1
end
let supply_current = 1e9
meas tran supply_current avg i(vdda) from=400n to=600n
if supply_current > 1e8
  echo "error: supply current measure failed"
  quit 1
end

* BALANCE AND TRIP
let balance = 0
let trip = 0
let balance_found = 0
let trip_found = 0
let step = 1
while step < steps
  let diff_before = diffs[step-1]
  let diff_after = diffs[step]
  if diff_before >= 0 and diff_after < 0 and balance_found = 0
    let balance = voff_start + (step - 1 + diff_before/(diff_before - diff_after))*1e-3
    let balance_found = 1
  end
  let decision_before = decisions[step-1]
  let decision_after = decisions[step]
  if decision_before > supply/2 and decision_after < supply/2 and trip_found = 0
    let trip = voff_start + (step - 0.5)*1e-3
    let trip_found = 1
  end
  let step = step + 1
end
if balance_found = 0 or trip_found = 0
  echo "error: no crossing inside the staircase"
  quit 1
end
let vref_balance_mv = balance*1e3
let vref_trip_mv = trip*1e3
let trip_error_mv = (trip - balance)*1e3
let ripple_mv = vecmax(ripples)*1e3
let det_idd_ua = -supply_current*1e6
echo "vref_balance_mv = $&vref_balance_mv"
echo "vref_trip_mv = $&vref_trip_mv"
echo "trip_error_mv = $&trip_error_mv"
echo "ripple_mv = $&ripple_mv"
echo "det_idd_ua = $&det_idd_ua"
.endc
.end
