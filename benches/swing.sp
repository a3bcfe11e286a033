swing detector: tank swing ramped up and down, the swings at which the clock is released and held

.param freq=2.0g rate=2.5e6

xdut vddsw 0 en lp ln pbias run swing
xbias vdd 0 en eni enb ibias nbias pbias ipre vplate 0 0 0 0 bias
vsup vdd 0 {vdd}
* the detector on its own supply, so its current stays apart from the bias block's
vsw vddsw 0 {vdd}
ibias ibias 0 10u
crun run 0 20f

* differential peak swing rising at 2.5 mV/ns from 10 ns to 0.5 V and falling back to zero, then a decay
* from 0.6 V at 10 mV/ns, as fast as the tank decays when VREF falls to VBD
bswing amp 0 v = pwl(time, 0, 0, 10n, 0, 210n, 0.5, 410n, 0, 420n, 0, 421n, 0.6, 450n, 0.6, 510n, 0, 600n, 0)
blp lpsource 0 v = {vdd} + 0.5*v(amp)*sin(6.2831853*{freq}*time)
bln lnsource 0 v = {vdd} - 0.5*v(amp)*sin(6.2831853*{freq}*time)
rlp lpsource lp 125
rln lnsource ln 125

ven ensource 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensource en 50

.control
save v(vdd) v(run) v(amp) i(vsw)
tran 10p 560n 0 10p
let half = v(vdd)[0]/2
meas tran disabled max v(run) from=1n to=4.5n
meas tran release find v(amp) when v(run)=$&half rise=1
meas tran hold find v(amp) when v(run)=$&half fall=1
meas tran hold_fast find v(amp) when v(run)=$&half fall=2
meas tran stopped max v(run) from=520n to=560n
meas tran running avg i(vsw) from=190n to=230n
meas tran resting avg i(vsw) from=520n to=560n
let idd_running_ua = -1e6*running
let idd_stopped_ua = -1e6*resting
let swing_release_v = release
echo "swing_release_v = $&swing_release_v"
let swing_hold_v = hold
echo "swing_hold_v = $&swing_hold_v"
let swing_hold_fast_v = hold_fast
echo "swing_hold_fast_v = $&swing_hold_fast_v"
let run_disabled_v = disabled
echo "run_disabled_v = $&run_disabled_v"
let run_stopped_max_v = stopped
echo "run_stopped_max_v = $&run_stopped_max_v"
echo "idd_running_ua = $&idd_running_ua"
echo "idd_stopped_ua = $&idd_stopped_ua"
.endc
.end
