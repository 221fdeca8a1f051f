core wake-up bench
.include $ROOT/ip/input_stage.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/ip/compensation.spice
.include $ROOT/ip/core.spice
.option method=gear reltol=1e-4

* supplies
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
* en rises at 1 us while the bias lines stay valid
ven en 0 pulse(0 {vdd} 1u 2n 2n 20u 40u)
venb enb 0 pulse({vdd} 0 1u 2n 2n 20u 40u)

* bias lines as the bias block makes them
ibn vddb vbn 10u
xdn vbn vbn 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
icn vddb vcn 10u
xdcn vcn vcn 0 0 sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
ibp vbp 0 10u
xdp vbp vbp vddb vddb sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
icp vcp 0 10u
xdcp vcp vcp vddb vddb sg13_hv_pmos w=2.4u l=1u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u

* source, load and feedback stand-in
vin in 0 {vdd/2}
rs in inp 1k
xcore vddc 0 0 inp inn out vbn vbp vcn vcp en enb trim_a trim_b core
cl out 0 5p
rl out 0 20k
rfb out inn 2k
cfb inn 0 0.2p
ia trim_a 0 5u
ib trim_b 0 5u

.control
save out vddc#branch
tran 1n 8u
meas tran out_final avg v(out) from=7u to=8u
let err = abs(v(out) - out_final)
meas tran t_settle when err=1e-3 fall=last
let wake_us = (t_settle - 1e-6) * 1e6
print wake_us
meas tran idd_on avg vddc#branch from=7u to=8u
meas tran idd_off avg vddc#branch from=0.5u to=0.9u
let iq_on_ua = -1e6 * idd_on
let i_disabled_bias_on_ua = -1e6 * idd_off
print iq_on_ua i_disabled_bias_on_ua
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
