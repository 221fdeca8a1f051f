lonvet supply level at which vok rises, slow supply ramp with enable high
.include $ROOT/benches/lib/environment.spice
.option method=gear reltol=1e-4

* fast to 2.5 V, below any trip, then 15 mV/us past 3.0 V to 3.3 V, so that
* a die that never trips in the window shows it
vdd vdd 0 pwl(0 0 20u 2.5 73.3u 3.3)
vl vddl 0 pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

* the bias and its vok shifter carry the whole decision, so the other blocks
* are left out and only their gate loads on the bias lines stay
xbias vdd 0 sub vdd 0 vbn vbp vcn vcp vok_h vref bias
xvok vddl 0 sub vok_h vok level_down
cvbn vbn 0 1p
cvbp vdd vbp 1p
cvcn vcn 0 1p
cvcp vdd vcp 1p

.csparam logic_supply={vddl}

.control
save v(vdd) v(vok)
* no klu here, because with it some seeds stopped at the ptat transistor as
* vok switched, while the default sparse solver ran them all
* at most 5 ns a step, because the comparator's decision on the slow ramp is
* fast against 20 ns steps, and with them some seeds stopped at the decision
tran 20n 73.3u 0 5n uic
let half = logic_supply/2

* first rise once vddl is up; a die that never trips leaves this measure without a value
meas tran t_vok when v(vok)=half rise=1 td=1u
meas tran v_trip find v(vdd) at=t_vok
let vok_on_v = v_trip
echo "vok_on_v = $&vok_on_v"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
