* purtone start-up with the reference pins moved, VREF = VBD + vdiff
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 vbd_v=1.1 vdiff=0.255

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
vrefsrc vrefs 0 {vbd_v+vdiff}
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
save v(xdut.lp) v(xdut.ln) v(clk) v(vdd) i(vsup) v(xdut.vctrl) v(xdut.tailm) v(xdut.tail)
* longer than the startup bench, since the loop may settle far from its usual point
tran 20p 400n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let idd_ma = -1000 * i(vsup)
let itail_ma = 1000 * (v(xdut.tail) - v(xdut.tailm)) / 0.2

* amplitude 30 ns earlier, to show that it has settled
meas tran vd_max_mid_v max vd from=340n to=370n
meas tran vd_min_mid_v min vd from=340n to=370n
let amp_mid = (vd_max_mid_v - vd_min_mid_v) / 2
echo "amp_mid_v = $&amp_mid"

* state over the last 30 ns
meas tran vdd_end_v avg v(vdd) from=370n to=400n
meas tran vd_max_v max vd from=370n to=400n
meas tran vd_min_v min vd from=370n to=400n
let amp_end = (vd_max_v - vd_min_v) / 2
echo "amp_end_v = $&amp_end"
meas tran itail_end_ma avg itail_ma from=370n to=400n
meas tran idd_end_ma avg idd_ma from=370n to=400n
meas tran vctrl_end_v avg v(xdut.vctrl) from=370n to=400n
meas tran clk_high_v max v(clk) from=370n to=400n
meas tran clk_low_v min v(clk) from=370n to=400n

* 20 tank and 20 CLK cycles, both missing where that node stands still
* the tank threshold sits above the noise stand-in's few hundred uV
let half = vdd_end_v / 2
meas tran tank_cycles_s trig vd val=0.05 rise=1 td=370n targ vd val=0.05 rise=21 td=370n
meas tran clk_cycles_s trig v(clk) val=$&half rise=1 td=370n targ v(clk) val=$&half rise=21 td=370n
.endc
.end
