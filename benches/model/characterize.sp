* offset against code, half-step cell, divider, slew rates and swing of the
* whole analog from one transient

* the supplies ramp up only in the power-up transient of the control section
vdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
vl vddl 0 dc {vddl} pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* VDD/2 until 9 us, steps between 0.5 V and VDD-0.5 V, then either rail, then
* 50 mV steps at VDD/2, near the top and near the bottom
vsig sig 0 pwl(0 {vdd/2} 9u {vdd/2} 9.001u 0.5 11u 0.5 11.001u {vdd-0.5}
+ 13u {vdd-0.5} 13.001u 0.5 15u 0.5 15.001u 0 17u 0 17.001u {vdd}
+ 19u {vdd} 19.001u {vdd/2-0.025} 20u {vdd/2-0.025} 20.001u {vdd/2+0.025}
+ 21u {vdd/2+0.025} 21.001u {vdd-0.25} 22u {vdd-0.25} 22.001u {vdd-0.2}
+ 23u {vdd-0.2} 23.001u 0.25 24u 0.25 24.001u 0.2)
rsig sig in 1k
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

* code 32, 0, 63, then 32 with the half-step cell and the divider on
vc5 l5 0 pwl(0 {vddl} 2u {vddl} 2.001u 0 4u 0 4.001u {vddl})
vc0 l0 0 pwl(0 0 4u 0 4.001u {vddl} 6u {vddl} 6.001u 0)
vcal lcal 0 pwl(0 0 6u 0 6.001u {vddl} 9u {vddl} 9.001u 0)
xb0 code0 l0 vddl 0 sg13g2_buf_2
xb1 code1 l0 vddl 0 sg13g2_buf_2
xb2 code2 l0 vddl 0 sg13g2_buf_2
xb3 code3 l0 vddl 0 sg13g2_buf_2
xb4 code4 l0 vddl 0 sg13g2_buf_2
xb5 code5 l5 vddl 0 sg13g2_buf_2
xbs sel_cal lcal vddl 0 sg13g2_buf_2
xbd div_en lcal vddl 0 sg13g2_buf_2
ven en 0 {vddl}
vfb fb_open 0 0
vstb strobe 0 0
.csparam supply={vdd}
.csparam logic_supply={vddl}

.control
save v(in) v(out) v(xdut.mid)
* The direct operating point does not converge at reltol 1e-4 from the solver's
* own start (the bias loops and the vok comparator). Newton starts from the end
* of a power-up with enable high, whose start-up needs steps of a few ns at
* ss_cold. Where that fails, a transient with the supplies ramped in 3 us takes
* over, so the supplies are held at their final values from here on.
tran 2n 8u uic
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vl[pwl] = [ 0 $&logic_supply 1 $&logic_supply ]
optran 1 1 0 2n 8u 3u

tran 10n 25u
let error = v(out) - v(in)
let error_mid = v(out) - v(xdut.mid)
meas tran offset_32 avg error from=1.5u to=2u
meas tran offset_0 avg error from=3.5u to=4u
meas tran offset_63 avg error from=5.5u to=6u
meas tran offset_cal avg error_mid from=8.5u to=9u
let step_mv = (offset_63 - offset_0) / 63 * 1e3
let offset_mid_mv = offset_32 * 1e3
let half_step_mv = (offset_cal - offset_32) * 1e3
echo "offset_mid_mv = $&offset_mid_mv"
echo "step_mv = $&step_mv"
echo "half_step_mv = $&half_step_mv"

* divider from the level it held to VDD/2
meas tran mid_start find v(xdut.mid) at=6u
meas tran mid_end find v(xdut.mid) at=8.9u
let mid_20 = mid_start + 0.2 * (mid_end - mid_start)
let mid_80 = mid_start + 0.8 * (mid_end - mid_start)
meas tran t_mid_20 when v(xdut.mid)=mid_20 rise=1 td=6u
meas tran t_mid_80 when v(xdut.mid)=mid_80 rise=1 td=6u
let tau_mid_us = (t_mid_80 - t_mid_20) / ln(4) * 1e6
echo "tau_mid_us = $&tau_mid_us"

* slew rates between 20 and 80 percent of the step
let low_level = 0.5 + 0.2 * (supply - 1)
let high_level = 0.5 + 0.8 * (supply - 1)
meas tran t_up_20 when v(out)=low_level rise=1 td=11u
meas tran t_up_80 when v(out)=high_level rise=1 td=11u
meas tran t_down_80 when v(out)=high_level fall=1 td=13u
meas tran t_down_20 when v(out)=low_level fall=1 td=13u
let slew_up_v_per_us = (high_level - low_level) / (t_up_80 - t_up_20) * 1e-6
let slew_down_v_per_us = (high_level - low_level) / (t_down_20 - t_down_80) * 1e-6
echo "slew_up_v_per_us = $&slew_up_v_per_us"
echo "slew_down_v_per_us = $&slew_down_v_per_us"

* swing into the load with the input at either rail
meas tran out_low avg v(out) from=16.5u to=17u
meas tran out_high avg v(out) from=18.5u to=19u
let swing_low_mv = out_low * 1e3
let swing_high_mv = (supply - out_high) * 1e3
echo "swing_low_mv = $&swing_low_mv"
echo "swing_high_mv = $&swing_high_mv"
* small-step rise times, whose ratio scales the unity-gain frequency near the rails
let mid_10 = supply/2 - 0.02
let mid_90 = supply/2 + 0.02
let top_10 = supply - 0.245
let top_90 = supply - 0.205
meas tran t_mid_10 when v(out)=mid_10 rise=1 td=20u
meas tran t_mid_90 when v(out)=mid_90 rise=1 td=20u
meas tran t_top_10 when v(out)=top_10 rise=1 td=22u
meas tran t_top_90 when v(out)=top_90 rise=1 td=22u
meas tran t_bottom_90 when v(out)=0.245 fall=1 td=24u
meas tran t_bottom_10 when v(out)=0.205 fall=1 td=24u
let rise_mid_ns = (t_mid_90 - t_mid_10) * 1e9
let rise_top_ns = (t_top_90 - t_top_10) * 1e9
let rise_bottom_ns = (t_bottom_10 - t_bottom_90) * 1e9
echo "rise_mid_ns = $&rise_mid_ns"
echo "rise_top_ns = $&rise_top_ns"
echo "rise_bottom_ns = $&rise_bottom_ns"
shell sh @root@/benches/lib/cpu_time.sh
.endc
