* pair saturation: the core oscillating with the loop open at a fixed VCTRL, amplitude against tail current
.include spice/purtone.spice
.param code=0 vctrl_v=1.0

xcoil lp ln vdd coil
xpair lp ln tail vss pair
xbank vdd vss lp ln trim0 trim1 trim2 trim3 vplate bank
xtail vdd vss en enb vctrl tailm ipre tail
xbias vdd vss en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

* the top cell's wire loads on the tank and the tail strap, which the tail current is read across
rwt tailm tail 0.2
cwt tail vss 20f
cwlp lp vss 25f
cwln ln vss 25f

vss vss 0 0
vsup vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 50
ibias ibias 0 10u
vctrlsrc vctrlx 0 {vctrl_v}
rctrl vctrlx vctrl 1k
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* start-up from the tank's thermal level, as in the startup bench
inoise lp ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(lp) v(ln) v(tail) v(tailm)
tran 20p 60n 0 20p
let vd = v(lp) - v(ln)
let itail = (v(tail) - v(tailm)) / 0.2
meas tran vd_max max vd from=45n to=60n
meas tran vd_min min vd from=45n to=60n
meas tran vd_early max vd from=30n to=45n
meas tran itail_avg avg itail from=45n to=60n
let amp_v = (vd_max - vd_min) / 2
let drift_pct = 100 * (vd_max - vd_early) / vd_max
let itail_ma = 1000 * itail_avg
echo "amp_v = $&amp_v"
echo "drift_pct = $&drift_pct"
echo "itail_ma = $&itail_ma"
.endc
.end
