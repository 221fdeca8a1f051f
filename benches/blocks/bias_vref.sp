bias vref over temperature and supply
.include $ROOT/ip/bias.spice
.option method=gear reltol=1e-4

* supply ramps up from zero so that every run starts from a trivial operating point
vset vset 0 {vdd}
bvdd vdd 0 v = v(vset) * min(time / 1u, 1)
ben en 0 v = v(vdd) * min(max((time - 1.5u) / 5n, 0), 1)
benb enb 0 v = v(vdd) * (1 - min(max((time - 1.5u) / 5n, 0), 1))
xb vdd 0 0 en enb vbn vbp vcn vcp vok vref bias
eq qn 0 vbn 0 1
vp qn qn2 0
xp qn2 vbn 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cn vbn 0 1p
cp vdd vbp 1p

.control
save vref vp#branch
let vr = vector(9)
let ib = vector(9)
let k = 0
foreach t 0 27 85
  foreach v 3.0 3.3 3.6
    option temp=$t
    alter vset dc=$v
    tran 10n 6u
    meas tran vr_now find v(vref) at=5.9u
    meas tran ib_now find vp#branch at=5.9u
    let vr[k] = vr_now
    let ib[k] = ib_now * 1e6
    let k = k + 1
  end
end

* index is 3 * temperature + supply
let vref_0c_v = vr[1]
let vref_27c_v = vr[4]
let vref_85c_v = vr[7]
let vref_3v0_v = vr[3]
let vref_3v6_v = vr[5]
let vt = vector(3)
let vt[0] = vr[1]
let vt[1] = vr[4]
let vt[2] = vr[7]
let tc_ppm = (vecmax(vt) - vecmin(vt)) / vr[4] / 85 * 1e6
let supply_mv = (vr[5] - vr[3]) * 1e3
let spread_mv = (vecmax(vr) - vecmin(vr)) * 1e3
let ibias_0c_ua = ib[1]
let ibias_27c_ua = ib[4]
let ibias_85c_ua = ib[7]
let ibias_3v0_ua = ib[3]
let ibias_3v6_ua = ib[5]
echo "bias.vref_0c_v = $&vref_0c_v"
echo "bias.vref_27c_v = $&vref_27c_v"
echo "bias.vref_85c_v = $&vref_85c_v"
echo "bias.vref_3v0_v = $&vref_3v0_v"
echo "bias.vref_3v6_v = $&vref_3v6_v"
echo "bias.vref_tc_ppm = $&tc_ppm"
echo "bias.vref_supply_mv = $&supply_mv"
echo "bias.vref_spread_mv = $&spread_mv"
echo "bias.ibias_0c_ua = $&ibias_0c_ua"
echo "bias.ibias_27c_ua = $&ibias_27c_ua"
echo "bias.ibias_85c_ua = $&ibias_85c_ua"
echo "bias.ibias_3v0_ua = $&ibias_3v0_ua"
echo "bias.ibias_3v6_ua = $&ibias_3v6_ua"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
