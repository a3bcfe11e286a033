prescaler division from the squarer's tap, after enable and after power-up

.param freq=2.5g amp=0.25 vstart={vdd} ten=5n trise=100p

xsq vdd 0 en en lp ln clk clktap squarer
xdut vddpre 0 en clktap clkdiv prescaler
cload clk 0 50f
cdiv clkdiv 0 30f

* separate supplies, so the prescaler's own current can be read
vsq vdd 0 pwl(0 {vstart} 20n {vdd})
vpre vddpre 0 pwl(0 {vstart} 20n {vdd})

* tank nodes about the supply, through half the tank resistance
vlp lpsource vdd sin(0 {amp} {freq})
vln lnsource vdd sin(0 {-amp} {freq})
rlp lpsource lp 125
rln lnsource ln 125

ven ensource 0 pwl(0 0 {ten} 0 {ten+trise} {vdd})
ren ensource en 50

.control
save v(lp) v(ln) v(clkdiv) i(vpre)
set wr_singlescale
set wr_vecnames
foreach case 0 1 2
  if $case = 0
    set f = 1.6e9
    set data = prescaler_1g6.dat
    alterparam amp = 0.35
  end
  if $case = 1
    set f = 2.5e9
    set data = prescaler_2g5.dat
    alterparam amp = 0.25
  end

* EN tied to a supply that ramps from zero, with no reset
  if $case = 2
    set f = 2.0e9
    set data = prescaler_powerup.dat
    alterparam amp = 0.3
    alterparam vstart = 0
    alterparam ten = 0
    alterparam trise = 20n
  end
  alterparam freq = $f
  reset
  let step = 1/($f*80)
  tran $&step 200n 0 $&step
  linearize v(lp) v(ln) v(clkdiv) i(vpre)
  let vd = v(lp) - v(ln)
  let clkdiv = v(clkdiv)
  let ipre = -i(vpre)
  wrdata $data vd clkdiv ipre
end
.endc
.end
