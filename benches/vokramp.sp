lonvet supply level at which vok rises, slow supply ramp with enable high
.include $ROOT/benches/lib/environment.spice
.option method=gear reltol=1e-4

* 0 to the corner supply in 200 us
vdd vdd 0 pwl(0 0 200u {vdd})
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

.csparam supply={vdd} logic_supply={vddl}

.control
save v(vdd) v(vok)
* no klu here, because with it some seeds stopped at the ptat transistor as
* vok switched, while the default sparse solver ran them all
tran 10n 200u uic
let half = logic_supply/2
meas tran t_vok when v(vok)=half rise=last
meas tran vok_on_v find v(vdd) at=t_vok
meas tran vok_end find v(vok) at=199.9u
let vok_high = vok_end gt half
echo "vok_high = $&vok_high"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
