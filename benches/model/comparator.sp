* comparator offset: out ramps across mid by 0.2 mV a strobe

vdd vdd 0 {vdd}
vstrobe strobe_h 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vout out_src 0 pwl(0 {vdd/2-10m} 200n {vdd/2-10m} 10.2u {vdd/2+10m})
vmid mid_src 0 {vdd/2}
rout out_src out 10
rmid mid_src mid 10
xdut vdd 0 0 out mid strobe_h dec_h comparator

.control
save out mid dec_h vdd
tran 0.2n 10.2u
let half = v(vdd)[0] / 2
meas tran t_flip when v(dec_h)=half rise=1 td=200n
let t_edge = t_flip - 2n
meas tran out_flip find v(out) at=$&t_edge
meas tran mid_flip find v(mid) at=$&t_edge
let offset_comparator_mv = (out_flip - mid_flip) * 1e3
echo "offset_comparator_mv = $&offset_comparator_mv"
shell sh @root@/benches/lib/cpu_time.sh
.endc
