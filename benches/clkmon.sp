clock monitor with CLKDIV running at both ends of its range, then stopped

.param per=9.09n count=66 stophigh=0

xdut vddmon 0 en clkdiv noclk pbias clkmon
xbias vdd 0 en enb ibias nbias pbias ipre vplate 0 0 0 0 bias
vsup vdd 0 {vdd}
vmon vddmon 0 {vdd}
ibias ibias 0 10u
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
.endc
.end
