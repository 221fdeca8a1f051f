* follower loop gain at VDD/2 by the Tian method, probe between out and the feedback gate

* the supplies ramp up only in the power-up transient of the control section
vdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
vl vddl 0 dc {vddl} pwl(0 0 0.2u {vddl})
vagnd agnd 0 0
xsub agnd sub bench_substrate

vsig sig 0 dc {vdd/2}
rsig sig in 1k
xdut vdd 0 sub vddl in out sense en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load
vt out sense dc 0 ac 0
it 0 sense dc 0 ac 0

ven en 0 {vddl}
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=32
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0

.csparam supply={vdd}
.csparam logic_supply={vddl}

.control
* The direct operating point does not converge at reltol 1e-4 from the solver's
* own start (the bias loops and the vok comparator). Newton starts from the end
* of a power-up with enable high, whose start-up needs steps of a few ns at
* ss_cold. Where that fails, a transient with the supplies ramped in 3 us takes
* over, so the supplies are held at their final values from here on.
tran 2n 8u uic
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vl[pwl] = [ 0 $&logic_supply 1 $&logic_supply ]
optran 1 1 0 2n 8u 3u
alter vt ac = 1
ac dec 20 100 10g
alter vt ac = 0
alter it ac = 1
ac dec 20 100 10g
let t_mid = -1/(1-1/(2*(ac1.i(vt)*ac2.v(sense) - ac1.v(sense)*ac2.i(vt)) - ac1.v(sense) - ac2.i(vt)))
let db_mid = vdb(t_mid)
let ph_mid = 180 + 180/pi*cph(t_mid)
meas ac f_unity when db_mid=0
meas ac pm_deg find ph_mid when db_mid=0
meas ac a0_db find db_mid at=100
let loop_ugb_mhz = f_unity/1e6
echo "loop_ugb_mhz = $&loop_ugb_mhz"
echo "loop_pm_deg = $&pm_deg"
echo "loop_a0_db = $&a0_db"
shell sh @root@/benches/lib/cpu_time.sh
.endc
