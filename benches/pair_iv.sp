* cross-coupled pair: slope at the origin of the differential I-V at a 2.3 mA bench tail

* SOURCES
* The drains sit at VDD + vd/2 and VDD - vd/2 as in the trim bench's pair I-V, each fed
* through the 1.53 ohm of its inductor half, so the slope is taken on the port voltage.
vdd vdd 0 {vdd}
vdiff d 0 dc 0
ep drivep vdd d 0 0.5
en vdd driven d 0 0.5
rp drivep outp 1.53
rn driven outn 1.53
itail tail 0 2.3m

xpair outp outn tail 0 pair

.control
save outp outn tail ep#branch en#branch
dc vdiff -5m 5m 10m
if length(outp) <> 2
  echo "error: the sweep did not give two points"
  quit 1
end

* SLOPE
* id is the port current into OUTP and out of OUTN; a negative conductance makes it fall with vd.
let id = -(ep#branch + en#branch) / 2
let vd = v(outp) - v(outn)
let g0_ma_v = -1e3 * (id[1] - id[0]) / (vd[1] - vd[0])
let id_minus_ua = 1e6 * id[0]
let id_plus_ua = 1e6 * id[1]
let vd_minus_mv = 1e3 * vd[0]
let vd_plus_mv = 1e3 * vd[1]
let pair_ma = 1e3 * (en#branch[0] - ep#branch[0])
let tail_v = v(tail)[0]
echo "g0_ma_v = $&g0_ma_v"
echo "id_minus_ua = $&id_minus_ua"
echo "id_plus_ua = $&id_plus_ua"
echo "vd_minus_mv = $&vd_minus_mv"
echo "vd_plus_mv = $&vd_plus_mv"
echo "pair_ma = $&pair_ma"
echo "tail_v = $&tail_v"
.endc
.end
