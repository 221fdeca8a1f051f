bias vok threshold on a slow supply sweep
.include $ROOT/ip/bias.spice
.option method=gear reltol=1e-4

* up to 3.6 V in 200 us, hold, back down
vdd vdd 0 pwl(0 0 200u 3.6 220u 3.6 420u 0)
xb vdd 0 0 vdd 0 vbn vbp vcn vcp vok vref bias
cn vbn 0 1p
cp vdd vbp 1p

.control
save vdd vok
tran 20n 420u
meas tran t_rise when v(vok)=1.5 rise=1
meas tran t_fall when v(vok)=1.5 fall=1
meas tran vdd_rise find v(vdd) at=t_rise
meas tran vdd_fall find v(vdd) at=t_fall
let hyst_mv = (vdd_rise - vdd_fall) * 1e3
echo "bias.vok_rise_v = $&vdd_rise"
echo "bias.vok_fall_v = $&vdd_fall"
echo "bias.vok_hyst_mv = $&hyst_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
