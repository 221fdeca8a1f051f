* start of the trim current after an enable step, at code 0 with the summing
* nodes held

* enable step at 1 us, bias and dac together as in the circuit, from sources
* whose corners are breakpoints of the run
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.005u {vdd})
venb enb 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
xb vdd 0 0 en enb vbn vbp vcn vcp vok vref bias
cn vbn 0 1p
cp vdd vbp 1p
ccn vcn 0 1p
ccp vdd vcp 1p

* code 0 puts every unit on trim_b
vlow low 0 0
xd vdd 0 0 vbn vref en enb low vdd low low low low low low vdd vdd vdd vdd vdd vdd ta tb trim_dac
va ta 0 {vdd - 0.5}
vb tb 0 {vdd - 0.5}

.control
save va#branch vb#branch en
tran 2n 6u
let trim = va#branch - vb#branch
wrdata dac_start.txt trim v(en)
let trim_final_ua = trim[length(trim) - 1] * 1e6
echo "trim_final_ua = $&trim_final_ua"
shell sh @root@/benches/lib/cpu_time.sh
.endc
