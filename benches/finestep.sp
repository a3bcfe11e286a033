* purtone fine steps while running: fine code 15 to 30 (down = 0) or 30 to 15 (down = 1),
* one unit each dwell, at coarse code 8
* typed out by scripts/finestep_deck.py
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param lead=110n dwell=50n down=0 vref_v=1.355 vbd_v=1.1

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

* up: unit k turns on at lead + (k - 15) dwells; down: all on from the start, unit k turns off
* at lead + (29 - k) dwells; 100 ps edges
vs15 s15 0 pwl(0 {down*vdd} {lead+((1-down)*0+down*14)*dwell} {down*vdd} {lead+((1-down)*0+down*14)*dwell+100p} {(1-down)*vdd})
rs15 s15 t15 50
vs16 s16 0 pwl(0 {down*vdd} {lead+((1-down)*1+down*13)*dwell} {down*vdd} {lead+((1-down)*1+down*13)*dwell+100p} {(1-down)*vdd})
rs16 s16 t16 50
vs17 s17 0 pwl(0 {down*vdd} {lead+((1-down)*2+down*12)*dwell} {down*vdd} {lead+((1-down)*2+down*12)*dwell+100p} {(1-down)*vdd})
rs17 s17 t17 50
vs18 s18 0 pwl(0 {down*vdd} {lead+((1-down)*3+down*11)*dwell} {down*vdd} {lead+((1-down)*3+down*11)*dwell+100p} {(1-down)*vdd})
rs18 s18 t18 50
vs19 s19 0 pwl(0 {down*vdd} {lead+((1-down)*4+down*10)*dwell} {down*vdd} {lead+((1-down)*4+down*10)*dwell+100p} {(1-down)*vdd})
rs19 s19 t19 50
vs20 s20 0 pwl(0 {down*vdd} {lead+((1-down)*5+down*9)*dwell} {down*vdd} {lead+((1-down)*5+down*9)*dwell+100p} {(1-down)*vdd})
rs20 s20 t20 50
vs21 s21 0 pwl(0 {down*vdd} {lead+((1-down)*6+down*8)*dwell} {down*vdd} {lead+((1-down)*6+down*8)*dwell+100p} {(1-down)*vdd})
rs21 s21 t21 50
vs22 s22 0 pwl(0 {down*vdd} {lead+((1-down)*7+down*7)*dwell} {down*vdd} {lead+((1-down)*7+down*7)*dwell+100p} {(1-down)*vdd})
rs22 s22 t22 50
vs23 s23 0 pwl(0 {down*vdd} {lead+((1-down)*8+down*6)*dwell} {down*vdd} {lead+((1-down)*8+down*6)*dwell+100p} {(1-down)*vdd})
rs23 s23 t23 50
vs24 s24 0 pwl(0 {down*vdd} {lead+((1-down)*9+down*5)*dwell} {down*vdd} {lead+((1-down)*9+down*5)*dwell+100p} {(1-down)*vdd})
rs24 s24 t24 50
vs25 s25 0 pwl(0 {down*vdd} {lead+((1-down)*10+down*4)*dwell} {down*vdd} {lead+((1-down)*10+down*4)*dwell+100p} {(1-down)*vdd})
rs25 s25 t25 50
vs26 s26 0 pwl(0 {down*vdd} {lead+((1-down)*11+down*3)*dwell} {down*vdd} {lead+((1-down)*11+down*3)*dwell+100p} {(1-down)*vdd})
rs26 s26 t26 50
vs27 s27 0 pwl(0 {down*vdd} {lead+((1-down)*12+down*2)*dwell} {down*vdd} {lead+((1-down)*12+down*2)*dwell+100p} {(1-down)*vdd})
rs27 s27 t27 50
vs28 s28 0 pwl(0 {down*vdd} {lead+((1-down)*13+down*1)*dwell} {down*vdd} {lead+((1-down)*13+down*1)*dwell+100p} {(1-down)*vdd})
rs28 s28 t28 50
vs29 s29 0 pwl(0 {down*vdd} {lead+((1-down)*14+down*0)*dwell} {down*vdd} {lead+((1-down)*14+down*0)*dwell+100p} {(1-down)*vdd})
rs29 s29 t29 50

* stand-in for device noise, as in the startup bench
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.control
save v(xdut.lp) v(xdut.ln) v(clk)
tran 20p 860n 0 20p
let vd = v(xdut.lp) - v(xdut.ln)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata finestep.dat vd clk
.endc
.end
