lonvet follower loop gain by the Tian method, probe between out and the feedback gate
.include $ROOT/benches/lib/environment.spice
.include $ROOT/ip/lonvet_analog.spice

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
op

* output at 0.1 V
alter vsig dc = 0.1
alter it ac = 0
alter vt ac = 1
ac dec 20 1k 10g
alter vt ac = 0
alter it ac = 1
ac dec 20 1k 10g

* output at VDD/2
let level = supply/2
alter vsig dc = $&level
alter it ac = 0
alter vt ac = 1
ac dec 20 1k 10g
alter vt ac = 0
alter it ac = 1
ac dec 20 1k 10g

* output at VDD-0.1 V
let level = supply - 0.1
alter vsig dc = $&level
alter it ac = 0
alter vt ac = 1
ac dec 20 1k 10g
alter vt ac = 0
alter it ac = 1
ac dec 20 1k 10g

* return ratio from each pair of runs
let t_low = -1/(1-1/(2*(ac1.i(vt)*ac2.v(sense) - ac1.v(sense)*ac2.i(vt)) - ac1.v(sense) - ac2.i(vt)))
let t_mid = -1/(1-1/(2*(ac3.i(vt)*ac4.v(sense) - ac3.v(sense)*ac4.i(vt)) - ac3.v(sense) - ac4.i(vt)))
let t_high = -1/(1-1/(2*(ac5.i(vt)*ac6.v(sense) - ac5.v(sense)*ac6.i(vt)) - ac5.v(sense) - ac6.i(vt)))
let db_low = vdb(t_low)
let db_mid = vdb(t_mid)
let db_high = vdb(t_high)
let ph_low = 180 + 180/pi*cph(t_low)
let ph_mid = 180 + 180/pi*cph(t_mid)
let ph_high = 180 + 180/pi*cph(t_high)
wrdata stab_loop.txt db_low ph_low db_mid ph_mid db_high ph_high
meas ac f_low when db_low=0
meas ac f_mid when db_mid=0
meas ac f_high when db_high=0
meas ac pm_low_deg find ph_low when db_low=0
meas ac pm_mid_deg find ph_mid when db_mid=0
meas ac pm_high_deg find ph_high when db_high=0
meas ac a0_mid_db find db_mid at=1k
let ugb_mhz = f_mid/1e6
echo "ugb_mhz = $&ugb_mhz"
let ugb_low_mhz = f_low/1e6
let ugb_high_mhz = f_high/1e6
echo "ugb_low_mhz = $&ugb_low_mhz"
echo "ugb_high_mhz = $&ugb_high_mhz"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
