trim_dac unit current over temperature and supply
.include $ROOT/ip/bias.spice
.option method=gear reltol=1e-4
.include $ROOT/ip/trim_dac.spice

* supply ramps up from zero so that every run starts from a trivial operating point
vset vset 0 {vdd}
bvdd vdd 0 v = v(vset) * min(time / 1u, 1)
ben en 0 v = v(vdd) * min(max((time - 1.5u) / 5n, 0), 1)
benb enb 0 v = v(vdd) * (1 - min(max((time - 1.5u) / 5n, 0), 1))
xb vdd 0 0 en enb vbn vbp vcn vcp vok vref bias
cn vbn 0 1p
cp vdd vbp 1p

* code 63 until 6 us, then code 0
bc c 0 v = v(vdd) * (1 - min(max((time - 6u) / 5n, 0), 1))
bcb cb 0 v = v(vdd) * min(max((time - 6u) / 5n, 0), 1)
bta ta 0 v = v(vdd) - 0.5
btb tb 0 v = v(vdd) - 0.5
xd vdd 0 0 vbn vref en enb 0 vdd c c c c c c cb cb cb cb cb cb ta tb trim_dac

.control
save bta#branch btb#branch
let uu = vector(9)
let k = 0
foreach t 0 27 85
  foreach v 3.0 3.3 3.6
    option temp=$t
    alter vset dc=$v
    tran 10n 10u
    meas tran ia63 avg bta#branch from=5u to=5.9u
    meas tran ib63 avg btb#branch from=5u to=5.9u
    meas tran ia0 avg bta#branch from=9u to=9.9u
    meas tran ib0 avg btb#branch from=9u to=9.9u
    let uu[k] = ((ib63 - ia63) - (ib0 - ia0)) / 126 * 1e6
    let k = k + 1
  end
end

* index is 3 * temperature + supply
let u_0c_ua = uu[1]
let u_27c_ua = uu[4]
let u_85c_ua = uu[7]
let u_3v0_ua = uu[3]
let u_3v6_ua = uu[5]
let u_spread_pct = (vecmax(uu) - vecmin(uu)) / uu[4] * 100
echo "trim_dac.u_0c_ua = $&u_0c_ua"
echo "trim_dac.u_27c_ua = $&u_27c_ua"
echo "trim_dac.u_85c_ua = $&u_85c_ua"
echo "trim_dac.u_3v0_ua = $&u_3v0_ua"
echo "trim_dac.u_3v6_ua = $&u_3v6_ua"
echo "trim_dac.u_spread_pct = $&u_spread_pct"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
