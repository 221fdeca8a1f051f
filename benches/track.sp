lonvet tracking error from 0.2 V to VDD-0.2 V less the error at VDD/2
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice

* the supplies ramp up only in the power-up transient of the control section
vdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
vl vddl 0 dc {vddl} pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* input at 0.2 V until 10 us, then a 1 ms ramp to VDD-0.2 V, slow enough that
* the follower's lag stays near 0.1 mV where its bandwidth is lowest
vsig sig 0 pwl(0 0.2 10u 0.2 1010u {vdd-0.2})
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

ven en 0 {vddl}
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0
.csparam supply={vdd}
.csparam logic_supply={vddl}

.control
save v(in) v(out)

* The direct operating point does not converge at reltol 1e-4 from the solver's
* own start (the bias loops and the vok comparator). Newton starts from the end
* of a power-up with enable high, whose start-up needs steps of a few ns at
* ss_cold. Where that fails, a transient with the supplies ramped in 3 us takes
* over, so the supplies are held at their final values from here on.
tran 2n 8u uic
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vl[pwl] = [ 0 $&logic_supply 1 $&logic_supply ]
optran 1 1 0 2n 8u 3u
op
tran 1u 1010u 10u
let error = v(out) - v(in)
let centre = supply / 2
meas tran error_mid find error when v(in)=centre
let deviation = abs(error - error_mid)
meas tran worst max deviation from=10u to=1010u
wrdata track_error.txt v(in) error
let error_mv = worst * 1e3
let error_mid_mv = error_mid * 1e3
echo "error_mv = $&error_mv"
echo "error_mid_mv = $&error_mid_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
