trim_dac wake from a long power-down with vref and vbn stepped at enable
.include $ROOT/ip/bias.spice
.include $ROOT/ip/trim_dac.spice
.option method=gear reltol=1e-4

* supply ramps up from zero, the bias starts at 1.5 us and the dac at 4 us
vset vset 0 {vdd}
bvdd vdd 0 v = v(vset) * min(time / 1u, 1)
bbe be 0 v = v(vdd) * min(max((time - 1.5u) / 5n, 0), 1)
bbeb beb 0 v = v(vdd) * (1 - min(max((time - 1.5u) / 5n, 0), 1))
xb vdd 0 0 be beb vbn_set vbp vcn vcp vok vref_set bias
cn vbn_set 0 1p
cp vdd vbp 1p

* the settled vref and vbn of the bias step with the dac enable, as a bias
* that settles at once would deliver them
ben en 0 v = v(vdd) * min(max((time - 4u) / 5n, 0), 1)
benb enb 0 v = v(vdd) * (1 - min(max((time - 4u) / 5n, 0), 1))
bref ref_src 0 v = v(vref_set) * min(max((time - 4u) / 5n, 0), 1)
bbn bn_src 0 v = v(vbn_set) * min(max((time - 4u) / 5n, 0), 1)
rref ref_src vref 1k
rbn bn_src vbn 1k
cref vref 0 15f
cbn vbn 0 40f

* fixed code from the parameter code
bc0 c0 0 v = v(vdd) * {floor(code/1) - 2*floor(code/2)}
bc1 c1 0 v = v(vdd) * {floor(code/2) - 2*floor(code/4)}
bc2 c2 0 v = v(vdd) * {floor(code/4) - 2*floor(code/8)}
bc3 c3 0 v = v(vdd) * {floor(code/8) - 2*floor(code/16)}
bc4 c4 0 v = v(vdd) * {floor(code/16) - 2*floor(code/32)}
bc5 c5 0 v = v(vdd) * {floor(code/32) - 2*floor(code/64)}
bc0b c0b 0 v = v(vdd) - v(c0)
bc1b c1b 0 v = v(vdd) - v(c1)
bc2b c2b 0 v = v(vdd) - v(c2)
bc3b c3b 0 v = v(vdd) - v(c3)
bc4b c4b 0 v = v(vdd) - v(c4)
bc5b c5b 0 v = v(vdd) - v(c5)

* summing nodes held 0.3 V under the supply, as the input stage holds them
bta ta 0 v = v(vdd) - 0.3
btb tb 0 v = v(vdd) - 0.3
xd vdd 0 0 vbn vref en enb 0 vdd c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b ta tb trim_dac

.control
save bta#branch btb#branch v(en) v(vdd) v(xd.vgu)
tran 1n 9u 3.9u
let diff_ua = (btb#branch - bta#branch) * 1e6
meas tran final_ua avg diff_ua from=8u to=9u
meas tran t_en when v(en)=1.5 rise=1

* the error is taken against the final value, so run this at codes 0 and 63
let err_pct = abs(diff_ua - final_ua) / abs(final_ua) * 100
meas tran t_1pct when err_pct=1 fall=last
meas tran t_03pct when err_pct=0.3 fall=last
meas tran e250 find err_pct at=4.2525u
let settle_1pct_ns = (t_1pct - t_en) * 1e9
let settle_03pct_ns = (t_03pct - t_en) * 1e9
echo "final_ua = $&final_ua"
echo "settle_1pct_ns = $&settle_1pct_ns"
echo "settle_03pct_ns = $&settle_03pct_ns"
echo "err_250ns_pct = $&e250"
wrdata trim_dac_wake.txt diff_ua v(xd.vgu)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
