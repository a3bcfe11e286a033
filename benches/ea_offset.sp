erramp input offset at the loop's operating point

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ibias ibias 0 10u
ven enx 0 {vdd}
ren enx en 50
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

* the replica sets INN as in the loop, with the tank at rest
xdet vdd 0 en enb vdd vdd vbd vref vdet vrep nbias detector
vvref vrefx 0 1.355
rvref vrefx vref 1k
vvbd vbdx 0 1.1
rvbd vbdx vbd 1k

xdut vdda 0 en enb inp vrep out pbias ibias erramp

* tail control input as load
xtail vdd 0 en enb out tail ipre tail
rtail vdd tail 100

* The servo moves INP until OUT sits at the preset level of the tail, which stands in for the
* settled VCTRL. The error it leaves is the offset over the amplifier's gain.
xop vop vop vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iop vop 0 20u
bservo inpx 0 v = v(vrep) - (v(out) - v(vop))
rinp inpx inp 1k

.control
op
let vos = 1000*(v(inp) - v(vrep))
let vcm = v(vrep)
let vout = v(out)
let idd = -i(vdda)*1e6
echo "vos_mv = $&vos"
echo "vcm_v = $&vcm"
echo "vout_v = $&vout"
echo "idd_ua = $&idd"
.endc
.end
