* wake of the follower from power-down with a fixed code and no aggressor
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

vsig sig 0 pwl(0 0 0.5u {vdd-0.2})
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

* enable at 3 us, after 2.5 us in power-down with the supplies up
ven en_pin 0 pwl(0 0 3u 0 3.001u {vddl})
xben en en_pin vddl 0 sg13g2_buf_2
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=@code@
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.control
save v(out) v(en)
* 3.6 us after enable, of which the last 0.5 us gives the final value. the step
* is held to 2 ns, near the model deck's 1 ns; 10 ns moved this run by 1.6%
tran 10n 6.6u 0 2n uic
wrdata wake_transistors_@code@.txt v(out) v(en)
shell sh @root@/benches/lib/cpu_time.sh
.endc
