lonvet power-down current, the whole supply current with the load connected
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.option method=gear reltol=1e-4 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

vsig sig 0 dc {vdd/2}
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

* code at full scale, so every trim cell gate is high
ven en 0 0
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=63
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.control
save i(vdd) v(out)
tran 10n 20u uic
let supply_current = -i(vdd)
meas tran i_supply avg supply_current from=15u to=20u
meas tran out_pd avg v(out) from=15u to=20u
let ipd_ua = i_supply * 1e6
let out_pd_mv = out_pd * 1e3
echo "ipd_ua = $&ipd_ua"
echo "out_pd_mv = $&out_pd_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
