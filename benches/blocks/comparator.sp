comparator decisions at 10 MHz, delay and kickback
.include $ROOT/ip/comparator.spice
.option method=gear reltol=1e-4
.param vm={vdd/2}

vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* out steps during precharge, expected decisions 1 0 0 1 1 0 1 0 0 1
vout out_src 0 pwl(0 {vm+1m} 110n {vm+1m} 111n {vm-1m} 210n {vm-1m} 211n 0 310n 0 311n {vm+1m}
+ 410n {vm+1m} 411n {vdd} 510n {vdd} 511n {vm-1m} 610n {vm-1m} 611n {vm+1m} 710n {vm+1m} 711n {vm-1m}
+ 810n {vm-1m} 811n 0.5 910n 0.5 911n {vdd-0.5})
vmid mid_src 0 {vm}

* decisions from stiff sources
rout1 out_src out1 10
rmid1 mid_src mid1 10
xcmp1 vdd 0 0 out1 mid1 strobe dec comparator
cdec dec 0 10f

* kickback into the calibration impedances
rout2 out_src out2 1k
cout2 out2 0 5p
rload2 out2 0 20k
rmid2 mid_src mid2 100k
cmid2 mid2 0 2.5p
xcmp2 vdd2 0 0 out2 mid2 strobe dec2 comparator

.control
save strobe dec out_src mid_src out2 mid2 vdd vdd#branch
tran 0.02n 1060n
let half = v(vdd)[0] / 2
let kick_out = v(out2) - v(out_src) * 20k / 21k
let kick_mid = v(mid2) - v(mid_src)

* decisions at the end of evaluation and of precharge, kickback away from the steps
let wrong = 0
let kick_out_max = 0
let kick_mid_max = 0
let k = 0
foreach expect 1 0 0 1 1 0 1 0 0 1
  let t_eval = k * 100n + 99n
  let t_hold = k * 100n + 145n
  let t_start = k * 100n + 45n
  let t_stop = k * 100n + 109n
  meas tran d_eval find v(dec) at=$&t_eval
  meas tran d_hold find v(dec) at=$&t_hold
  if abs((d_eval > half) - $expect) > 0.5
    let wrong = wrong + 1
  end
  if abs((d_hold > half) - $expect) > 0.5
    let wrong = wrong + 1
  end
  meas tran ko_hi max kick_out from=$&t_start to=$&t_stop
  meas tran ko_lo min kick_out from=$&t_start to=$&t_stop
  meas tran km_hi max kick_mid from=$&t_start to=$&t_stop
  meas tran km_lo min kick_mid from=$&t_start to=$&t_stop
  let kick_out_max = max(kick_out_max, max(abs(ko_hi), abs(ko_lo)))
  let kick_mid_max = max(kick_mid_max, max(abs(km_hi), abs(km_lo)))
  let k = k + 1
end
echo "comparator.wrong_decisions = $&wrong"
let kick_out_mv = kick_out_max * 1e3
let kick_mid_mv = kick_mid_max * 1e3
echo "comparator.kick_out_mv = $&kick_out_mv"
echo "comparator.kick_mid_mv = $&kick_mid_mv"

* decision delay for 1 mV, both directions
meas tran t_up when v(strobe)=half rise=4
meas tran d_up when v(dec)=half rise=1 td=350n
meas tran t_down when v(strobe)=half rise=6
meas tran d_down when v(dec)=half fall=1 td=550n
let delay_rise_ns = (d_up - t_up) * 1e9
let delay_fall_ns = (d_down - t_down) * 1e9
echo "comparator.delay_rise_ns = $&delay_rise_ns"
echo "comparator.delay_fall_ns = $&delay_fall_ns"

* supply current of the stiff instance over a cycle
meas tran ivdd_cycle avg i(vdd) from=300n to=400n
let idd_cycle_ua = -ivdd_cycle * 1e6
echo "comparator.idd_cycle_ua = $&idd_cycle_ua"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
