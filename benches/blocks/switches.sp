switches feedback gate resistance, divider settling and current
.include $ROOT/ip/switches.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* feedback gate closed, input gate open, divider off
vselc selc 0 {vdd}
vselcb selcb 0 0
vfbo fbo 0 0
vfbob fbob 0 {vdd}
vdiv div 0 0
vdivb divb 0 {vdd}
vin in 0 {vdd/2}
vx x 0 0
bout drive 0 v={0.1 + v(x) * (vdd - 0.2)}
vac drive out dc 0 ac 0
iload inn 0 dc 10u ac 0
cinn inn 0 0.4p
cinp inp 0 0.4p
xdut vdd 0 0 in out inp inn mid selc selcb fbo fbob div divb switches

.control
save out inn x

* on-resistance from 0.1 V to vdd - 0.1 V
dc vx 0 1 0.01
let ron = (v(out) - v(inn)) / 10u
meas dc ron_max max ron
meas dc ron_min min ron
let ron_max_kohm = ron_max / 1e3
let ron_min_kohm = ron_min / 1e3
echo "switches.ron_max_kohm = $&ron_max_kohm"
echo "switches.ron_min_kohm = $&ron_min_kohm"

* pole of the closed gate into 0.4 pF of input gates
alter iload dc = 0
alter vac ac = 1
set f_pole_min = 1e12
foreach level 0 0.1 0.2 0.3 0.4 0.45 0.5 0.55 0.6 0.7 0.8 0.9 1
  alter vx dc = $level
  ac dec 40 1e6 1e11
  let gain = vdb(inn) - vdb(out)
  let f3db = 1e11
  meas ac f3db when gain=-3 fall=1
  if f3db < $f_pole_min
    set f_pole_min = "$&f3db"
  end
  destroy ac1
end
let pole_min_mhz = $f_pole_min / 1e6
echo "switches.pole_min_mhz = $&pole_min_mhz"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
