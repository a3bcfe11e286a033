* purtone fine steps while running: fine code 15 to 30 and back, one unit each dwell, at coarse code 8
* typed out by scripts/finestep_deck.py
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
.param lead=150n dwell=50n vref_v=1.355 vbd_v=1.1

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ clkdiv noclk purtone

vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 50
vt0 t0src 0 0
rt0 t0src trim0 50
vt1 t1src 0 0
rt1 t1src trim1 50
vt2 t2src 0 0
rt2 t2src trim2 50
vt3 t3src 0 {vdd}
rt3 t3src trim3 50
vrefsrc vrefs 0 {vref_v}
rref vrefs vref 1k
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
ibias ibias 0 10u
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* units 0 to 14 stay on, fine code 15
vfix fix 0 {vdd}
rf0 fix t0 50
rf1 fix t1 50
rf2 fix t2 50
rf3 fix t3 50
rf4 fix t4 50
rf5 fix t5 50
rf6 fix t6 50
rf7 fix t7 50
rf8 fix t8 50
rf9 fix t9 50
rf10 fix t10 50
rf11 fix t11 50
rf12 fix t12 50
rf13 fix t13 50
rf14 fix t14 50

* unit k turns on at lead + (k - 15) dwells and off at lead + (44 - k) dwells, with 100 ps edges
vs15 s15 0 pwl(0 0 {lead+0*dwell} 0 {lead+0*dwell+100p} {vdd} {lead+29*dwell} {vdd} {lead+29*dwell+100p} 0)
rs15 s15 t15 50
vs16 s16 0 pwl(0 0 {lead+1*dwell} 0 {lead+1*dwell+100p} {vdd} {lead+28*dwell} {vdd} {lead+28*dwell+100p} 0)
rs16 s16 t16 50
vs17 s17 0 pwl(0 0 {lead+2*dwell} 0 {lead+2*dwell+100p} {vdd} {lead+27*dwell} {vdd} {lead+27*dwell+100p} 0)
rs17 s17 t17 50
vs18 s18 0 pwl(0 0 {lead+3*dwell} 0 {lead+3*dwell+100p} {vdd} {lead+26*dwell} {vdd} {lead+26*dwell+100p} 0)
rs18 s18 t18 50
vs19 s19 0 pwl(0 0 {lead+4*dwell} 0 {lead+4*dwell+100p} {vdd} {lead+25*dwell} {vdd} {lead+25*dwell+100p} 0)
rs19 s19 t19 50
vs20 s20 0 pwl(0 0 {lead+5*dwell} 0 {lead+5*dwell+100p} {vdd} {lead+24*dwell} {vdd} {lead+24*dwell+100p} 0)
rs20 s20 t20 50
vs21 s21 0 pwl(0 0 {lead+6*dwell} 0 {lead+6*dwell+100p} {vdd} {lead+23*dwell} {vdd} {lead+23*dwell+100p} 0)
rs21 s21 t21 50
vs22 s22 0 pwl(0 0 {lead+7*dwell} 0 {lead+7*dwell+100p} {vdd} {lead+22*dwell} {vdd} {lead+22*dwell+100p} 0)
rs22 s22 t22 50
vs23 s23 0 pwl(0 0 {lead+8*dwell} 0 {lead+8*dwell+100p} {vdd} {lead+21*dwell} {vdd} {lead+21*dwell+100p} 0)
rs23 s23 t23 50
vs24 s24 0 pwl(0 0 {lead+9*dwell} 0 {lead+9*dwell+100p} {vdd} {lead+20*dwell} {vdd} {lead+20*dwell+100p} 0)
rs24 s24 t24 50
vs25 s25 0 pwl(0 0 {lead+10*dwell} 0 {lead+10*dwell+100p} {vdd} {lead+19*dwell} {vdd} {lead+19*dwell+100p} 0)
rs25 s25 t25 50
vs26 s26 0 pwl(0 0 {lead+11*dwell} 0 {lead+11*dwell+100p} {vdd} {lead+18*dwell} {vdd} {lead+18*dwell+100p} 0)
rs26 s26 t26 50
vs27 s27 0 pwl(0 0 {lead+12*dwell} 0 {lead+12*dwell+100p} {vdd} {lead+17*dwell} {vdd} {lead+17*dwell+100p} 0)
rs27 s27 t27 50
vs28 s28 0 pwl(0 0 {lead+13*dwell} 0 {lead+13*dwell+100p} {vdd} {lead+16*dwell} {vdd} {lead+16*dwell+100p} 0)
rs28 s28 t28 50
vs29 s29 0 pwl(0 0 {lead+14*dwell} 0 {lead+14*dwell+100p} {vdd} {lead+15*dwell} {vdd} {lead+15*dwell+100p} 0)
rs29 s29 t29 50

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk)
tran 20p 1700n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata finestep.dat vd clk
.endc
.end
