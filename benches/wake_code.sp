lonvet wake from power-down with the code held at a fixed level
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* mid-scale while first enabled, VDD-0.2 V from power-down on
vsig sig 0 pwl(0 {vdd/2} 3.4u {vdd/2} 3.5u {vdd-0.2})
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

* enabled at 1 us, powered down at 3.5 us for 2 us, enabled again at 5.5 us
ven en_pin 0 pwl(0 0 1u 0 1.001u {vddl} 3.5u {vddl} 3.501u 0 5.5u 0 5.501u {vddl})
xben en en_pin vddl 0 sg13g2_buf_2
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value={code}
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0
.param code=0
.csparam held_code={code}

.control
save v(out) v(en)
tran 10n 9.1u uic
wrdata wake_code_out.txt v(out) v(en)
echo "code = $&held_code"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
