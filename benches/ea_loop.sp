erramp loop gain in unity-gain feedback and enable transient

vdd vdd 0 {vdd}
ibias ibias 0 10u
ven enx 0 {vdd}
ren enx en 50
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

* OUT drives INN through the probe vinj, and INP sits at the preset level, so OUT settles at the
* VCTRL that the preset unit gives
xdut vdd 0 en enb inp inn out pbias ibias erramp
vinj inn out dc 0 ac 1
xop vop vop vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iop vop 0 20u
rinp vop inp 1k

* tail control input as load
xtail vdd 0 en enb out tail ipre tail
rtail vdd tail 100

* enable copy: EN rises at 20 ns with the hold node at VSS, then INP steps above INN at 1 us
vsen senx 0 pwl(0 0 20n 0 20.1n {vdd})
rsen senx sen 50
xsbias vdd 0 sen seni senb sibias snbias spbias sipre svplate 0 0 0 0 bias
isbias sibias 0 10u
xsdut vdd 0 sen senb sinp sinn sout spbias sibias erramp
vsinp sinpx 0 pwl(0 0 1u 0 1.001u 0.9)
rsinp sinpx sinp 1k
vsinn sinnx 0 0.7
rsinn sinnx sinn 1k
xstail vdd 0 sen senb sout stail sipre tail
rstail vdd stail 100

.control
save v(out) v(inn) v(sout) v(xsdut.x) v(xdut.x)
op
let xop = v(xdut.x)
let vout = v(out)
echo "x_op_v = $&xop"
echo "out_op_v = $&vout"

* loop broken at vinj: the return ratio is -v(out)/v(inn)
ac dec 40 1k 1g
let t = -v(out)/v(inn)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* margins left if the rest of the loop adds a gain of 2 or 3, amplifier poles only
meas ac ugf2 when tdb=-6.02 fall=1
meas ac ph2 find tph at=ugf2
meas ac ugf3 when tdb=-9.54 fall=1
meas ac ph3 find tph at=ugf3
let pm_x2_deg = 180 + ph2
let pm_x3_deg = 180 + ph3
let f_x3_mhz = ugf3/1e6
echo "pm_x2_deg = $&pm_x2_deg"
echo "pm_x3_deg = $&pm_x3_deg"
echo "f_x3_mhz = $&f_x3_mhz"

tran 0.5n 2u
meas tran out_preset find v(sout) at=19n
meas tran x_preset find v(xsdut.x) at=19n
meas tran out_5ns find v(sout) at=25n
meas tran out_dip min v(sout) from=20n to=35n
meas tran out_peak max v(sout) from=20n to=35n
meas tran out_min min v(sout) from=20n to=1u
meas tran out_max max v(sout) from=1u to=2u
let first_move_mv = (out_5ns - out_preset)*1e3
let dip_mv = (out_dip - out_preset)*1e3
let peak_mv = (out_peak - out_preset)*1e3
meas tran tfall1 when v(sout)=out_preset-0.1 fall=1
meas tran tfall2 when v(sout)=out_preset-0.3 fall=1
let slew_v_us = 0.2/(tfall2 - tfall1)/1e6
echo "out_preset_v = $&out_preset"
echo "x_preset_v = $&x_preset"
echo "first_move_mv = $&first_move_mv"
echo "dip_15ns_mv = $&dip_mv"
echo "peak_15ns_mv = $&peak_mv"
echo "slew_v_us = $&slew_v_us"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
.endc
.end
