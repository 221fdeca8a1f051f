* delay from enable until the follower's output leaves the ground, after a
* power-down with the supplies up and the input at VDD/2
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

vsig sig 0 pwl(0 0 0.5u {vdd/2})
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

ven en_pin 0 pwl(0 0 2u 0 2.001u {vddl})
xben en en_pin vddl 0 sg13g2_buf_2
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0
.csparam supply={vdd}

.control
save v(out) v(en) v(vddl)
tran 10n 2.8u uic
let half = v(vddl)[length(v(vddl)) - 1] / 2
let leave_v = 0.1 * supply / 2
meas tran t_enable when v(en)=half rise=1
meas tran t_leave when v(out)=leave_v rise=1 td=2u
let wake_delay_us = (t_leave - t_enable) * 1e6
echo "wake_delay_us = $&wake_delay_us"
echo "leave_v = $&leave_v"
shell sh @root@/benches/lib/cpu_time.sh
.endc
