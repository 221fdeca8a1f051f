core follower bench for offset, trim gain, tracking, swing, supply current and slew
.include $ROOT/ip/input_stage.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/ip/compensation.spice
.include $ROOT/ip/core.spice
.option method=gear reltol=1e-4

* supplies
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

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
vin in 0 dc {vdd/2} pwl(0 {vdd/2} 2u {vdd/2} 2.001u {vdd/2-1} 3u {vdd/2-1} 3.001u {vdd/2+1} 4.5u {vdd/2+1} 4.501u {vdd/2-1})
rs in inp 1k
xcore vddc 0 0 inp inn out vbn vbp vcn vcp en enb trim_a trim_b core
cl out 0 5p
rl out 0 20k
rfb out inn 2k
cfb inn 0 0.2p

* mid-scale dac current
ia trim_a 0 5u
ib trim_b 0 5u

.control
save vddc in out trim_a trim_b vddc#branch

* offset and trim nodes at VDD/2
op
set vmid = $&v(in)
set vtop = $&v(vddc)
let vstop = v(vddc) - 0.2
set vstop = $&vstop
let offset_mv = 1e3 * (v(out) - v(in))
let trim_a_below_vdd_v = v(vddc) - v(trim_a)
let trim_b_below_vdd_v = v(vddc) - v(trim_b)
echo "offset_mv = $&offset_mv"
echo "trim_a_v = $&v(trim_a)"
echo "trim_b_v = $&v(trim_b)"
echo "trim_a_below_vdd_v = $&trim_a_below_vdd_v"
echo "trim_b_below_vdd_v = $&trim_b_below_vdd_v"

* trim gain, ia - ib stepped by 2 uA at VDD/2, 0.5 V and VDD-0.5 V
let vhigh = v(vddc) - 0.5
set vhigh = $&vhigh
alter vin dc=$vmid
alter ia dc=5u
alter ib dc=5u
op
set before = $&v(out)
alter ia dc=6u
alter ib dc=4u
op
let trim_mid_mv_per_ua = 1e3 * (v(out) - $before) / 2
echo "trim_mid_mv_per_ua = $&trim_mid_mv_per_ua"

alter vin dc=0.5
alter ia dc=5u
alter ib dc=5u
op
set before = $&v(out)
alter ia dc=6u
alter ib dc=4u
op
let trim_low_mv_per_ua = 1e3 * (v(out) - $before) / 2
echo "trim_low_mv_per_ua = $&trim_low_mv_per_ua"

alter vin dc=$vhigh
alter ia dc=5u
alter ib dc=5u
op
set before = $&v(out)
alter ia dc=6u
alter ib dc=4u
op
let trim_high_mv_per_ua = 1e3 * (v(out) - $before) / 2
echo "trim_high_mv_per_ua = $&trim_high_mv_per_ua"

alter vin dc=$vmid
alter ia dc=5u
alter ib dc=5u

* tracking error against the error at VDD/2
dc vin 0.2 $vstop 0.01
let err = v(out) - v(in)
meas dc err_mid find err at=$vmid
let dev = abs(err - err_mid)
meas dc dev_max max dev
let track_mv = 1e3 * dev_max
print track_mv

* swing into the load
dc vin 0 $vtop 0.01
meas dc out_min min v(out)
meas dc out_max max v(out)

* supply current and 2 V steps
tran 2n 6u
meas tran idd avg vddc#branch from=1.5u to=2u
meas tran vout avg v(out) from=1.5u to=2u
let iq_ua = -1e6 * idd
let iq_less_load_ua = iq_ua - 1e6 * vout / 20e3
print iq_ua iq_less_load_ua
let lo = $vmid - 0.6
let hi = $vmid + 0.6
meas tran tr1 when v(out)=$&lo rise=1 from=3u
meas tran tr2 when v(out)=$&hi rise=1 from=3u
meas tran tf1 when v(out)=$&hi fall=1 from=4.5u
meas tran tf2 when v(out)=$&lo fall=1 from=4.5u
let slew_rise_v_per_us = 1.2e-6 / (tr2 - tr1)
let slew_fall_v_per_us = 1.2e-6 / (tf2 - tf1)
print slew_rise_v_per_us slew_fall_v_per_us
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
