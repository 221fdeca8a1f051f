lonvet dc output shift when the aggressor turns on
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vg vddg 0 1.2
xret agnd bench_ground_return
xsub agnd sub bench_substrate

* aggressor off until 2.5 us, then on for 0.6 us
vagg drive 0 pulse(0 1.2 2.5u 100p 100p 2.4n 5n)
xagg drive vddg agnd bench_aggressor

vsig sig 0 dc {vdd/2}
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

ven en 0 pwl(0 0 0.6u 0 0.601u {vddl})
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.csparam supply={vdd}

.control
save v(out) v(agnd) v(sub)
tran 10n 3.1u uic

* the levels are taken from out less VDD/2, because a measured level keeps six digits
let deviation = v(out) - supply/2
meas tran level_off avg deviation from=2u to=2.5u
meas tran level_on avg deviation from=2.8u to=3.1u
meas tran level_early avg deviation from=2.6u to=2.8u
meas tran out_max max v(out) from=2.8u to=3.1u
meas tran out_min min v(out) from=2.8u to=3.1u
meas tran sub_max max v(sub) from=2.8u to=3.1u
meas tran sub_min min v(sub) from=2.8u to=3.1u
meas tran agnd_max max v(agnd) from=2.5u to=3.1u
meas tran agnd_min min v(agnd) from=2.5u to=3.1u
let shift_mv = abs(level_on - level_off) * 1e3
let shift_early_mv = abs(level_early - level_off) * 1e3
let out_ripple_mv = (out_max - out_min) * 1e3
let sub_ripple_mv = (sub_max - sub_min) * 1e3
let agnd_peak_mv = max(abs(agnd_max), abs(agnd_min)) * 1e3
echo "shift_mv = $&shift_mv"
echo "shift_early_mv = $&shift_early_mv"
echo "out_ripple_mv = $&out_ripple_mv"
echo "sub_ripple_mv = $&sub_ripple_mv"
echo "agnd_peak_mv = $&agnd_peak_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
