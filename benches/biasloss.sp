* purtone with the bias current lost while enabled, or missing from the start
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 vref_v=1.355 vbd_v=1.1 loss_ns=120 missing=0 end_ns=540 return_ns=1e4
* the run lasts 420 ns after the loss, so a NOCLK that never rises reads above its row's 400 ns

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
vrefsrc vrefs 0 {vref_v}
rref vrefs vref 1k
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
* IBIAS comes back at return_ns, after the end of the run unless a record sets it
ibias ibias 0 pwl(0 {10u*(1-missing)} {loss_ns*1n} {10u*(1-missing)} {loss_ns*1n+1n} 0 {return_ns*1n} 0 {return_ns*1n+1n} 10u)
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.csparam tend={end_ns*1e-9}

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(clkdiv) v(noclk) v(xdut.run) v(xdut.vctrl) v(xdut.eni)
* no step limit: the noise source's 50 ps steps and the error control bound the step, and the figures
* match those of a 20 ps limit, in less time once the tank has stopped
tran 20p $&tend 0
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
let clkdiv = v(clkdiv)
let noclk = v(noclk)
let run = v(xdut.run)
let vctrl = v(xdut.vctrl)
let eni = v(xdut.eni)
set wr_singlescale
set wr_vecnames
* a static circuit ends on a step too short for the default digits
set numdgt=15
wrdata biasloss.dat vd clk clkdiv noclk run vctrl eni
.endc
.end
