* bias current after an enable step, and vok on a slow supply sweep

* enable step at 2 us, from sources whose corners are breakpoints of the run
vdda vdda 0 {vdd}
vena ena 0 pwl(0 0 2u 0 2.005u {vdd})
venba enba 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
xa vdda 0 0 ena enba vbna vbpa vcna vcpa voka vrefa bias

* copy of the n diode at the diode voltage reads the bias current
eqa qna 0 vbna 0 1
vpa qna qna2 0
xpa qna2 vbna 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cna vbna 0 1p
cpa vdda vbpa 1p
cca vcna 0 1p
cda vdda vcpa 1p

* up to 3.6 V in 200 us, hold, back down, with enable tied high
vdds vdds 0 pwl(0 0 200u 3.6 220u 3.6 420u 0)
xs vdds 0 0 vdds 0 vbns vbps vcns vcps voks vrefs bias
cns vbns 0 1p
cps vdds vbps 1p

.control
save vpa#branch ena voka vdds voks

* replica current after enable, for the fit of the model's bias
tran 1n 6u
wrdata bias_start.txt vpa#branch v(ena)

tran 20n 420u
let half = 1.5
meas tran t_rise when v(voks)=half rise=1
meas tran t_fall when v(voks)=half fall=1
meas tran vok_rise_v find v(vdds) at=t_rise
meas tran vok_fall_v find v(vdds) at=t_fall
echo "vok_rise_v = $&vok_rise_v"
echo "vok_fall_v = $&vok_fall_v"
shell sh @root@/benches/lib/cpu_time.sh
.endc
