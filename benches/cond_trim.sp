* purtone trim step, all four bits at once from code 0 to 15 and back while running
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param up=200n down=600n vref_v=1.355 vbd_v=1.1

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

* code 0 until up, code 15 until down, code 0 again, with 100 ps edges on every bit together
vt0 t0src 0 pwl(0 0 {up} 0 {up+100p} {vdd} {down} {vdd} {down+100p} 0)
rt0 t0src trim0 50
vt1 t1src 0 pwl(0 0 {up} 0 {up+100p} {vdd} {down} {vdd} {down+100p} 0)
rt1 t1src trim1 50
vt2 t2src 0 pwl(0 0 {up} 0 {up+100p} {vdd} {down} {vdd} {down+100p} 0)
rt2 t2src trim2 50
vt3 t3src 0 pwl(0 0 {up} 0 {up+100p} {vdd} {down} {vdd} {down+100p} 0)
rt3 t3src trim3 50

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(xdut.xbank.pa3) v(xdut.vplate)
* dwells of 400 ns, to follow the off plates as they recharge through their resistors
tran 10p 1000n 0 10p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)

* settled amplitude at the end of each dwell
meas tran vd_max_up_v max vd from=580n to=600n
meas tran vd_min_up_v min vd from=580n to=600n
let amp_up_end = (vd_max_up_v - vd_min_up_v) / 2
echo "amp_up_end_v = $&amp_up_end"
meas tran vd_max_down_v max vd from=980n to=1000n
meas tran vd_min_down_v min vd from=980n to=1000n
let amp_down_end = (vd_max_down_v - vd_min_down_v) / 2
echo "amp_down_end_v = $&amp_down_end"

* a plate of the MSB against the plate bias, before the steps, at code 15, and after the step back
meas tran vplate_v avg v(xdut.vplate) from=180n to=200n
meas tran plate3_before_v avg v(xdut.xbank.pa3) from=180n to=200n
meas tran plate3_up_v avg v(xdut.xbank.pa3) from=580n to=600n
meas tran plate3_down100_v avg v(xdut.xbank.pa3) from=690n to=700n
meas tran plate3_end_v avg v(xdut.xbank.pa3) from=980n to=1000n

set wr_singlescale
set wr_vecnames
wrdata cond_trim.dat vd clk
.endc
.end
