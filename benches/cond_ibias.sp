* purtone start-up at one trim code and one IBIAS current
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 noise_scale=1 vref_v=1.355 vbd_v=1.1 ibias_a=10u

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
ibias ibias 0 {ibias_a}
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* stand-in for device noise: the tank's thermal current, sqrt(4kT/Rp) for 250 ohm, white to 10 GHz
* 0.81 uA rms in 50 ps steps gives 2*sigma^2*ts = 6.6e-23 A^2/Hz
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 {0.81u*noise_scale} 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(clkdiv) i(vsup) v(xdut.vctrl) v(xdut.tailm) v(xdut.tail)
* 20 ps steps move amplitude by 0.2% and duty by 0.1 points against 10 ps, at half the run time
tran 20p 250n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
let clkdiv = v(clkdiv)
let idd = -i(vsup)
let itail = (v(xdut.tail) - v(xdut.tailm)) / 0.2
meas tran vctrl_pre_v find v(xdut.vctrl) at=4.9n
meas tran vctrl_en20_v find v(xdut.vctrl) at=25n
meas tran vctrl_end_v avg v(xdut.vctrl) from=220n to=250n
let preset_offset = 1000 * abs(vctrl_pre_v - vctrl_end_v)
echo "preset_offset_mv = $&preset_offset"
let itail_ma = 1000 * itail
meas tran itail_en20_ma find itail_ma at=25n
meas tran itail_end_ma avg itail_ma from=220n to=250n
set wr_singlescale
set wr_vecnames
wrdata cond_ibias.dat vd clk clkdiv idd
.endc
.end
