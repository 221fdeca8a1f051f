core power-down leakage bench
.include $ROOT/ip/input_stage.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/ip/compensation.spice
.include $ROOT/ip/core.spice
.option method=gear reltol=1e-4

* disabled bias lines as the bias block leaves them
vddc vddc 0 {vdd}
vbn vbn 0 0
vcn vcn 0 0
vbp vbp 0 {vdd}
vcp vcp 0 {vdd}
ven en 0 0
venb enb 0 {vdd}

* source held mid-rail, load on out
vin in 0 {vdd/2}
rs in inp 1k
xcore vddc 0 0 inp inn out vbn vbp vcn vcp en enb trim_a trim_b core
cl out 0 5p
rl out 0 20k
rfb out inn 2k
cfb inn 0 0.2p
* dac cells off
rta trim_a 0 100meg
rtb trim_b 0 100meg

.control
save vddc#branch out xcore.pg xcore.ng xcore.xin.ym
tran 10n 5u
meas tran idd avg vddc#branch from=4u to=5u
let ipd_ua = -1e6 * idd
print ipd_ua
meas tran out_pd_v avg v(out) from=4u to=5u
meas tran pg_v avg v(xcore.pg) from=4u to=5u
meas tran ng_v avg v(xcore.ng) from=4u to=5u
meas tran ym_v avg v(xcore.xin.ym) from=4u to=5u
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
