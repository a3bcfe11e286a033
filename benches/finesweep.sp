* tank resonance at every fine code, coarse codes 0 and 15, from small-signal runs
.include spice/fine.spice

xcoil lp ln vdd coil
xbank vdd 0 lp ln trim0 trim1 trim2 trim3 vplate bank
xfine vdd 0 lp ln t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 vplate fine
cwlp lp 0 37f
cwln ln 0 37f
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias ibias 0 10u
iac1 0 lp dc 0 ac 1
iac2 ln 0 dc 0 ac 1

* trim inputs, set by the control section
vc0 trim0 0 0
vc1 trim1 0 0
vc2 trim2 0 0
vc3 trim3 0 0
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
let freq = vector(64)
let rpar = vector(64)

* runs 0 to 30 are fine codes 0 to 30 at coarse code 0, 31 and 32 are coarse codes 1 and 14,
* and 33 to 63 are fine codes 0 to 30 at coarse code 15
let run = 0
while run < 64
  let coarse = 0
  let fine = run
  if run = 31
    let coarse = 1
    let fine = 0
  end
  if run = 32
    let coarse = 14
    let fine = 0
  end
  if run > 32
    let coarse = 15
    let fine = run - 33
  end
  let bit = 0
  while bit < 4
    let level = high * (floor(coarse / 2^bit) - 2 * floor(coarse / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let unit = 0
  while unit < 30
    let level = 0
    if unit < fine
      let level = high
    end
    alter vt$&unit dc = $&level
    let unit = unit + 1
  end

  * resonance where the differential impedance's phase falls through zero
  * Interpolating the phase on this 8 MHz grid moves the crossing by under 5 kHz against a 1 MHz grid.
  * A failed measure leaves -1 in place, which fails the monotonic row below.
  ac lin 201 1.4g 3.0g
  let z = v(lp) - v(ln)
  let phase = cph(z)
  let zm = mag(z)
  let fres = -1
  let rres = -1
  meas ac fres when phase=0 fall=1
  meas ac rres find zm when phase=0 fall=1
  let const.freq[run] = fres
  let const.rpar[run] = rres
  destroy
  let run = run + 1
end

let f0 = freq[0,30]
let f15 = freq[33,63]
let f_c0_ghz = f0[0] / 1e9
let f_c15_ghz = f15[0] / 1e9
let lsb_c0_mhz = (freq[0] - freq[31]) / 1e6
let lsb_c15_mhz = (freq[32] - freq[33]) / 1e6
let span_lsb_c0 = (f0[0] - f0[15]) / (freq[0] - freq[31])
let span_lsb_c15 = (f15[0] - f15[15]) / (freq[32] - freq[33])
let drop_min_c0_mhz = vecmin(f0[0,29] - f0[1,30]) / 1e6
let drop_min_c15_mhz = vecmin(f15[0,29] - f15[1,30]) / 1e6
let drop_min_mhz = min(min(drop_min_c0_mhz, drop_min_c15_mhz), vecmin(freq) / 1e6)
let drop_max_c0_mhz = vecmax(f0[0,29] - f0[1,30]) / 1e6
let drop_max_c15_mhz = vecmax(f15[0,29] - f15[1,30]) / 1e6
let depth_c0_mhz = (f0[15] - f0[30]) / 1e6
let depth_c15_mhz = (f15[15] - f15[30]) / 1e6
let rp_c0_off_ohm = rpar[0]
let rp_c0_on_ohm = rpar[30]
let rp_c15_off_ohm = rpar[33]
let rp_c15_on_ohm = rpar[63]
echo "f_c0_ghz = $&f_c0_ghz"
echo "f_c15_ghz = $&f_c15_ghz"
echo "lsb_c0_mhz = $&lsb_c0_mhz"
echo "lsb_c15_mhz = $&lsb_c15_mhz"
echo "span_lsb_c0 = $&span_lsb_c0"
echo "span_lsb_c15 = $&span_lsb_c15"
echo "drop_min_c0_mhz = $&drop_min_c0_mhz"
echo "drop_min_c15_mhz = $&drop_min_c15_mhz"
echo "drop_min_mhz = $&drop_min_mhz"
echo "drop_max_c0_mhz = $&drop_max_c0_mhz"
echo "drop_max_c15_mhz = $&drop_max_c15_mhz"
echo "depth_c0_mhz = $&depth_c0_mhz"
echo "depth_c15_mhz = $&depth_c15_mhz"
echo "rp_c0_off_ohm = $&rp_c0_off_ohm"
echo "rp_c0_on_ohm = $&rp_c0_on_ohm"
echo "rp_c15_off_ohm = $&rp_c15_off_ohm"
echo "rp_c15_on_ohm = $&rp_c15_on_ohm"
.endc
.end
