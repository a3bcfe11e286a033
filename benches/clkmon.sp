clock monitor with CLKDIV running at both ends of its range, then stopped, and with the bias current lost while CLKDIV runs

.param per=9.09n count=66 stophigh=0 lost=0

xdut vddmon 0 eni clkdiv noclk pbias clkmon
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias
vsup vdd 0 {vdd}
vmon vddmon 0 {vdd}
* IBIAS stops at 400 ns in the last run, while CLKDIV still runs
ibias ibias 0 pwl(0 10u 400n 10u 401n {10u*(1-lost)})
cnoclk noclk 0 5f

ven ensource 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensource en 50

* count cycles from 20 ns, then CLKDIV stands low at 110 MHz and high at 155 MHz
vclk clksource 0 pulse({vdd*stophigh} {vdd*(1-stophigh)} 20n 100p 100p {per/2-100p} {per} {count})
rclk clksource clkdiv 50

.control
save v(clkdiv) v(noclk) v(xdut.ramp) i(vmon)
foreach tag 110 155
  if $tag = 155
    alterparam per = 6.45n
    alterparam count = 93
    alterparam stophigh = 1
  end
  reset
  tran 20p 1u 0 20p
  let half = v(vddmon)[0]/2
  meas tran disabled_$tag find v(noclk) at=4n
  meas tran first_$tag when v(clkdiv)=$&half cross=1
  meas tran last_$tag when v(clkdiv)=$&half cross=LAST
  meas tran release_$tag when v(noclk)=$&half fall=1
* running counts from 50 ns after the first edge, when the edges have cleared the ramp from VDD
  let settled = first_$tag + 50n
  let stopped = last_$tag
  meas tran trip_$tag when v(noclk)=$&half rise=1 td=$&stopped
  meas tran running_$tag max v(noclk) from=$&settled to=$&stopped
  meas tran ramp_$tag max v(xdut.ramp) from=$&settled to=$&stopped
  meas tran supply_$tag avg i(vmon) from=$&settled to=$&stopped
  let noclk_disabled_v = disabled_$tag
  let release_ns = 1e9*(release_$tag - first_$tag)
  let trip_ns = 1e9*(trip_$tag - last_$tag)
  let noclk_running_max_v = running_$tag
  let ramp_running_max_v = ramp_$tag
  let idd_ua = -1e6*supply_$tag
  echo "noclk_disabled_v_$tag = $&noclk_disabled_v"
  echo "release_ns_$tag = $&release_ns"
  echo "noclk_running_max_v_$tag = $&noclk_running_max_v"
  echo "ramp_running_max_v_$tag = $&ramp_running_max_v"
  echo "trip_ns_$tag = $&trip_ns"
  echo "idd_ua_$tag = $&idd_ua"
end

* CLKDIV at 110 MHz past the end of the run, IBIAS lost at 400 ns
alterparam per = 9.09n
alterparam count = 200
alterparam stophigh = 0
alterparam lost = 1
reset
tran 20p 600n 0 20p
let half = v(vddmon)[0]/2
meas tran lost_running max v(noclk) from=100n to=400n
meas tran lost_trip when v(noclk)=$&half rise=1 td=400n
let noclk_running_max_v_lost = lost_running
let lost_ns = 1e9*(lost_trip - 400n)
echo "noclk_running_max_v_lost = $&noclk_running_max_v_lost"
echo "lost_ns = $&lost_ns"
.endc
.end
