* purtone supply current with EN held low
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 vref_v=1.355 vbd_v=1.1

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

* supply and pins, through real source impedances
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
ven ensrc 0 0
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
ibias ibias 0 10u
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

.control
save v(clk) i(vsup) v(xdut.vctrl) v(xdut.lp) v(xdut.ln)
* a transient, because a failed operating point would pass silently into one
tran 100p 400n
let idd_ua = -1e6 * i(vsup)
let vd = v(xdut.lp) - v(xdut.ln)
meas tran idd_early_ua avg idd_ua from=200n to=300n
meas tran idd_off_ua avg idd_ua from=300n to=400n
meas tran clk_high_v max v(clk) from=300n to=400n
meas tran vd_max_v max vd from=300n to=400n
meas tran vctrl_off_v avg v(xdut.vctrl) from=300n to=400n
.endc
.end
