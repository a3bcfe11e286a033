* purtone trim step, all four bits at once from code 7 to 8 and back while running
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param up=130n down=230n vref_v=1.355 vbd_v=1.1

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

* code 7 until up, code 8 until down, code 7 again, with 100 ps edges on every bit together
vt0 t0src 0 pwl(0 {vdd} {up} {vdd} {up+100p} 0 {down} 0 {down+100p} {vdd})
rt0 t0src trim0 50
vt1 t1src 0 pwl(0 {vdd} {up} {vdd} {up+100p} 0 {down} 0 {down+100p} {vdd})
rt1 t1src trim1 50
vt2 t2src 0 pwl(0 {vdd} {up} {vdd} {up+100p} 0 {down} 0 {down+100p} {vdd})
rt2 t2src trim2 50
vt3 t3src 0 pwl(0 0 {up} 0 {up+100p} {vdd} {down} {vdd} {down+100p} 0)
rt3 t3src trim3 50

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk)
tran 20p 330n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata codestep.dat vd clk
.endc
.end
