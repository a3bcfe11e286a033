* purtone with the tank stopped by VREF stepped to VBD while enabled, then VREF restored, with the sequencer
* driving the fine bank
.include spice/purtone.spice
* KLU and device bypass give the same figures here within 0.2% in two thirds of the time
.option klu bypass=1
* EN is low at time zero; without this start KLU's gmin stepping can end with the internal enable halfway
.nodeset v(xdut.eni)=0 v(xdut.enb)={vdd}
.param code=8 ftrim=15 ssc=1 vref_v=1.355 vbd_v=1.1 stop_ns=160 return_ns=370 end_ns=560

xdut vdd 0 en trim0 trim1 trim2 trim3 vref vbd ibias clk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ clkdiv noclk purtone

* supply and pins, through real source impedances
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.2
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 50
vc0 c0src 0 {vdd*(code-2*floor(code/2))}
rc0 c0src trim0 50
vc1 c1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rc1 c1src trim1 50
vc2 c2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rc2 c2src trim2 50
vc3 c3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rc3 c3src trim3 50
vrefsrc vrefs 0 pwl(0 {vref_v} {stop_ns*1n} {vref_v} {stop_ns*1n+1n} {vbd_v} {return_ns*1n} {vbd_v} {return_ns*1n+1n} {vref_v})
rref vrefs vref 1k
vbdsrc vbds 0 {vbd_v}
rbd vbds vbd 1k
ibias ibias 0 10u
cclk clk 0 50f
cdiv clkdiv 0 25f
cnoclk noclk 0 5f

* sequencer, as in the sscstep bench: its RTL through d_cosim, SSC 1, one step each 6 CLKDIV clocks, READY after 8
.model level adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trimseq_cosim.vvp"]
vf0 ftrim0 0 {vdd*(ftrim-2*floor(ftrim/2))}
vf1 ftrim1 0 {vdd*(floor(ftrim/2)-2*floor(ftrim/4))}
vf2 ftrim2 0 {vdd*(floor(ftrim/4)-2*floor(ftrim/8))}
vf3 ftrim3 0 {vdd*(floor(ftrim/8)-2*floor(ftrim/16))}
vs0 ssc0 0 {vdd*(ssc-2*floor(ssc/2))}
vs1 ssc1 0 {vdd*(floor(ssc/2)-2*floor(ssc/4))}
ain [clkdiv en noclk ftrim3 ftrim2 ftrim1 ftrim0 ssc1 ssc0] [dclkdiv den dnoclk df3 df2 df1 df0 ds1 ds0] level
aseq [dclkdiv den dnoclk df3 df2 df1 df0 ds1 ds0]
+ [dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dready] sequencer
aout [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 dt21 dt22 dt23 dt24 dt25 dt26 dt27 dt28 dt29 dready]
+ [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 ready] drive
cready ready 0 5f

* stand-in for device noise, as in the startup bench, kept while the tank is stopped
inoise xdut.lp xdut.ln dc 0 trrandom(2 50p 0 0.81u 0)

.csparam tend={end_ns*1e-9}

.control
save v(xdut.lp) v(xdut.ln) v(clk) v(clkdiv) v(noclk) v(xdut.run) v(xdut.vctrl) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29)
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
wrdata tankstop.dat vd clk clkdiv noclk run vctrl v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29)
.endc
.end
