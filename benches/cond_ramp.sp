* purtone supply ramp from 0 to vdd in 1 us, with EN and TRIM3 tied to the supply
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
.param vref_v=1.355 vbd_v=1.1

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

* supply, and the pins that follow it through their own resistors, code 8
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.2
ren vsrc en 50
rt0 0 trim0 50
rt1 0 trim1 50
rt2 0 trim2 50
rt3 vsrc trim3 50

* the references and the bias current are up before the supply
vrefsrc vrefs 0 {vref_v}
rref vrefs vref 1k
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* IBIAS sink, an nmos mirror outside the IP
* An ideal source would drive the pin far below ground while VDD is low, which no real sink can.
ibref 0 bref 10u
xbref bref bref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for output resistance
xbout ibias bref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbref

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(clkdiv) v(vdd) i(vsup) i(vbdsrc) v(ibias) v(xdut.vctrl) v(xdut.tailm) v(xdut.tail)
tran 20p 1300n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
let clkdiv = v(clkdiv)
let idd = -i(vsup)
let ivbd_ma = -1000 * i(vbdsrc)
let itail_ma = 1000 * (v(xdut.tail) - v(xdut.tailm)) / 0.2
let vctrl = v(xdut.vctrl)

* first swing above the noise, first of half the settled amplitude, and the supply at each
meas tran tank_start_s when vd=0.05 rise=1
meas tran tank_start_vdd_v find v(vdd) when vd=0.05 rise=1
let tank_start = 1e9 * tank_start_s
echo "tank_start_ns = $&tank_start"
meas tran osc_start_s when vd=0.3 rise=1
meas tran osc_start_vdd_v find v(vdd) when vd=0.3 rise=1
let osc_start = 1e9 * osc_start_s
echo "osc_start_ns = $&osc_start"

* first CLK edge past 90% of the supply of that moment once the tank runs, and CLK before it
let clk_margin = v(clk) - 0.9 * v(vdd)
meas tran clk_edge_s when clk_margin=0 rise=1 td=$&tank_start_s
meas tran clk_edge_vdd_v find v(vdd) when clk_margin=0 rise=1 td=$&tank_start_s
let clk_edge = 1e9 * clk_edge_s
echo "clk_edge_ns = $&clk_edge"
meas tran clk_early_max_v max v(clk) from=0 to=$&tank_start_s

* largest swing on the way up
meas tran vd_peak_v max vd from=0 to=1300n
meas tran vdd_end_v avg v(vdd) from=1270n to=1300n

* VBD feeds the supply through the well of the detector's bias switch while VDD is below it
meas tran ivbd_max_ma max ivbd_ma from=0 to=1300n
meas tran ibias_min_v min v(ibias) from=0 to=1300n
meas tran itail_end_ma avg itail_ma from=1270n to=1300n
meas tran vctrl_end_v avg v(xdut.vctrl) from=1270n to=1300n
set wr_singlescale
set wr_vecnames
wrdata cond_ramp.dat vd clk clkdiv idd vctrl itail_ma
.endc
.end
