squarer duty cycle, clock count and supply current, settled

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

ven ensource 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren ensource en 50

.control
save v(clk) v(vdd) i(vdd)
foreach case 0 1 2
  if $case = 0
    set f = 2.46e9
    set a = 0.25
  end
  if $case = 1
    set f = 1.64e9
    set a = 0.35
  end
  if $case = 2
    set f = 2.0e9
    set a = 0.3
  end
  alterparam freq = $f
  alterparam amp = $a
  reset
  let step = 1/($f*80)
  tran $&step 50n 0 $&step
  linearize v(clk) v(vdd) i(vdd)
  let step = 1/($f*80)
  let settle = 30e-9
  let stop = 50e-9
  let full = v(vdd)[0]
  let half = full/2

* duty at half supply, averaged over ten clock cycles
  meas tran rise1 when v(clk)=$&half rise=1 td=$&settle
  meas tran rise11 when v(clk)=$&half rise=11 td=$&settle
  meas tran fall10 when v(clk)=$&half fall=10 td=$&rise1
  let clockperiod = (rise11 - rise1)/10
  let duty = 100*(fall10 - rise1 - 9*clockperiod)/clockperiod

* A clock cycle counts when clk passes 90% of vdd after having been below 10% since the last
* count. The ratio is counted cycles over the tank cycles between the first and the last count.
  let clock = v(clk)
  let timeline = time
  let n = floor(settle/step)
  let last = floor(stop/step) - 1
  let armed = 0
  let count = 0
  let first = 0
  let final = 0
  while n < last
    if clock[n] < 0.1*full
      let armed = 1
    end
    if armed > 0
      if clock[n] > 0.9*full
        let count = count + 1
        let armed = 0
        if count = 1
          let first = timeline[n]
        end
        let final = timeline[n]
      end
    end
    let n = n + 1
  end
  let ratio = (count - 1)/((final - first)*$f)

  if $case = 0
    echo "duty_2g46 = $&duty"
    echo "clk_per_tank_2g46 = $&ratio"
  end
  if $case = 1
    echo "duty_1g64 = $&duty"
    echo "clk_per_tank_1g64 = $&ratio"
  end
  if $case = 2
    let until = settle + floor((stop - settle)*$f)/$f
    meas tran supply avg i(vdd) from=$&settle to=$&until
    let idd = -1000*supply
    echo "duty_2g00 = $&duty"
    echo "clk_per_tank_2g00 = $&ratio"
    echo "idd_ma = $&idd"
  end
end
.endc
.end
