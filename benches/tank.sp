* tank impedance at one trim code: coil, coarse bank, fine bank off and the top cell's wire loads
.param code=0
xcoil lp ln vdd coil
xbank vdd 0 lp ln trim0 trim1 trim2 trim3 vplate bank
xfine vdd 0 lp ln
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vplate fine
cwlp lp 0 37f
cwln ln 0 37f

vsup vdd 0 {vdd}
xplate vplate vplate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.2
iplate vplate 0 10u
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
iac1 0 lp dc 0 ac 1
iac2 ln 0 dc 0 ac 1

.control
ac lin 1601 1.4g 3.0g
let z = mag(v(lp) - v(ln))
meas ac rp_ohm max z
meas ac fpk max_at z
let f_ghz = fpk / 1e9
let cdiff_pf = 1e12 / ((2 * pi * fpk)^2 * 2n)
echo "f_ghz = $&f_ghz"
echo "cdiff_pf = $&cdiff_pf"
.endc
.end
