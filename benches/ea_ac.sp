erramp open-loop gain around the operating point

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
ibias ibias 0 10u
ven enx 0 {vdd}
ren enx en 50
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

xdut vdda 0 en enb inp inn out pbias ibias erramp

* The huge inductor closes the loop at DC only, so OUT settles at the preset level on INP.
xop vop vop vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iop vop 0 20u
vinp inp vop dc 0 ac 1
lservo out inn 1e9
cservo inn 0 1

* tail control input as load
xtail vdd 0 en enb out tail ipre tail
rtail vdd tail 100

.control
save v(out) v(inn) i(vdda) i(vinp)
op
let idd = -i(vdda)*1e6
let vout = v(out)
echo "idd_ua = $&idd"
echo "vout_v = $&vout"

* p2 is where the phase lag reaches 135 deg, the second pole of a two-pole fit with the nulling zero folded in
ac dec 40 1 1g
let gain = db(v(out))
let phase = cph(v(out))*180/pi
let cin = imag(-i(vinp))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=1e6
let gdc = gain[0]
let g3 = gdc - 3
meas ac p1_hz when gain=g3 fall=1
meas ac gbw when gain=0 fall=1
meas ac p2 when phase=-135 fall=1
let gbw_mhz = gbw/1e6
let p2_mhz = p2/1e6
echo "gain_db = $&gdc"
echo "p1_hz = $&p1_hz"
echo "gbw_mhz = $&gbw_mhz"
echo "p2_mhz = $&p2_mhz"
.endc
.end
