lonvet bias start-up after enable and after a 10 us supply ramp with enable high
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.option method=gear reltol=1e-4 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd})
vramp vdd2 0 pwl(0 0 10u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* enable step after a long power-down
vsig sig 0 dc {vdd/2}
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load
ven en 0 pwl(0 0 1u 0 1.001u {vddl})

* supply ramp with enable high
bsig2 sig2 0 v = v(vdd2)/2
rsig2 sig2 in2 1k
xdut2 vdd2 0 sub vddl in2 out2 out2 vddl code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec2 vok2 lonvet_analog
xload2 out2 0 bench_load

xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.csparam logic_supply={vddl}

* replicas of the bias diode read the bias current off vbn
ecopy gate 0 xdut.vbn 0 1
xreplica drain gate 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
vreplica drain 0 1
ecopy2 gate2 0 xdut2.vbn 0 1
xreplica2 drain2 gate2 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
vreplica2 drain2 0 1

.control
save i(vreplica) i(vreplica2) v(vok) v(vok2)
tran 2n 14u uic
let half = logic_supply/2
let bias = i(vreplica)
let bias2 = i(vreplica2)
meas tran final avg bias from=13.5u to=14u

* both instances sit at the same supply after the ramp, so the ramped one is held to
* the enabled one's final bias; a bias that never starts stays outside to the end
let miss = abs(bias/final - 1)
let miss2 = abs(bias2/final - 1)
let late = time * (miss gt 0.05)
let late2 = time * (miss2 gt 0.05)
meas tran t_enable max late from=1u to=14u
meas tran t_ramp max late2 from=10u to=14u
meas tran vok_enable find v(vok) at=14u
meas tran vok_ramp find v(vok2) at=14u
let start_enable_us = (t_enable - 1u) * 1e6
let start_ramp_us = max(t_ramp - 10u, 0) * 1e6
let start_us = max(start_enable_us, start_ramp_us)
let vok_high = (vok_enable gt half) * (vok_ramp gt half)
let bias_ua = abs(final) * 1e6
echo "start_enable_us = $&start_enable_us"
echo "start_ramp_us = $&start_ramp_us"
echo "start_us = $&start_us"
echo "vok_high = $&vok_high"
echo "bias_ua = $&bias_ua"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
