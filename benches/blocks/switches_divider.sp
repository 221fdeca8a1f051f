switches divider settling, current and state residuals
.include $ROOT/ip/switches.spice
.option method=gear reltol=1e-4
.param tr=2n

vdd vdd 0 {vdd}

* divider on at 1 us, calibration from 1 us to 6 us
vcal cal 0 pwl(0 0 1u 0 {1u+tr} {vdd} 6u {vdd} {6u+tr} 0)
vcalb calb 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0 6u 0 {6u+tr} {vdd})
vdiv div 0 pwl(0 0 1u 0 {1u+tr} {vdd})
vdivb divb 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
vin in_src 0 {vdd/2 - 0.3}
rin in_src in 1k
vout out_src 0 {vdd/2 - 0.3}
rout out_src out 10
cinn inn 0 0.4p
cinp inp 0 0.4p
xdut vdd 0 0 in out inp inn mid cal calb cal calb div divb switches

.control
save mid inp inn in out vdd vdd#branch
tran 1n 8u
let half = v(vdd)[0] / 2

* mid settling after the divider is enabled
meas tran mid_final find v(mid) at=5.9u
let mid_tau_level = 0.632 * mid_final
let mid_settle_level = mid_final - 20m
meas tran t_tau when v(mid)=mid_tau_level rise=1 td=1u
meas tran t_settle when v(mid)=mid_settle_level rise=1 td=1u
let tau_us = (t_tau - 1u) * 1e6
let settle_us = (t_settle - 1u) * 1e6
let mid_offset_mv = (mid_final - half) * 1e3
echo "switches_divider.tau_us = $&tau_us"
echo "switches_divider.settle_20mv_us = $&settle_us"
echo "switches_divider.mid_offset_mv = $&mid_offset_mv"

* divider current, leakage before enable
meas tran ivdd_cal avg i(vdd) from=5u to=5.9u
meas tran ivdd_off avg i(vdd) from=0.5u to=0.95u
let idiv_ua = -ivdd_cal * 1e6
let ioff_na = -ivdd_off * 1e9
echo "switches_divider.idiv_ua = $&idiv_ua"
echo "switches_divider.ioff_na = $&ioff_na"

* residual input difference in calibration
meas tran cal_p find v(inp) at=5.9u
meas tran cal_n find v(inn) at=5.9u
let cal_diff_uv = (cal_p - cal_n) * 1e6
echo "switches_divider.cal_diff_uv = $&cal_diff_uv"

* rerun with the sources at mid so that only injection moves the inputs
set level = "$&mid_final"
alter vin dc = $level
alter vout dc = $level
tran 1n 8u
let dif = v(inp) - v(inn)
meas tran inj_hi max dif from=6u to=7u
meas tran inj_lo min dif from=6u to=7u
meas tran inj_late find dif at=6.1u
meas tran fol_p find v(inp) at=7.9u
meas tran fol_n find v(inn) at=7.9u
meas tran fol_in find v(in) at=7.9u
meas tran fol_out find v(out) at=7.9u
let inj_peak_mv = max(abs(inj_hi), abs(inj_lo)) * 1e3
let fol_diff_uv = ((fol_p - fol_in) - (fol_n - fol_out)) * 1e6
let inj_late_uv = inj_late * 1e6
echo "switches_divider.injection_peak_mv = $&inj_peak_mv"
echo "switches_divider.injection_100ns_uv = $&inj_late_uv"
echo "switches_divider.follow_diff_uv = $&fol_diff_uv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
