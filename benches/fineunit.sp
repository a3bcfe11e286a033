* one fine bank unit on and one off at 2 GHz with their plate paths and the plate bias, the gate input with the unit off and on, and the whole bank off and on
.include spice/fine.spice
xon onp onn ton vpunit vdd 0 fine_unit
xoff offp offn toff vpunit vdd 0 fine_unit
xgate vdd vdd tin vpunit vdd 0 fine_unit
xgateon vdd vdd tinon vpunit vdd 0 fine_unit
xbankoff vddoff 0 bop bon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vpoff fine
xbankon vddon 0 vdd vdd ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton ton vpon fine
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias

vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias ibias 0 10u
vton tonsrc 0 {vdd}
rton tonsrc ton 50
vtoff toffsrc 0 0
rtoff toffsrc toff 50
vtin tinsrc 0 dc 0 ac 1
rtin tinsrc tin 50
vtinon tinonsrc 0 dc {vdd} ac 1
rtinon tinonsrc tinon 50

* the banks' own supplies and plate bias, for their currents
vsupoff vddoff 0 {vdd}
vsupon vddon 0 {vdd}
vpunit vplate vpunit 0
vpoff vplate vpoff 0
vpon vplate vpon 0

* differential drive about VDD, as the tank nodes sit
vonp onp vdd dc 0 ac 0.5
vonn onn vdd dc 0 ac -0.5
voffp offp vdd dc 0 ac 0.5
voffn offn vdd dc 0 ac -0.5
vbop bop vdd dc 0 ac 0.5
vbon bon vdd dc 0 ac -0.5

.control
op
let vplate_v = v(vplate)
let idd_off_na = -1e9 * i(vsupoff)
let idd_on_na = -1e9 * i(vsupon)
let iplate_off_na = 1e9 * i(vpoff)
let iplate_on_na = 1e9 * i(vpon)
echo "vplate_v = $&vplate_v"
echo "idd_off_na = $&idd_off_na"
echo "idd_on_na = $&idd_on_na"
echo "iplate_off_na = $&iplate_off_na"
echo "iplate_on_na = $&iplate_on_na"
ac lin 1 2g 2g
let w = 2 * pi * 2g
let yon = -i(vonp)
let yoff = -i(voffp)
let con_ff = 1e15 * imag(yon) / w
let coff_ff = 1e15 * imag(yoff) / w
let net_ff = con_ff - coff_ff
let off_pct = 100 * coff_ff / con_ff
let qon = imag(yon) / real(yon)
let qoff = imag(yoff) / real(yoff)
let cbank_off_ff = 1e15 * imag(-i(vbop)) / w
let tin_ff = 1e15 * imag(-i(vtin)) / w
let tin_on_ff = 1e15 * imag(-i(vtinon)) / w
echo "con_ff = $&con_ff"
echo "coff_ff = $&coff_ff"
echo "net_ff = $&net_ff"
echo "off_pct = $&off_pct"
echo "qon = $&qon"
echo "qoff = $&qoff"
echo "cbank_off_ff = $&cbank_off_ff"
echo "tin_ff = $&tin_ff"
echo "tin_on_ff = $&tin_on_ff"
.endc
.end
