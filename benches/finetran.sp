* one fine bank unit turned on and off while the tank nodes swing at 2 GHz
.include spice/fine.spice
.param ton=3n toff=10n amp=0.3

xunit lp ln t vplate vdd 0 fine_unit
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias ibias 0 10u

* tank nodes, each 0.3 V peak about VDD in antiphase
vlp lp 0 sin({vdd} {amp} 2g)
vln ln 0 sin({vdd} {-amp} 2g)

* unit gate from a flip-flop: on at ton, off one sequencer step later
vt tsrc 0 pwl(0 0 {ton} 0 {ton+100p} {vdd} {toff} {vdd} {toff+100p} 0)
rt tsrc t 50

.control
save v(lp) v(ln) i(vlp) i(vln) v(xunit.pa) v(xunit.pb) v(vplate) i(vt)
tran 5p 40n 0 5p
let vd = v(lp) - v(ln)
let id = (i(vln) - i(vlp)) / 2
let cm = (v(xunit.pa) + v(xunit.pb)) / 2
let vplate = v(vplate)
* charge drawn from T over the rising edge, as a capacitance
let idrive = -i(vt)
meas tran t_charge integ idrive from=2.9n to=5n
let t_load_ff = 1e15 * t_charge / @vsup[dc]
echo "t_load_ff = $&t_load_ff"
set wr_singlescale
set wr_vecnames
wrdata finetran.dat vd id cm vplate
.endc
.end
