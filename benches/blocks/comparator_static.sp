comparator static current with strobe held in each state
.include $ROOT/ip/comparator.spice
.option method=gear reltol=1e-4
.param vm={vdd/2}

vdd vdd 0 {vdd}
vstrobe strobe 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
vout out 0 {vm+1m}
vmid mid 0 {vm}
xdut vdd 0 0 out mid strobe dec comparator

.control
save vdd#branch dec
tran 1n 5u
meas tran i_pre avg i(vdd) from=0.5u to=0.95u
meas tran i_eval avg i(vdd) from=2u to=2.95u
meas tran i_hold avg i(vdd) from=4u to=4.95u
let idd_precharge_na = -i_pre * 1e9
let idd_evaluate_na = -i_eval * 1e9
let idd_hold_na = -i_hold * 1e9
echo "comparator_static.idd_precharge_na = $&idd_precharge_na"
echo "comparator_static.idd_evaluate_na = $&idd_evaluate_na"
echo "comparator_static.idd_hold_na = $&idd_hold_na"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
