* detector alone: DET - REF at a steady 0.8 Vpp tone and a fixed VREF

* The kit models mismatch from device area and no gradient, so the drawn row and its
* schematic give the same offset statistics, and the layout can only add parasitic asymmetry
* between DET and REF. The common-centroid row is kept for the gradients of silicon.

.param amp=0.2 f0=2.44g

* VREF sits 77.5 mV above VDD at every corner, the offset that balances DET and REF at tt on
* the schematic with no mismatch: runs at 77 and 78 mV read +0.442 and -0.422 mV, and their
* secant gives 77.51 mV. At 77.5 mV this deck reads +0.010 mV.
.param voff=0.0775

* SOURCES
vdda vdda 0 {vdd}
voutp outp 0 SIN({vdd} {amp} {f0} 0 0 0)
voutn outn 0 SIN({vdd} {amp} {f0} 0 0 180)
ven en 0 {vdd}
vvref vref 0 {vdd + voff}

* SINK BIAS
* A diode like the tail DAC's reference finger, fed 50 uA as IREF is.
iref 0 vbn 50u
xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

xdet outp outn vref vbn en det ref vdda 0 detector

.control
save det ref
tran 20p 60n
let diff = v(det) - v(ref)

* SETTLED DIFFERENCE
* The window is the last 48 periods of the 2f0 ripple. At ss_cold, where the filter settles
* slowest, its average lies 6 uV under the same window's at 80 ns.
let window_start = 60e-9 - 48/(2*2.44e9)
let offset = 1e9
meas tran offset avg diff from=$&window_start to=60n
if offset > 1e8
  echo "error: offset measure failed"
  quit 1
end
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
