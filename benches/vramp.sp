lonvet calibration through a 10 us supply ramp with enable high
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice
.model sar d_cosim simulation="$ROOT/build/cosim/lonvet_sar_cosim.so"
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 klu

vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

vsig sig 0 pwl(0 0 1u 0 11u {vdd/2})
rsig sig in 1k

xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

vrst rst_pin 0 pwl(0 0 300n 0 301n {vddl})
ven en_pin 0 pwl(0 0 500n 0 501n {vddl})
vcal cal_pin 0 0
xlogic vddl 0 rst_pin en_pin cal_pin dec vok en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe ready bench_logic

.csparam supply={vdd} logic_supply={vddl}

.control
save v(vdd) v(in) v(out) v(vok) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10n 42u uic
let half = logic_supply/2
let error = v(out) - v(in)
let codev = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / logic_supply
meas tran t_vok when v(vok)=half rise=1
meas tran vok_on_v find v(vdd) at=t_vok
meas tran t_ready when v(ready)=half rise=1
meas tran err avg error from=40.5u to=41u
meas tran code find codev at=41u
let ready_us = (t_ready - 1u) * 1e6
let offset_mv = abs(err) * 1e3
echo "ready_us = $&ready_us"
echo "offset_mv = $&offset_mv"
echo "code = $&code"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
