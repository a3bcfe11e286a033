* one bank unit on and off at 2 GHz, with its plate resistors
.include spice/bank.spice
xon onp onn paon pbon gon vdd vplate vdd 0 bank_unit
xoff offp offn paoff pboff 0 vdd vplate vdd 0 bank_unit
xra paon vplate 0 sky130_fd_pr__res_high_po W=0.35 L=200
xrb pbon vplate 0 sky130_fd_pr__res_high_po W=0.35 L=200
xrc paoff vplate 0 sky130_fd_pr__res_high_po W=0.35 L=200
xrd pboff vplate 0 sky130_fd_pr__res_high_po W=0.35 L=200

vsup vdd 0 {vdd}
vgate gon 0 {vdd}
vplate vplate 0 {vdd-0.65}

* differential drive about VDD, as the tank nodes sit
vonp onp vdd dc 0 ac 0.5
vonn onn vdd dc 0 ac -0.5
voffp offp vdd dc 0 ac 0.5
voffn offn vdd dc 0 ac -0.5

.control
ac lin 1 2g 2g
let yon = -i(vonp)
let yoff = -i(voffp)
let w = 2 * pi * 2g
let con_ff = 1e15 * imag(yon) / w
let qon = imag(yon) / real(yon)
let coff_ff = 1e15 * imag(yoff) / w
let off_pct = 100 * coff_ff / con_ff
echo "con_ff = $&con_ff"
echo "qon = $&qon"
echo "coff_ff = $&coff_ff"
echo "off_pct = $&off_pct"
.endc
.end
