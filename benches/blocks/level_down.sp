level_down delay and static current
.include $ROOT/ip/level_down.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vlogic vlogic 0 {vddl}
vin a 0 pulse(0 {vdd} 20n 1n 1n 200n 400n)

* dut into one logic input
xdut vddl 0 0 a y level_down
x1 z y vlogic 0 sg13g2_inv_1
cy y 0 5f

.control
save a y vdd vddl vddl#branch
tran 0.05n 800n
let half = v(vdd)[0] / 2
let halfl = v(vddl)[0] / 2

meas tran rise_in when v(a)=half rise=1
meas tran fall_in when v(a)=half fall=1
meas tran y_rise when v(y)=halfl rise=1
meas tran y_fall when v(y)=halfl fall=1
let tpd_rise_ns = (y_rise - rise_in) * 1e9
let tpd_fall_ns = (y_fall - fall_in) * 1e9
echo "level_down.tpd_rise_ns = $&tpd_rise_ns"
echo "level_down.tpd_fall_ns = $&tpd_fall_ns"

* idle current with a high and with a low
meas tran ivddl_high avg i(vddl) from=150n to=210n
meas tran ivddl_low avg i(vddl) from=300n to=380n
let iddl_high_na = -ivddl_high * 1e9
let iddl_low_na = -ivddl_low * 1e9
echo "level_down.iddl_high_na = $&iddl_high_na"
echo "level_down.iddl_low_na = $&iddl_low_na"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
