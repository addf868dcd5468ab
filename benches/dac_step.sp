joilc dac_step: TAIL current of tail_dac alone at each of its 32 codes

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u

* TAIL
* Hold TAIL at 0.6 V. On the schematic core at ss_cold the pair leaves 0.69 V on TAIL at the
* trimmed code 20, both in DC and as the lowest point of the running cycle, and 0.66 V at code
* 11111, the most the search can try; 0.6 V keeps a margin below both.
vtail tail 0 0.6

* CODE
* The sweep source counts codes and each bit is decoded from it, then driven through 100 ohm.
vcode code 0 0
bsw0 sw0_src 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bsw1 sw1_src 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bsw2 sw2_src 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bsw3 sw3_src 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bsw4 sw4_src 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rsw0 sw0_src sw0 100
rsw1 sw1_src sw1 100
rsw2 sw2_src sw2 100
rsw3 sw3_src sw3 100
rsw4 sw4_src sw4 100

xdac tail iref sw0 sw1 sw2 sw3 sw4 0 tail_dac

.control
save i(vtail)
dc vcode 0 31 1
let itail = -i(vtail)
let steps = itail[1,31] - itail[0,30]
let min_step_ua = vecmin(steps) * 1e6
let max_step_ua = vecmax(steps) * 1e6
let full_scale_ua = itail[31] * 1e6
let unit_ua = full_scale_ua / 31
print min_step_ua max_step_ua unit_ua full_scale_ua
.endc
.end
