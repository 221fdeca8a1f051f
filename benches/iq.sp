lonvet quiescent current in the follower state, load current removed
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
vload out load 0
xload load 0 bench_load

ven en 0 pwl(0 0 1u 0 1.001u {vddl})
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.control
save i(vdd) i(vload)
tran 2n 6u uic
let supply_current = -i(vdd)
meas tran i_supply avg supply_current from=5u to=6u
meas tran i_load avg i(vload) from=5u to=6u
let iq_ma = (i_supply - i_load) * 1e3
let load_ma = i_load * 1e3
echo "iq_ma = $&iq_ma"
echo "load_ma = $&load_ma"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
