* VCTRL preset at every trim code, with EN low
xtail vdd 0 en enb vctrl tail ipre tail
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate trim0 trim1 trim2 trim3 bias
vsup vdd 0 {vdd}
ven en 0 0
ibias ibias 0 10u
vtail tail 0 0.35

* the trim code as one swept voltage, its bits taken apart by bench sources
vcode code 0 0
bt0 trim0 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2 + 0.01))
bt1 trim1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bt2 trim2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bt3 trim3 0 v = {vdd} * floor(v(code) / 8 + 0.01)

.control
dc vcode 0 15 1
meas dc preset_c0 find v(vctrl) at=0
meas dc preset_c1 find v(vctrl) at=1
meas dc preset_c2 find v(vctrl) at=2
meas dc preset_c3 find v(vctrl) at=3
meas dc preset_c4 find v(vctrl) at=4
meas dc preset_c5 find v(vctrl) at=5
meas dc preset_c6 find v(vctrl) at=6
meas dc preset_c7 find v(vctrl) at=7
meas dc preset_c8 find v(vctrl) at=8
meas dc preset_c9 find v(vctrl) at=9
meas dc preset_c10 find v(vctrl) at=10
meas dc preset_c11 find v(vctrl) at=11
meas dc preset_c12 find v(vctrl) at=12
meas dc preset_c13 find v(vctrl) at=13
meas dc preset_c14 find v(vctrl) at=14
meas dc preset_c15 find v(vctrl) at=15
.endc
.end
