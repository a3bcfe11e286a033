* purtone phase noise estimate at code 8 from .noise
.include spice/purtone.spice
.param code=8 vref_v=1.355 vbd_v=1.1

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clkdiv noclk purtone

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
* EN is high at every operating point, so the .noise bias is the enabled one
ven ensrc 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 1 2)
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
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

* loop break and tank short, open during the settling run
* the short takes the tank's differential noise current through a noiseless 1 ohm, where the pair cannot regenerate it
vforce vf 0 dc 0 ac 1
rforce vf xdut.vctrl 1e12
rshort xdut.lp sense 1e12 noisy=0
cshort sense xdut.ln 100p

.control
save v(xdut.lp) v(xdut.ln) v(xdut.vctrl) v(xdut.tailm) v(xdut.tail)
tran 20p 150n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let itail = (v(xdut.tail) - v(xdut.tailm)) / 0.2
meas tran amp max vd from=120n to=150n
meas tran vctrl avg v(xdut.vctrl) from=120n to=150n
meas tran itail_settled avg itail from=120n to=150n
meas tran t1 when vd=0 rise=1 from=120n
meas tran t2 when vd=0 rise=41 from=120n
let f0 = 40 / (t2 - t1)
let zoffset = 2 * pi * f0 * 2n * f0 / (2 * 1e6)
let itail_ma = 1000 * itail_settled
let f0_ghz = f0 / 1e9
set fnoise = "$&f0"
set vforce = "$&vctrl"

* open loop at the settled VCTRL
alter vforce dc = $vforce
alter rforce = 1m
alter rshort = 1
save all
op
let itail_op_ma = 1000 * (v(xdut.tail) - v(xdut.tailm)) / 0.2
noise v(xdut.lp, sense) vforce lin 1 $fnoise $fnoise
let pn = 10 * log10(noise1.onoise_spectrum^2 * tran1.zoffset^2 / tran1.amp^2)
echo "pn_1mhz_dbc = $&pn"
echo "itail_ma = $&tran1.itail_ma"
echo "itail_op_ma = $&op1.itail_op_ma"
echo "amp_v = $&tran1.amp"
echo "f0_ghz = $&tran1.f0_ghz"
.endc
.end
