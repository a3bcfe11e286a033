* coil Q and inductance from 1.6 to 2.5 GHz
xcoil lp ln ct coil
vct ct 0 0
iac1 0 lp dc 0 ac 1
iac2 ln 0 dc 0 ac 1

.control
ac lin 91 1.6g 2.5g
let z = v(lp) - v(ln)
let q = imag(z) / real(z)
let lnh = 1e9 * imag(z) / (2 * pi * frequency)
meas ac q_min min q
meas ac q_max max q
meas ac l_min_nh min lnh
meas ac l_max_nh max lnh
meas ac q_2g find q at=2g
.endc
.end
