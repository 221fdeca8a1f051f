lonvet wake from a long power-down with the input at 0 V and the trim code retained
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

* supplies ramp up from zero with enable low and the run starts there (uic),
* because the direct operating point does not converge at reltol 1e-4; the
* 2.5 us of power-down after the ramp stand in for a long one
vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* input level, 0 V for the row
.param level=0
vsig sig 0 {level}
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

* enabled at 3 us; the record runs 10 us past it and its last 1 us is the final value
ven en_pin 0 pwl(0 0 3u 0 3.001u {vddl})
xben en en_pin vddl 0 sg13g2_buf_2
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.control
save v(out) v(en)
tran 10n 13.01u uic
wrdata wake_low_out.txt v(out) v(en)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
