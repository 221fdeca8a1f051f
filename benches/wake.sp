lonvet wake from power-down with the trim code retained and the aggressor on
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.model sar d_cosim simulation="$ROOT/build/cosim/lonvet_sar_cosim.so"
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

* supplies ramp up from zero and the run starts there (uic), because the direct
* operating point does not converge at reltol 1e-4
vdd vdd 0 pwl(0 0 0.5u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vg vddg 0 1.2
xret agnd bench_ground_return
xsub agnd sub bench_substrate

* aggressor from 0.1 us before the second enable to 0.8 us after it; the
* measure fails unless it outlasts the settling by 0.2 us, and the quiet rest
* of the record gives the final value
vagg drive 0 pulse(0 1.2 31.4u 100p 100p 2.4n 5n 180)
xagg drive vddg agnd bench_aggressor

* mid-scale through calibration, VDD-0.2 V from power-down on
vsig sig 0 pwl(0 {vdd/2} 29.9u {vdd/2} 30u {vdd-0.2})
rsig sig in 1k

xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

* calibrate, power down at 29.5 us for 2 us, enable again at 31.5 us
vrst rst_pin 0 pwl(0 0 300n 0 301n {vddl})
ven en_pin 0 pwl(0 0 1u 0 1.001u {vddl} 29.5u {vddl} 29.501u 0 31.5u 0 31.501u {vddl})
vcal cal_pin 0 0
xlogic vddl 0 rst_pin en_pin cal_pin dec vok en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe ready bench_logic

.csparam supply={vdd} logic_supply={vddl}

.control
save v(out) v(en) v(ready) v(agnd) v(drive)
tran 10n 35.1u uic
let half = logic_supply/2
meas tran t_ready when v(ready)=half rise=1
let ready_us = (t_ready - 1u) * 1e6
echo "ready_us = $&ready_us"
meas tran agnd_max max v(agnd) from=31.4u to=32.3u
meas tran agnd_min min v(agnd) from=31.4u to=32.3u
let agnd_peak_mv = max(abs(agnd_max), abs(agnd_min)) * 1e3
echo "agnd_peak_mv = $&agnd_peak_mv"
wrdata wake_out.txt v(out) v(en) v(drive)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
