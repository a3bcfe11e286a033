* purtone trim step from code 15 to 0 while running, followed for 3 us as the off plates recharge
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param step=300n vref_v=1.355 vbd_v=1.1

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 50
vrefsrc vrefs 0 {vref_v}
rref vrefs vref 1k
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
ibias ibias 0 10u
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* code 15 until step, then code 0, with 100 ps edges on every bit together
vt0 t0src 0 pwl(0 {vdd} {step} {vdd} {step+100p} 0)
rt0 t0src trim0 50
vt1 t1src 0 pwl(0 {vdd} {step} {vdd} {step+100p} 0)
rt1 t1src trim1 50
vt2 t2src 0 pwl(0 {vdd} {step} {vdd} {step+100p} 0)
rt2 t2src trim2 50
vt3 t3src 0 pwl(0 {vdd} {step} {vdd} {step+100p} 0)
rt3 t3src trim3 50

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(xdut.xbank.pa3) v(xdut.vplate)
* 20 ps steps, since the run is long
tran 20p 3300n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)

* 20 tank cycles before the step and at 0.1, 0.5, 1, 2 and 3 us after it
meas tran cycles_before_s trig vd val=0 rise=1 td=280n targ vd val=0 rise=21 td=280n
let f_before = 20e-9 / cycles_before_s
echo "f_before_ghz = $&f_before"
meas tran cycles_0u1_s trig vd val=0 rise=1 td=400n targ vd val=0 rise=21 td=400n
let f_0u1 = 20e-9 / cycles_0u1_s
echo "f_0u1_ghz = $&f_0u1"
meas tran cycles_0u5_s trig vd val=0 rise=1 td=800n targ vd val=0 rise=21 td=800n
let f_0u5 = 20e-9 / cycles_0u5_s
echo "f_0u5_ghz = $&f_0u5"
meas tran cycles_1u_s trig vd val=0 rise=1 td=1300n targ vd val=0 rise=21 td=1300n
let f_1u = 20e-9 / cycles_1u_s
echo "f_1u_ghz = $&f_1u"
meas tran cycles_2u_s trig vd val=0 rise=1 td=2300n targ vd val=0 rise=21 td=2300n
let f_2u = 20e-9 / cycles_2u_s
echo "f_2u_ghz = $&f_2u"
meas tran cycles_3u_s trig vd val=0 rise=1 td=3280n targ vd val=0 rise=11 td=3280n
let f_3u = 10e-9 / cycles_3u_s
echo "f_3u_ghz = $&f_3u"

* a plate of the MSB at the same times, against the plate bias
meas tran vplate_v avg v(xdut.vplate) from=3280n to=3300n
meas tran plate3_0u1_v avg v(xdut.xbank.pa3) from=400n to=410n
meas tran plate3_0u5_v avg v(xdut.xbank.pa3) from=800n to=810n
meas tran plate3_1u_v avg v(xdut.xbank.pa3) from=1300n to=1310n
meas tran plate3_2u_v avg v(xdut.xbank.pa3) from=2300n to=2310n
meas tran plate3_3u_v avg v(xdut.xbank.pa3) from=3280n to=3300n

* amplitude at the end
meas tran vd_max_v max vd from=3270n to=3300n
meas tran vd_min_v min vd from=3270n to=3300n
let amp_end = (vd_max_v - vd_min_v) / 2
echo "amp_end_v = $&amp_end"
.endc
.end
