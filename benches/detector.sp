* detector gain, balance amplitude, hold and ripple

* VREF balances this bench at 0.6 V at tt; the pin sits 12 mV higher to centre the loop's spread
.param vref=1.343 vbd=1.1 freq=2g

xdut vdd 0 en enb lp ln vbd vref vdet vrep nbias detector

vdd vdd 0 {vdd}
vvbd vbd 0 {vbd}
vvref vref 0 {vref}

* enable through 50 ohm, and the bias block for ENB and NBIAS
ven enx 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren enx en 50
ibias ibias 0 10u
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

* error amplifier inputs, 77 to 89 fF by the ea_ac bench
cdet vdet 0 90f
crep vrep 0 90f

* differential peak amplitude of 0.5, 0.6 and 0.7 V, then a 20% step down and back up
vamp amp 0 pwl(0 0.5 80n 0.5 80.1n 0.6 105n 0.6 105.1n 0.7 130n 0.7 130.1n 0.56 160n 0.56 160.1n 0.7)
bp lpx 0 v = {vdd} + 0.5*v(amp)*sin(2*pi*{freq}*time)
bn lnx 0 v = {vdd} - 0.5*v(amp)*sin(2*pi*{freq}*time)

* half the tank resistance on each side
rp lpx lp 125
rn lnx ln 125

.control
save v(lp) v(ln) v(vdet) v(vrep)
tran 10p 185n 0 10p
let vd = v(lp) - v(ln)

meas tran a5 max vd from=70n to=80n
meas tran a6 max vd from=95n to=105n
meas tran a7 max vd from=120n to=130n
meas tran d5 avg v(vdet) from=70n to=80n
meas tran d6 avg v(vdet) from=95n to=105n
meas tran d7 avg v(vdet) from=120n to=130n
meas tran r5 avg v(vrep) from=70n to=80n
meas tran r6 avg v(vrep) from=95n to=105n
meas tran r7 avg v(vrep) from=120n to=130n
meas tran ripple pp v(vdet) from=100n to=105n
meas tran dlow avg v(vdet) from=150n to=160n
meas tran dhigh avg v(vdet) from=175n to=185n

let gain = (d7 - d5) / (a7 - a5)
let e5 = d5 - r5
let e6 = d6 - r6
let e7 = d7 - r7

* balance from the two amplitudes that bracket it, or the nearer pair
if e6 > 0
  let balance = a5 - e5 * (a6 - a5) / (e6 - e5)
else
  let balance = a6 - e6 * (a7 - a6) / (e7 - e6)
end

let fall_level = d7 - 0.632 * (d7 - dlow)
meas tran tfall when v(vdet)=fall_level fall=1 from=130n
let rise_level = dlow + 0.632 * (dhigh - dlow)
meas tran trise when v(vdet)=rise_level rise=1 from=160n

let hold_tau = (tfall - 130.05e-9) * 1e9
let attack = (trise - 160.05e-9) * 1e9
let ripple_mv = ripple * 1e3

echo "vdet_v = $&d6"
echo "vrep_v = $&r6"
echo "det_gain = $&gain"
echo "det_balance_v = $&balance"
echo "hold_tau_ns = $&hold_tau"
echo "attack_ns = $&attack"
echo "det_ripple_mv = $&ripple_mv"
.endc
.end
