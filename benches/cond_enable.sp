* purtone enable cycled while running: EN falls at 150 ns for 20 ns and rises again
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 vref_v=1.355 vbd_v=1.1 off=150n on=170n

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

* supply and pins, through real source impedances
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd} {off} {vdd} {off+100p} 0 {on} 0 {on+100p} {vdd})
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

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(clkdiv) i(vsup) v(xdut.vctrl) v(xdut.tailm) v(xdut.tail)
tran 20p 420n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
let clkdiv = v(clkdiv)
let idd = -i(vsup)
let idd_ma = 1000 * idd
let itail_ma = 1000 * (v(xdut.tail) - v(xdut.tailm)) / 0.2

* first run, before EN falls
meas tran vd_max_first_v max vd from=120n to=150n
meas tran vd_min_first_v min vd from=120n to=150n
let amp_first = (vd_max_first_v - vd_min_first_v) / 2
echo "amp_first_v = $&amp_first"
meas tran vctrl_first_v avg v(xdut.vctrl) from=120n to=150n

* while EN is low
meas tran vd_max_off_v max vd from=165n to=170n
meas tran vd_min_off_v min vd from=165n to=170n
let amp_off = (vd_max_off_v - vd_min_off_v) / 2
echo "amp_off_v = $&amp_off"
meas tran idd_off_ma avg idd_ma from=160n to=170n
meas tran vctrl_pre2_v find v(xdut.vctrl) at=169.9n

* second run
meas tran itail_en20_2_ma find itail_ma at=190n
meas tran vctrl_en20_2_v find v(xdut.vctrl) at=190n
meas tran itail_end_ma avg itail_ma from=390n to=420n
meas tran vctrl_end_v avg v(xdut.vctrl) from=390n to=420n
set wr_singlescale
set wr_vecnames
wrdata cond_enable.dat vd clk clkdiv idd
.endc
.end
