level_up delay and static current
.include $ROOT/ip/level_up.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
vin a_in 0 pulse(0 {vddl} 20n 1n 1n 200n 400n)

* driver and load
x1 a a_in vbuf 0 sg13g2_buf_2
xdut vdd vddl 0 0 a y yb level_up
cy y 0 50f
cyb yb 0 50f

.control
save a_in y yb vdd vddl vdd#branch vddl#branch
tran 0.05n 800n
let halfl = v(vddl)[0] / 2
let half = v(vdd)[0] / 2

meas tran rise_in when v(a_in)=halfl rise=1
meas tran fall_in when v(a_in)=halfl fall=1
meas tran y_rise when v(y)=half rise=1
meas tran y_fall when v(y)=half fall=1
meas tran yb_fall when v(yb)=half fall=1
meas tran yb_rise when v(yb)=half rise=1
let tpd_y_rise_ns = (y_rise - rise_in) * 1e9
let tpd_y_fall_ns = (y_fall - fall_in) * 1e9
let tpd_yb_fall_ns = (yb_fall - rise_in) * 1e9
let tpd_yb_rise_ns = (yb_rise - fall_in) * 1e9
echo "level_up.tpd_y_rise_ns = $&tpd_y_rise_ns"
echo "level_up.tpd_y_fall_ns = $&tpd_y_fall_ns"
echo "level_up.tpd_yb_fall_ns = $&tpd_yb_fall_ns"
echo "level_up.tpd_yb_rise_ns = $&tpd_yb_rise_ns"

* idle current with a high and with a low
meas tran ivdd_high avg i(vdd) from=150n to=210n
meas tran ivdd_low avg i(vdd) from=300n to=380n
meas tran ivddl_high avg i(vddl) from=150n to=210n
meas tran ivddl_low avg i(vddl) from=300n to=380n
let idd_high_na = -ivdd_high * 1e9
let idd_low_na = -ivdd_low * 1e9
let iddl_high_na = -ivddl_high * 1e9
let iddl_low_na = -ivddl_low * 1e9
echo "level_up.idd_high_na = $&idd_high_na"
echo "level_up.idd_low_na = $&idd_low_na"
echo "level_up.iddl_high_na = $&iddl_high_na"
echo "level_up.iddl_low_na = $&iddl_low_na"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
