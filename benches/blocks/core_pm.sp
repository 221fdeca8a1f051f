core follower phase margin at VDD/2 by the Tian method, bias block and switches as transistors
.include $ROOT/ip/bias.spice
.include $ROOT/ip/switches.spice

* the supply and enable ramp up only in the power-up transient of the control section
vdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
ven en 0 dc {vdd} pwl(0 0 0.5u {vdd})
venb enb 0 0
xbias vdd 0 0 en enb vbn vbp vcn vcp vok vref bias

vin sig 0 dc {vdd/2}
rs sig in 1k
xcore vdd 0 0 inp inn out vbn vbp vcn vcp en enb trim_a trim_b core
cl out 0 5p
rl out 0 20k

* probe between out and the feedback gate, switches in the follower state
vt out fb dc 0 ac 0
it 0 fb dc 0 ac 0
xsw vdd 0 0 in fb inp inn mid 0 vdd 0 vdd 0 vdd switches

* mid-scale dac current
ia trim_a 0 5u
ib trim_b 0 5u

.csparam supply={vdd}

.control
save out fb vt#branch vbn

* The bias block starts only from a supply ramp. Newton starts from the end of
* a power-up, and a transient with the sources ramped in 5 us takes over where
* that fails, so the supply and enable are held at their final values from here on.
tran 2n 8u uic
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
optran 1 1 0 10n 20u 5u

* a bias block that did not start leaves out far from the input
op
let out_error_mv = 1e3 * (v(out) - supply/2)
echo "out_error_mv = $&out_error_mv"

alter vt ac = 1
ac dec 40 10 1g
alter vt ac = 0
alter it ac = 1
ac dec 40 10 1g

let t = -1/(1-1/(2*(ac1.i(vt)*ac2.v(fb) - ac1.v(fb)*ac2.i(vt)) - ac1.v(fb) - ac2.i(vt)))
let tdb = vdb(t)
let tph = 180 + 180/pi*cph(t)
meas ac f_mid when tdb=0
meas ac phase_mid find tph when tdb=0
meas ac gain_mid_db find tdb at=10
let ugb_mid_mhz = f_mid/1e6
echo "ugb_mid_mhz = $&ugb_mid_mhz"
if abs(op1.out_error_mv) < 50
  let pm_mid_deg = phase_mid
  echo "pm_mid_deg = $&pm_mid_deg"
end
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
