* tail current against VCTRL, tail node at the 0.35 V headroom of the cold corner
.param vtail=0.35
xtail vdd 0 en enb vctrl tail ipre tail
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias
vsup vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 50
ibias ibias 0 10u
vtail tail 0 {vtail}
vctrl vctrl 0 1

.control
dc vctrl 0.2 2.0 0.01
let itail_ma = -1000 * i(vtail)
meas dc imax_ma find itail_ma at=0.3
meas dc i_v08_ma find itail_ma at=0.8
meas dc i_v10_ma find itail_ma at=1.0
let gm = deriv(itail_ma)
meas dc gm_v10_ms find gm at=1.0
set wr_singlescale
set wr_vecnames
wrdata tailiv.dat itail_ma
.endc
.end
