* tank resonance at every fine code at one coarse code, from small-signal runs
.include spice/fine.spice
.param coarse=8

xcoil lp ln vdd coil
xbank vdd 0 lp ln trim0 trim1 trim2 trim3 vplate bank
xfine vdd 0 lp ln t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 vplate fine
cwlp lp 0 37f
cwln ln 0 37f
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate trim0 trim1 trim2 trim3 bias

vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias ibias 0 10u
iac1 0 lp dc 0 ac 1
iac2 ln 0 dc 0 ac 1

vc0 trim0 0 {vdd*(coarse-2*floor(coarse/2))}
vc1 trim1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc2 trim2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vc3 trim3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}

* fine units, set by the control section
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vt15 t15 0 0
vt16 t16 0 0
vt17 t17 0 0
vt18 t18 0 0
vt19 t19 0 0
vt20 t20 0 0
vt21 t21 0 0
vt22 t22 0 0
vt23 t23 0 0
vt24 t24 0 0
vt25 t25 0 0
vt26 t26 0 0
vt27 t27 0 0
vt28 t28 0 0
vt29 t29 0 0

.control
set curplot = const
let high = @vsup[dc]
let freq = vector(31)

let fine = 0
while fine < 31
  let unit = 0
  while unit < 30
    let level = 0
    if unit < fine
      let level = high
    end
    alter vt$&unit dc = $&level
    let unit = unit + 1
  end

  * resonance where the differential impedance's phase falls through zero, on a 2 MHz grid about code 8's
  * range; a failed measure leaves -1 in place, which the spectrum bench rejects
  ac lin 801 1.4g 3.0g
  let z = v(lp) - v(ln)
  let phase = cph(z)
  let fres = -1
  meas ac fres when phase=0 fall=1
  let const.freq[fine] = fres
  destroy
  let fine = fine + 1
end

let fine = 0
while fine < 31
  let value = freq[fine]
  echo "f_fine$&fine = $&value"
  let fine = fine + 1
end
.endc
.end
