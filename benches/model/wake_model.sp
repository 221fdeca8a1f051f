* wake of the model on the conditions of the transistors' wake

vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})

vsig sig 0 pwl(0 0 0.5u {vdd-0.2})
rsig sig in 1k
ndut vdd 0 vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok agg 0 lonvet
xload out 0 bench_load

ven en_pin 0 pwl(0 0 3u 0 3.001u {vddl})
xben en en_pin vddl 0 sg13g2_buf_2
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=@code@
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0
vagg agg 0 0

.control
pre_osdi @osdi@
save v(out) v(en)
* hold the step to 1 ns, because with 10 ns steps the loop (crossover near
* 40 MHz, second pole near 120 MHz at ff_hot) settled 15% early
tran 10n 6.6u 0 1n uic
wrdata wake_model_@code@.txt v(out) v(en)
.endc
