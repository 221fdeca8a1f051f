lonvet calibration from reset, then offset, follow error and supply moves
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.model sar d_cosim simulation="$ROOT/build/cosim/lonvet_sar_cosim.so"
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd} 34u {vdd} 35u 3.6 36.5u 3.6 37.5u 3.0)
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* signal: mid-scale through calibration, then 0.5 V and VDD-0.5 V, then half
* the supply while the supply moves to 3.6 V and to 3.0 V with the code kept
vsig sig 0 pwl(0 {vdd/2} 30.5u {vdd/2} 30.6u 0.5 32.2u 0.5 32.3u {vdd-0.5}
+ 33.9u {vdd-0.5} 34u {vdd/2} 35u 1.8 36.5u 1.8 37.5u 1.5)
rsig sig in 1k

xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

vrst rst_pin 0 pwl(0 0 300n 0 301n {vddl})
ven en_pin 0 pwl(0 0 1u 0 1.001u {vddl})
vcal cal_pin 0 0
xlogic vddl 0 rst_pin en_pin cal_pin dec vok en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe ready bench_logic

.csparam supply={vdd} logic_supply={vddl}

.control
save v(in) v(out) v(xdut.mid) v(ready) v(fb_open) v(div_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10n 39u uic
let half = logic_supply/2
let mid_target = 0.632*supply/2
let error = v(out) - v(in)
let drift = v(out) - v(xdut.mid)
let codev = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / logic_supply

meas tran t_ready when v(ready)=half rise=1
meas tran t_fb1 when v(fb_open)=half rise=1
meas tran t_fb2 when v(fb_open)=half rise=2
meas tran t_div when v(div_en)=half rise=1
meas tran t_mid when v(xdut.mid)=mid_target td=$&t_div rise=1
let pre_to = t_fb1 - 20n
let pre_from = t_fb1 - 220n
let next_to = t_fb2 - 20n
let next_from = t_fb2 - 220n
meas tran follow1 avg drift from=pre_from to=pre_to
meas tran follow2 avg drift from=next_from to=next_to
meas tran err_mid avg error from=30.0u to=30.5u
meas tran err_low avg error from=31.7u to=32.2u
meas tran err_high avg error from=33.4u to=33.9u
meas tran err_up avg error from=36u to=36.5u
meas tran err_down avg error from=38.5u to=39u
meas tran code find codev at=30u

let ready_us = (t_ready - 1u) * 1e6
let offset_pre_mv = abs(follow1) * 1e3
let step_mv = abs(follow2 - follow1) * 1e3 / 16
let range_mv = 31.5 * step_mv
let offset_mv = abs(err_mid) * 1e3
let follow_error_mv = max(max(abs(err_mid), abs(err_low)), abs(err_high)) * 1e3
let mid_tau_us = (t_mid - t_div) * 1e6
let offset_up_mv = abs(err_up) * 1e3
let offset_down_mv = abs(err_down) * 1e3
echo "ready_us = $&ready_us"
echo "offset_mv = $&offset_mv"
echo "offset_pre_mv = $&offset_pre_mv"
echo "follow_error_mv = $&follow_error_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
echo "code = $&code"
echo "mid_tau_us = $&mid_tau_us"
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
wrdata cal_out.txt v(in) v(out) v(xdut.mid) v(ready)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
