core follower residual error after an ideal trim at VDD/2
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
save vddc in out

* offset and trim gain at VDD/2
op
set vtop = $&v(vddc)
let offset_pre_mv = 1e3 * (v(out) - v(in))
echo "offset_pre_mv = $&offset_pre_mv"
alter ia dc=6u
alter ib dc=4u
op
let gain = (v(out) - v(in) - op1.offset_pre_mv / 1e3) / 2e-6
let di = -op1.offset_pre_mv / 1e3 / gain

* continuous trim that cancels the offset at VDD/2
let ia_new = 5e-6 + di / 2
let ib_new = 5e-6 - di / 2
alter ia dc=$&ia_new
alter ib dc=$&ib_new
op
let residual_mid_mv = 1e3 * (v(out) - v(in))
echo "residual_mid_mv = $&residual_mid_mv"
alter vin dc=0.5
op
let residual_low_mv = 1e3 * (v(out) - v(in))
echo "residual_low_mv = $&residual_low_mv"
let vhigh = $vtop - 0.5
alter vin dc=$&vhigh
op
let residual_high_mv = 1e3 * (v(out) - v(in))
echo "residual_high_mv = $&residual_high_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
