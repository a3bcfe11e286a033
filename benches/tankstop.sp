* purtone with the tank stopped by VREF stepped to VBD while enabled, then VREF restored
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 vref_v=1.355 vbd_v=1.1 stop_ns=120 return_ns=330 end_ns=520

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

* supply and pins, through real source impedances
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
vrefsrc vrefs 0 pwl(0 {vref_v} {stop_ns*1n} {vref_v} {stop_ns*1n+1n} {vbd_v} {return_ns*1n} {vbd_v} {return_ns*1n+1n} {vref_v})
rref vrefs vref 1k
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
ibias ibias 0 10u
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* stand-in for device noise, as in the startup bench, kept while the tank is stopped
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.csparam tend={end_ns*1e-9}

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(clkdiv) v(noclk) v(xdut.run) v(xdut.vctrl)
tran 20p $&tend 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
let clkdiv = v(clkdiv)
let noclk = v(noclk)
let run = v(xdut.run)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
* a static circuit ends on a step too short for the default digits
set numdgt=15
wrdata tankstop.dat vd clk clkdiv noclk run vctrl
.endc
.end
