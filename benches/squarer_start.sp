squarer start-up at the highest tank frequency and lowest amplitude

.param freq=2.46g amp=0.25

xdut vdd 0 en en lp ln clk clktap squarer
vdd vdd 0 {vdd}
cload clk 0 50f

* the tap drives the prescaler, on its own supply so the squarer's current stays apart
xpre vddpre 0 en clktap clkdiv prescaler
vpre vddpre 0 {vdd}
cdiv clkdiv 0 30f

* tank nodes through half the tank resistance
vlp lpsource 0 sin({vdd} {amp} {freq})
vln lnsource 0 sin({vdd} {-amp} {freq})
rlp lpsource lp 125
rln lnsource ln 125

ven ensource 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensource en 50

.control
save v(clk) v(vdd) i(vdd)
let period = 1/2.46e9
let samples = 80
let step = period/samples
tran $&step 250n 0 $&step
linearize v(clk) v(vdd) i(vdd)

* disabled state before en rises
meas tran offsupply avg i(vdd) from=1n to=4.5n
meas tran offclock max v(clk) from=1n to=4.5n
let idd_off = -1e6*offsupply
echo "idd_off_ua = $&idd_off"
echo "clk_off_v = $&offclock"

* Each tank period after en rises is one window; a window fails unless clk goes below 10% and
* above 90% of vdd in it. start_ns is the end of the last failing window, from en rise.
let period = 1/2.46e9
let samples = 80
let step = period/samples
let full = v(vdd)[0]
let clock = v(clk)
let windows = floor((250e-9 - 5e-9)/period) - 1
let first = floor(5e-9/step)
let lastfail = 0
let k = 0
while k < windows
  let lo = first + k*samples
  let hi = lo + samples - 1
  let segment = clock[lo,hi]
  if vecmax(segment) < 0.9*full
    let lastfail = k + 1
  end
  if vecmin(segment) > 0.1*full
    let lastfail = k + 1
  end
  let k = k + 1
end
let start = lastfail*period*1e9
echo "start_ns = $&start"
let good = windows - lastfail
echo "good_windows_after = $&good"
.endc
.end
