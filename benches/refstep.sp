* purtone reference step, 20 mV up and down after settling
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=0 vref_v=1.355 vbd_v=1.1 up=135n down=245n

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 50
vt0 t0src 0 {vdd*(code-2*floor(code/2))}
rt0 t0src trim0 50
vt1 t1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1src trim1 50
vt2 t2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rt2 t2src trim2 50
vt3 t3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt3 t3src trim3 50
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
ibias ibias 0 10u
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* the step has a 1 ns edge, fast against the loop
vrefsrc vrefs 0 pwl(0 {vref_v} {up} {vref_v} {up+1n} {vref_v+0.02} {down} {vref_v+0.02} {down+1n} {vref_v})
rref vrefs vref 1k

inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln)
* 20 ps steps move amplitude by 0.2% and duty by 0.1 points against 10 ps, at half the run time
tran 20p 355n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
set wr_singlescale
set wr_vecnames
wrdata refstep.dat vd
.endc
.end
