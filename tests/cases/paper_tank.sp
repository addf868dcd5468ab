cubic pair on the section III tank of "Improvement to the Condition for Oscillation of Cross-Coupled Sinusoidal Oscillators"

.param lhalf=1u chalf=64p rhalf=25 g0=1.44m v0=0.5 vtap=1.8

* CUBIC PAIR
.subckt cubic_pair p n
Bpair p n I={g0}*v(p,n)*((v(p,n)/{v0})^2-1)
.ends

* TANK HALF
.subckt tank_half out tap rloss={rhalf}
L1 out mid {lhalf}
R1 mid tap {rloss}
C1 out 0 {chalf}
.ends

* I-V BENCH
Vcommon ivn 0 dc {vtap}
Vsweep ivd ivn dc 0
Vmeasure ivd ivp dc 0
Xiv ivp ivn cubic_pair

* TANK ALONE
Vtap1 tap1 0 dc {vtap}
Xtank1p tank1p tap1 tank_half
Xtank1n tank1n tap1 tank_half
Vport1 drive1 tank1n dc 0 ac 1
Vprobe1 drive1 tank1p dc 0

* TANK WITH PAIR
Vtap2 tap2 0 dc {vtap}
Xtank2p tank2p tap2 tank_half
Xtank2n tank2n tap2 tank_half
Xpair2 tank2p tank2n cubic_pair
Vport2 drive2 tank2n dc 0 ac 1
Vprobe2 drive2 tank2p dc 0

* DOUBLED LOSS WITH PAIR
Vtap3 tap3 0 dc {vtap}
Xtank3p tank3p tap3 tank_half rloss={2*rhalf}
Xtank3n tank3n tap3 tank_half rloss={2*rhalf}
Xpair3 tank3p tank3n cubic_pair
Vport3 drive3 tank3n dc 0 ac 1
Vprobe3 drive3 tank3p dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC I-V
dc vsweep -0.3 0.3 1m
let vd = v(ivp) - v(ivn)
let id = i(vmeasure)
wrdata paper_iv.raw vd id

* DIFFERENTIAL ADMITTANCE
ac lin 451 5meg 50meg
let yre = real(i(vprobe1) / (v(tank1p) - v(tank1n)))
let yim = imag(i(vprobe1) / (v(tank1p) - v(tank1n)))
wrdata paper_ac_tank.raw yre yim
let yre = real(i(vprobe2) / (v(tank2p) - v(tank2n)))
let yim = imag(i(vprobe2) / (v(tank2p) - v(tank2n)))
wrdata paper_ac_pair.raw yre yim
let yre = real(i(vprobe3) / (v(tank3p) - v(tank3n)))
let yim = imag(i(vprobe3) / (v(tank3p) - v(tank3n)))
wrdata double_loss_ac_pair.raw yre yim
.endc

.end
