bias start-up after enable and after a supply ramp
.include $ROOT/ip/bias.spice
.option method=gear reltol=1e-4

* enable step at 2 us
vdda vdda 0 {vdd}
bena ena 0 v = v(vdda) * min(max((time - 2u) / 5n, 0), 1)
benba enba 0 v = v(vdda) * (1 - min(max((time - 2u) / 5n, 0), 1))
xa vdda 0 0 ena enba vbna vbpa vcna vcpa voka vrefa bias

* ramp of 10 us with enable tied high
vddr vddr 0 pwl(0 0 10u {vdd})
xr vddr 0 0 vddr 0 vbnr vbpr vcnr vcpr vokr vrefr bias

* copies of the diodes at the diode voltage
eqa qna 0 vbna 0 1
vpa qna qna2 0
xpa qna2 vbna 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
eqr qnr 0 vbnr 0 1
vpr qnr qnr2 0
xpr qnr2 vbnr 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
epa qpa 0 vbpa 0 1
vqa qpa2 qpa 0
xqa qpa2 vbpa vdda vdda sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u

* mirror loads of the core
cna vbna 0 1p
cpa vdda vbpa 1p
cca vcna 0 1p
cda vdda vcpa 1p
cnr vbnr 0 1p
cpr vddr vbpr 1p
ccr vcnr 0 1p
cdr vddr vcpr 1p

.control
save vdda vpa#branch vpr#branch vqa#branch vdda#branch vbna vbpa vcna vcpa vrefa voka vbnr vrefr vokr
tran 2n 30u

* power-down and running current
meas tran ipd avg vdda#branch from=1u to=1.9u
meas tran ion avg vdda#branch from=28u to=29.9u
let ipd_na = -ipd * 1e9
let idd_ua = -(ion + vqa#branch[length(vqa#branch) - 1]) * 1e6
echo "bias.ipd_na = $&ipd_na"
echo "bias.idd_ua = $&idd_ua"

* final values
meas tran inf find vpa#branch at=29.9u
meas tran ipf find vqa#branch at=29.9u
meas tran vbn find v(vbna) at=29.9u
meas tran vbp_end find v(vbpa) at=29.9u
meas tran vcn find v(vcna) at=29.9u
meas tran vcp_end find v(vcpa) at=29.9u
meas tran vref find v(vrefa) at=29.9u
meas tran vok find v(voka) at=29.9u
let ibn_ua = inf * 1e6
let ibp_ua = ipf * 1e6
let vsg_bp = v(vdda)[0] - vbp_end
let vsg_cp = v(vdda)[0] - vcp_end
echo "bias.ibias_n_ua = $&ibn_ua"
echo "bias.ibias_p_ua = $&ibp_ua"
echo "bias.vbn_v = $&vbn"
echo "bias.vsg_bp_v = $&vsg_bp"
echo "bias.vcn_v = $&vcn"
echo "bias.vsg_cp_v = $&vsg_cp"
echo "bias.vref_v = $&vref"
echo "bias.vok_v = $&vok"

* last entry into the 5% band after enable
let lo = inf * 0.95
let hi = inf * 1.05
meas tran t_en_lo when vpa#branch=lo rise=last
meas tran t_en_hi when vpa#branch=hi fall=last
let t_en = t_en_lo
if t_en_hi > t_en_lo
  let t_en = t_en_hi
end
let en_us = (t_en - 2u) * 1e6
echo "bias.start_en_us = $&en_us"
meas tran t_ok_en when v(voka)=1.5 rise=1
let ok_en_us = (t_ok_en - 2u) * 1e6
echo "bias.vok_after_en_us = $&ok_en_us"

* last entry into the 5% band after the ramp
meas tran infr find vpr#branch at=29.9u
let lor = infr * 0.95
let hir = infr * 1.05
meas tran t_r_lo when vpr#branch=lor rise=last
meas tran t_r_hi when vpr#branch=hir fall=last
let t_r = t_r_lo
if t_r_hi > t_r_lo
  let t_r = t_r_hi
end
let ramp_us = (t_r - 10u) * 1e6
echo "bias.start_ramp_us = $&ramp_us"
meas tran t_ok_r when v(vokr)=1.5 rise=1
let ok_ramp_us = (t_ok_r - 10u) * 1e6
echo "bias.vok_after_ramp_us = $&ok_ramp_us"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
