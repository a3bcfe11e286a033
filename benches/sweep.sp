* purtone trim sweep, codes 0 to 15 stepped in one run
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param lead=80n dwell=30n vref_v=1.355 vbd_v=1.1 tstep=20p
* the step is a parameter so that the sweep can be rerun with a finer one for the frequency warp
.csparam tstep={tstep}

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

* binary count, code k from lead + k*dwell
vt0 t0src 0 pulse(0 {vdd} {lead+dwell} 100p 100p {dwell-100p} {2*dwell})
rt0 t0src trim0 50
vt1 t1src 0 pulse(0 {vdd} {lead+2*dwell} 100p 100p {2*dwell-100p} {4*dwell})
rt1 t1src trim1 50
vt2 t2src 0 pulse(0 {vdd} {lead+4*dwell} 100p 100p {4*dwell-100p} {8*dwell})
rt2 t2src trim2 50
vt3 t3src 0 pulse(0 {vdd} {lead+8*dwell} 100p 100p {8*dwell-100p} {16*dwell})
rt3 t3src trim3 50

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln)
tran $&tstep 560n 0 $&tstep
let vd = v(xdut.lp) - v(xdut.ln)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat vd
.endc
.end
