core follower loop gain by middlebrook double injection between out and the feedback stand-in
.include $ROOT/ip/input_stage.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/ip/compensation.spice
.include $ROOT/ip/core.spice
.option method=gear reltol=1e-4

* two copies of the follower, one with a series voltage injection at out and one with a shunt
* current injection, combined as t = (tv ti - 1) / (tv + ti + 2)
.subckt follower in va=0 ia=0
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibn vddb vbn 10u
xdn vbn vbn 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
icn vddb vcn 10u
xdcn vcn vcn 0 0 sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
ibp vbp 0 10u
xdp vbp vbp vddb vddb sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
icp vcp 0 10u
xdcp vcp vcp vddb vddb sg13_hv_pmos w=2.4u l=1u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u
rs in inp 1k
xcore vddc 0 0 inp inn out vbn vbp vcn vcp en enb trim_a trim_b core
cl out 0 5p
rl out 0 20k
vr x out 0
vinj fb x dc 0 ac {va}
iinj 0 x dc 0 ac {ia}
rfb fb inn 2k
cfb inn 0 0.2p
ia trim_a 0 5u
ib trim_b 0 5u
.ends follower

vin in 0 dc {vdd/2}
xv in follower va=1 ia=0
xi in follower va=0 ia=1
vref top 0 {vdd}

.control
save top xv.x xv.fb v.xi.vr#branch v.xi.vinj#branch
op
let mid = v(top) / 2
let high2 = v(top) - 0.2
let high1 = v(top) - 0.1
set lmid = $&mid
set lhigh2 = $&high2
set lhigh1 = $&high1

* out at 0.1 V
alter vin dc=0.1
ac dec 40 10 1g
let tv = -v(xv.x) / v(xv.fb)
let ti = -v.xi.vr#branch / v.xi.vinj#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain_low_db = tdb[0]
echo "gain_low_db = $&gain_low_db"
meas ac ugb_low when tdb=0 fall=1
meas ac ph_low find tph when tdb=0 fall=1
let pm_low_deg = 180 + ph_low
let ugb_low_mhz = ugb_low / 1e6
echo "pm_low_deg = $&pm_low_deg"
echo "ugb_low_mhz = $&ugb_low_mhz"

* out at 0.2 V
alter vin dc=0.2
ac dec 40 10 1g
let tv = -v(xv.x) / v(xv.fb)
let ti = -v.xi.vr#branch / v.xi.vinj#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain_low2_db = tdb[0]
echo "gain_low2_db = $&gain_low2_db"

* out at VDD/2
alter vin dc=$lmid
ac dec 40 10 1g
let tv = -v(xv.x) / v(xv.fb)
let ti = -v.xi.vr#branch / v.xi.vinj#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain_mid_db = tdb[0]
echo "gain_mid_db = $&gain_mid_db"
meas ac ugb_mid when tdb=0 fall=1
meas ac ph_mid find tph when tdb=0 fall=1
let pm_mid_deg = 180 + ph_mid
let ugb_mid_mhz = ugb_mid / 1e6
echo "pm_mid_deg = $&pm_mid_deg"
echo "ugb_mid_mhz = $&ugb_mid_mhz"

* out at VDD-0.2 V
alter vin dc=$lhigh2
ac dec 40 10 1g
let tv = -v(xv.x) / v(xv.fb)
let ti = -v.xi.vr#branch / v.xi.vinj#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain_high2_db = tdb[0]
echo "gain_high2_db = $&gain_high2_db"

* out at VDD-0.1 V
alter vin dc=$lhigh1
ac dec 40 10 1g
let tv = -v(xv.x) / v(xv.fb)
let ti = -v.xi.vr#branch / v.xi.vinj#branch
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain_high_db = tdb[0]
echo "gain_high_db = $&gain_high_db"
meas ac ugb_high when tdb=0 fall=1
meas ac ph_high find tph when tdb=0 fall=1
let pm_high_deg = 180 + ph_high
let ugb_high_mhz = ugb_high / 1e6
echo "pm_high_deg = $&pm_high_deg"
echo "ugb_high_mhz = $&ugb_high_mhz"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
