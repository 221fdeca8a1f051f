comparator input offset from a slow ramp
.include $ROOT/ip/comparator.spice
.option method=gear reltol=1e-4
.param vm={vdd/2}

vdd vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* 0.2 mV a cycle across mid
vout out_src 0 pwl(0 {vm-30m} 200n {vm-30m} 30.2u {vm+30m})
vmid mid_src 0 {vm}
rout out_src out 10
rmid mid_src mid 10
xdut vdd 0 0 out mid strobe dec comparator

.control
save strobe dec out mid vdd
tran 0.1n 30.2u
let half = v(vdd)[0] / 2
meas tran t_flip when v(dec)=half rise=1 td=200n
let t_edge = t_flip - 2n
meas tran out_flip find v(out) at=$&t_edge
meas tran mid_flip find v(mid) at=$&t_edge
let offset_mv = (out_flip - mid_flip) * 1e3
echo "comparator_offset.offset_mv = $&offset_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
