trim_dac code sweep with summing nodes held at vdd - 0.5 V
.include $ROOT/ip/bias.spice
.include $ROOT/ip/trim_dac.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
ben en 0 v = v(vdd) * min(max((time - 2u) / 5n, 0), 1)
benb enb 0 v = v(vdd) * (1 - min(max((time - 2u) / 5n, 0), 1))
xb vdd 0 0 en enb vbn vbp vcn vcp vok vref bias
cn vbn 0 1p
cp vdd vbp 1p

* code counter from 0 at 10 us, 0.5 us a code, two passes with sel_cal high in the second
vsel sel 0 pwl(0 0 42u 0 42.002u {vdd})
vselb selb 0 pwl(0 {vdd} 42u {vdd} 42.002u 0)
vc0 c0 0 pulse(0 {vdd} 10.5u 2n 2n 0.498u 1u)
vc0b c0b 0 pulse({vdd} 0 10.5u 2n 2n 0.498u 1u)
vc1 c1 0 pulse(0 {vdd} 11u 2n 2n 0.998u 2u)
vc1b c1b 0 pulse({vdd} 0 11u 2n 2n 0.998u 2u)
vc2 c2 0 pulse(0 {vdd} 12u 2n 2n 1.998u 4u)
vc2b c2b 0 pulse({vdd} 0 12u 2n 2n 1.998u 4u)
vc3 c3 0 pulse(0 {vdd} 14u 2n 2n 3.998u 8u)
vc3b c3b 0 pulse({vdd} 0 14u 2n 2n 3.998u 8u)
vc4 c4 0 pulse(0 {vdd} 18u 2n 2n 7.998u 16u)
vc4b c4b 0 pulse({vdd} 0 18u 2n 2n 7.998u 16u)
vc5 c5 0 pulse(0 {vdd} 26u 2n 2n 15.998u 32u)
vc5b c5b 0 pulse({vdd} 0 26u 2n 2n 15.998u 32u)

* summing nodes
va ta 0 {vdd - 0.5}
vb tb 0 {vdd - 0.5}
xd vdd 0 0 vbn vref en enb sel selb c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b ta tb trim_dac

.control
save va#branch vb#branch vdd#branch
tran 5n 74u

* power-down leakage into the summing nodes
meas tran ia_pd avg va#branch from=1u to=1.9u
meas tran ib_pd avg vb#branch from=1u to=1.9u
let pd_na = -(ia_pd + ib_pd) * 1e9
echo "trim_dac.ipd_trim_na = $&pd_na"
meas tran idd_pd avg vdd#branch from=1u to=1.9u
let pd_all_na = -(idd_pd + ia_pd + ib_pd) * 1e9
echo "trim_dac.ipd_with_bias_na = $&pd_all_na"

* ia - ib at the end of every code
let d = vector(64)
let dc = vector(64)
let ib0 = vector(64)
let ibc = vector(64)
let n = 0
while n < 64
  let t1 = 10u + (n + 0.6) * 0.5u
  let t2 = 10u + (n + 0.95) * 0.5u
  let t3 = t1 + 32u
  let t4 = t2 + 32u
  meas tran ia1 avg va#branch from=$&t1 to=$&t2
  meas tran ib1 avg vb#branch from=$&t1 to=$&t2
  meas tran ia2 avg va#branch from=$&t3 to=$&t4
  meas tran ib2 avg vb#branch from=$&t3 to=$&t4
  let d[n] = (ib1 - ia1) * 1e6
  let dc[n] = (ib2 - ia2) * 1e6
  let ib0[n] = -ib1 * 1e6
  let ibc[n] = -ib2 * 1e6
  let n = n + 1
end

* unit from the end points, dnl and inl in steps of 2 u
let u_ua = (d[63] - d[0]) / 126
let dnl = vector(63)
let inl = vector(64)
let n = 0
while n < 64
  let inl[n] = (d[n] - d[0]) / (2 * u_ua) - n
  if n > 0
    let dnl[n - 1] = (d[n] - d[n - 1]) / (2 * u_ua) - 1
  end
  let n = n + 1
end
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let half_ua = mean(ibc - ib0)
let half_lsb = half_ua / (2 * u_ua)
let mid_ua = (d[31] + d[32]) / 2
let d0 = d[0]
let d1 = d[1]
let d16 = d[16]
let d31 = d[31]
let d32 = d[32]
let d47 = d[47]
let d62 = d[62]
let d63 = d[63]
let d31c = dc[31]
let d32c = dc[32]
echo "trim_dac.diff_code0_ua = $&d0"
echo "trim_dac.diff_code1_ua = $&d1"
echo "trim_dac.diff_code16_ua = $&d16"
echo "trim_dac.diff_code31_ua = $&d31"
echo "trim_dac.diff_code32_ua = $&d32"
echo "trim_dac.diff_code47_ua = $&d47"
echo "trim_dac.diff_code62_ua = $&d62"
echo "trim_dac.diff_code63_ua = $&d63"
echo "trim_dac.diff_cal_code31_ua = $&d31c"
echo "trim_dac.diff_cal_code32_ua = $&d32c"
echo "trim_dac.unit_ua = $&u_ua"
echo "trim_dac.mid_offset_ua = $&mid_ua"
echo "trim_dac.dnl_max_lsb = $&dnl_max"
echo "trim_dac.inl_max_lsb = $&inl_max"
echo "trim_dac.half_step_ua = $&half_ua"
echo "trim_dac.half_step_lsb = $&half_lsb"

* supply current with the dac running
meas tran idd avg vdd#branch from=40u to=41u
let idd_ua = -idd * 1e6
echo "trim_dac.idd_with_bias_ua = $&idd_ua"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
