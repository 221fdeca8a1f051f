* dc output shift of the follower at VDD/2 when the aggressor turns on
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vg vddg 0 1.2
xret agnd bench_ground_return
xsub agnd sub bench_substrate

* on from 2.5 us to the end, so the average is taken over 40 periods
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
save v(out)
tran 10n 2.8u uic
let deviation = v(out) - supply/2
meas tran level_off avg deviation from=2.1u to=2.5u
meas tran level_on avg deviation from=2.6u to=2.8u
let shift_aggressor_uv = (level_on - level_off) * 1e6
echo "shift_aggressor_uv = $&shift_aggressor_uv"
shell sh @root@/benches/lib/cpu_time.sh
.endc
