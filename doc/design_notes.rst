Design notes
============

Each entry is a design failure met while building the circuit, with its
cause and its fix. Figures come from the block benches in ``benches/blocks``
on the schematic, unless the entry names another run.

Core
----

P-tail cascode out of saturation at ss_cold
   With the input at mid the PMOS tail cascode had 0.13 V across it against
   the 0.15 V it needs, because vcp sits only about 0.29 V below vbp. Both
   tail cascodes were removed, which also gained about 5 dB of loop gain at
   0.2 V from each rail.

Lower current sinks short of headroom
   The folded-cascode sinks had 0.25 V where 0.21 V is needed at tt, because
   vcn is only 0.22 V above vbn. The NMOS cascodes were made wide, so they run
   at low current density and leave about 0.3 V on the sinks.

Phase margin and bandwidth at VDD/2
   The first compensation (2 pF with 540 ohm) gave 62 degrees and 15.6 MHz at
   mid-scale. The nulling resistor was raised to 2.9 kohm, which puts the zero
   near the output pole, and the Miller capacitors were set to 2.4 pF each.
   This gives 67 degrees and 27 MHz at tt.

Large offset and tracking error with mismatch
   The first cut had 1 to 4.4 mV of offset over five seeds, tracking error up
   to 8.7 mV and up to 3 mV left at 0.5 V after a trim at VDD/2. The folding
   current sources dominated the mismatch, and unequal pair gm made the trim
   gain differ between the ends of the range (2.3 against 4.8 mV/uA). The
   upper sources now run 3 um long from a local diode, the lower mirror is
   2 um long, and the pairs (NMOS 80/2, PMOS 120/1) have equal gm.

Mirror pole of a long lower mirror
   At 4 um the lower mirror's gate pole cut the phase margin to 62 degrees.
   It was set to 2 um.

Floating mirror gate in power-down
   With the bias lines at the rails the lower mirror gate was held by leakage
   only, anywhere from 0.15 to 1.5 V, and the power-down operating point at
   ss_cold needed gmin stepping. An NMOS switch on enb_h now holds it at vss.

Phase margin of the drawn core against the whole follower
   The rows pm_core of ``signoff/core.toml`` and pm_mid of ``stab`` claim
   the same loop, but gave 60.8 and 72.5 deg at ff_hot in the whole run at
   commit e15df0c. ``benches/blocks/core_pm.sp`` closed the follower through
   2 kohm and 0.2 pF in place of the feedback gate. That is twice the gate's
   resistance at ss_cold and about five times its resistance at ff_hot, and
   with the input pairs' capacitance on inn it puts a pole near 140 MHz,
   about 13 degrees at the 34 MHz crossover by hand estimate. ``stab``
   closes the loop through the real gate. The core's bench now closes it
   through the switches block in the follower state, as the whole analog
   does, and gives 72.8 deg at ff_hot (``signoff sim signoff/core.toml pm
   --corner ff_hot``), 0.3 deg from ``stab``. The bench still takes ideal
   5 uA trim currents and leaves out the wire loads of ``lonvet_analog``.

Slow wake with the input at ground
   A wake from a long power-down with the input at 0 V through 1 kohm and
   code 32 held crept towards its final value with a time constant of about
   2 us. ``wake_low`` gave 2.73 us at tt, 2.61 us at ss_cold, 2.23 us at
   ff_hot and 4.06 us at ss with 3.6 V and 0 C, against 3 us, and at the
   last of these the output was still 1.3 mV above its final value 3 us
   after the enable (extracted core, nominal devices, ``signoff sim`` on the
   circuit of commit 71f64e1). ``wake`` and ``wake_code`` wake with the input
   at VDD-0.2 V, and no bench had woken the buffer near ground.

   With the NMOS pair off at a 0 V common mode and the load drawing almost
   nothing near ground, the output NMOS had to sink the class-AB minimum
   current of the output PMOS, 14 to 20 uA in the core's block bench, in
   deep triode with a few millivolts across it. The floating PMOS held pg at
   vfp plus its own gate voltage, so ng had to climb to about 2.6 V, the
   output moved about 1 mV per volt of ng, the loop gain fell to about one
   and ng crept at the first stage's own pole. At the top of the range the
   floating NMOS drags ng down with pg and the output NMOS turns off, and the
   same block bench woke to VDD in 0.86 us.

   The floating PMOS and its replica are now 6u/2u and 2u/2u, in place of
   18u/1u and 6u/1u. The replica's overdrive is about twice that of xmps1,
   so with the whole branch current in the floating PMOS, pg rises far
   enough to turn the output PMOS off (0.3 to 1.2 uA left in the block bench
   at 0 V). Both floating devices still match their replicas in current
   density, so the quiescent point holds. ``wake_low`` now gives 0.12 us at
   tt, 0.25 us at ss_cold, 0.73 us at ff_hot and 0.28 us at ss with 3.6 V
   and 0 C, and at that crossing 0.44 to 0.56 us with the input at 1, 2, 5
   and 10 mV (extracted core, ``signoff sim``). The output reaches its final
   value within about 2 us and holds it to the end of the 10 us record.

   Attempts that were not kept, on the core's block bench with ideal bias
   lines and the input at 0 V at tt, ss_cold, ff_hot and the two crossings:
   the output NMOS two, three and four times wider with its replica (0.97
   to 3.33 us, not monotonic in the width, because the drive into ng, the
   error times the PMOS pair's gm, shrinks with the output); the PMOS tail
   doubled, standing in for moving the idle NMOS tail into the PMOS pair
   (1.83 us at tt and 2.26 us at ss with 3.6 V and 0 C); the lower mirror
   twice as wide for more first-stage gain (3.30 us at that crossing). On
   the whole circuit, the floating PMOS and replica at 6u/1u and 2u/1u gave
   up to 1.16 us on the schematic with the creep still there, and at
   4.5u/1u and 1.5u/1u 0.10 to 0.90 us on the extracted core with a 1 mV
   creep left.

Comparator and switches
-----------------------

Comparator decisions followed the previous decision
   With the NAND latch loading the StrongARM outputs directly, the load on
   each side depended on the held state, and decisions on plus or minus 1 mV
   repeated the old dec. Two equal inverters on each side now isolate the
   latch.

Comparator kickback onto mid
   A 6u/0.5u input pair kicked mid by about 10 mV through the divider. A
   4u/0.5u pair (2 um2, the least the matching allows) and 2.5 pF on mid
   bring it to about 5 mV, which settles long before the next follow phase.

Feedback gate pole
   The input pairs load inn with about 0.37 pF, more than first assumed, so a
   4u/8u gate (1.39 kohm at ss_cold) put its pole near 270 MHz. The gate was
   widened to 6u/12u, 0.94 kohm and 424 MHz at ss_cold, above ten times the
   UGB.

Bias and trim DAC
-----------------

Start-up skipped on a supply ramp with enable high
   On a 10 us ramp the mirror capacitances pulled the sense node up with the
   supply, so the kick never fired and both loops stayed off. A 0.2 pF
   capacitor holds the sense node down and a small capacitor from vdd lifts
   the start node, so the kick fires during the ramp.

vok rose before vref had settled
   On a fast ramp the supply comparator decided while vref was still settling
   after the kick, so vok rose too early. The vok pull-up is now a long PMOS
   into 0.5 pF, which delays the rise by about 1 us.

Trim range short of 16 mV at ss_cold
   With the unit resistor at 51.5 um the unit current was 0.182 uA at ss_cold,
   for a range of 15.4 mV. The resistor was shortened to 49 um, and the unit
   is now 0.191 uA at ss_cold, 27 C.

vok rise too close to 3.0 V at ss_cold
   vok rose at 2.945 V at ss_cold on nominal devices, while the mismatch of
   vref, the supply comparator and the divider ratio is about 18 mV referred
   to VDD, so a die three sigma off would never raise vok at 3.0 V and never
   calibrate. The lower divider resistor was lengthened from 22.4 to 22.63 um
   and the hysteresis resistor shortened from 10 to 5.7 um. vok now rises at
   2.907 V at ss_cold and falls about 50 mV lower, and ``vokramp`` runs with
   five seeds at every corner. The seeds then spread the rise over 2.80 to
   2.98 V (``signoff sim signoff/lonvet.toml vokramp --samples 5`` at each
   corner, with the keeper below), a sigma of 55 to 71 mV, far above the
   estimate of 18 mV, and the row was met with 1 mV to spare at ff_hot.

vok spread set by the npn pair
   With mismatch switched on for one group of devices at a time in a fast
   ramp deck at ff_hot, the npn pair of the PTAT loop gave 59 to 64 mV of
   the 73 mV sigma referred to VDD, the PMOS mirror 16 to 22, the divider 10
   to 14 and the comparator pair 9. The kit gives each npn instance its own
   emitter area error of 10 %, whatever its nx, and vref carries the dvbe
   error about six times over. A first attempt built both sides of the dvbe
   pair from eight instances (eight unit emitters against eight instances
   of nx=8), with a 12u/12u PTAT mirror, a 2 um wide divider and a larger
   supply comparator at the same currents and ratios. On the bias alone the
   five seeds spread over 2.840 to 2.942 V, a sigma of 25 to 35 mV. In a
   whole ``.ci/run`` of commit da39169 the rows vok_level and startup were
   met, but the ``wake`` output at ss_cold was still moving by about 1 mV
   per 0.1 us at the end of the record (settling error), and ``dcshift`` at
   ss_cold stopped with the time step too small at the unit emitter. The
   change was taken back, so the spread of 2.80 to 2.98 V stands. Sixteen
   instances a side gave 10 to 15 mV on the bias alone but stopped one
   ``bias_vref`` run the same way. Wider xm12 and xm13 slowed vref on a fast
   ramp so that vok rose near 2.0 V. The next attempt must keep the bias
   settling after a wake as it is now.

vok spread at three sigma of 30 samples
   The row vok_level now takes 30 samples at every corner and judges the
   mean plus and minus three sigma against 2.8 to 3.0 V. On the bias of
   commit 4797b02, 30 samples at ss_cold rose at 2.8975 V mean with a sigma
   of 47 mV, so the upper bound was 3.039 V. Four attempts were run on
   copies of the bias with ``signoff sim`` of ``vokramp`` at 30 or 100
   samples (schematic):

   1. Eight unit emitters against eight instances of nx=8, the PTAT mirror at
      4u/8u, a 16u/4u supply comparator pair with 4u/8u loads and a 2 um wide
      divider: a sigma of 27 mV over 97 samples at ss_cold (mean 2.909 V).
      With mismatch on one device class at a time the npn arrays gave 26 mV,
      the MOS devices 10 and the resistors 5.
   2. Sixteen unit emitters at twice the current (two mirror units and two
      xm12) against sixteen instances of nx=8, so that dvbe is VT ln 16, and
      vref from four xm14 into four emitters: a sigma of 18 to 22 mV, but the
      wake at codes 0 and 63 took 0.92 us at tt. The kick pulls vbg low, the
      four xm14 drove vref to 1.56 V, and vref then fell with the slow PTAT
      loop.
   3. The mirror back at 4u/4u, one xm12 (dvbe = VT ln 8), one xm14 into four
      emitters at a quarter of the density, with a series resistor of two
      thirds of xr2 that adds VT ln 4 and so keeps vref and its slope: a
      wake of 0.45 to 0.54 us, but a sigma of 26 to 30 mV (MOS 17, npn 20 at
      tt) and a lower bound of 2.74 V at ff_hot.
   4. The arrays and mirrors of attempt 2 with the reference output of
      attempt 3: the wake took 0.81 us at every corner, set by the PTAT loop
      on 2 uA.

   5. The PTAT loop of attempt 4 on 4 uA (xr2 halved, xr3 at twice the
      width, xr3b at half of xr2, the current check xm40 at half its width),
      with the 2 um wide divider's lower resistor at 102.7 um to bring the
      mean rise near 2.90 V: the wake at codes 0 and 63 took 0.25 to 0.44 us
      on nominal devices (``wake_code`` at each corner), and ``vokramp`` at
      30 samples gave a sigma of 16.8, 18.1 and 21.1 mV and three-sigma
      bounds of 2.851 to 2.952, 2.840 to 2.949 and 2.833 to 2.960 V at
      ss_cold, tt and ff_hot, all 90 runs through. The row was met. But in a
      whole ``.ci/run`` on a clean clone of commit 7e38fd7, three runs on
      nominal devices stopped with the time step too small: ``cal`` at
      ff_hot at 1.92 us, ``dcshift`` at tt at 0.15 us and the model bench's
      transistor deck with the aggressor at tt at 0.15 us (see below), so the
      rows function, dc_shift and model_wake had no figure there.

   For one whole run the bias of commit 4797b02 came back, with the level
   shifters and ``vokramp`` as they were (a clean clone of commit 15919e6).
   That run stopped more often: 8 of the 90 ``vokramp`` runs (4 at tt, 4 at
   ff_hot), ``dcshift`` and the model's transistor deck with the aggressor
   at ss_cold at 1.81 us, and ``wake_code`` at ss_cold with code 63. Its
   model bench gave 9.96 % and 6.63 % at tt and 9.58 % and 31.4 % at ff_hot.
   Attempt 5 stands: it meets vok_level at every corner, and its whole run
   stopped in fewer runs. The rows whose runs stop stand in
   ``signoff/pending``.

Main-loop kick held by the PTAT loop
   With the PTAT loop on 4 uA the model's bias record shows the main loop's
   current at 88 uA, eleven times its final value, 0.06 us after enable at
   ss_cold, and back within 5 % 0.45 us after enable; the bias of commit
   4797b02 gave 79 uA and 0.42 us in the same deck. The kick of both loops
   ends only when the sense node sees both loops carry current in series.
   Two ways of ending the main loop's kick sooner were tried and taken back:

   1. The sense node read the main loop alone, and the PTAT loop had its own
      kick (xm31 from vbg into a1 while a copy of the PTAT current was under
      the 1 uA that the main loop sinks, with y held high in power-down, so
      the PTAT kick waited for the main loop). The wake at codes 0 and 63
      took 0.29 to 0.38 us, and the model bench gave 1.5 % and 7.8 % at
      ss_cold, but 41.5 % and 27.8 % at ff_hot, where vref came late; two of
      30 ``vokramp`` seeds stopped at tt, and the operating point of the
      model's loop deck failed at tt.
   2. The same with y held low in power-down and the PTAT kick a NOR of y and
      enb_h, so that both loops start together: the wake took 0.35 to 0.43
      us, but the loop deck's operating point failed at tt and the model's
      bias deck stopped at ss_cold 0.1 us after enable.

   A weaker main kick (xm30 at 0.5u/4u or 0.5u/10u) lowered the peak to 27
   or 16 uA but took 0.54 or 0.69 us into the band at ss_cold. The kick
   stayed as it was in attempt 5.

vokramp stopped while vok rose
   With KLU, some seeds stopped with the time step too small at the PTAT
   loop's transistor xq1 just as vok switched: one of five at ff_hot with
   the default largest step, three of fifteen at tt and ss_cold with the step
   held to 20 ns. Each of these decks ran through with the default sparse
   solver and gave the same level as any run that passed, to 2 uV.
   ``vokramp`` keeps the sparse solver, at 15 to 22 CPU-seconds a run.

Time step too small at the unit emitter
   Several runs stop with the time step too small at xq1, the unit emitter
   of the PTAT loop: some ``vokramp`` seeds with KLU (see above), the
   start-up fault without its capacitors at ff_hot, and one of the nine runs
   of ``benches/blocks/trim_dac_unit.sp`` at ff_hot, at 1.498 us just before
   the enable (``make characteristics``). The last stopped with KLU or
   without, and with an NMOS clamp from the emitter to vss in power-down. With
   40 fF on the vok Schmitt trigger's output (below), all nine ran through,
   and so did the ``bias_vref`` run at ff_hot that had stopped at 1.5 us
   (``make characteristics`` on commit dfb50b2).

Time step too small at the edges of the supply detector
   A power-up deck of the whole analog (enable at 1 us, code fixed, 4.5 us,
   40 samples a corner, kept out of the project as a one-off run) stopped
   with the time step too small in 5, 11 and 4 of 40 runs at tt, ss_cold
   and ff_hot on the bias of commit 4797b02. The stops come at edges: while
   the vok gate switches, about 1 us after enable, at the enable itself, at
   the corner of the supply ramp, and with enable low at 0.1 to 0.2 us of the
   supply ramp, when the level shifters switch. The device named is always
   the first bipolar transistor of the list, xq1; with a PNP of the kit put in
   its place for a trial, the PNP was named. A failing seed failed at the same
   instant with reltol 1e-2, vntol 1 mV, abstol 1 uA or itl4 100, so the solver
   finds no solution at any step there and the named device is not the cause.
   On copies of the bias in ``vokramp`` at 100 samples: every NMOS of the bias
   on vss gave no stop at tt and ss_cold but 6 at ff_hot; the substrate tie
   held by an ideal source gave 5 at tt; the three long narrow devices
   (l/w 80 to 530) split into series stacks gave 2 at tt, as before. A copy
   of the kit with the hv NMOS junction series resistances set to zero gave
   no stop in 100 ``vokramp`` seeds at ss_cold but 9 of 40 in the power-up
   deck at tt. The cause has not been found.

   Two changes lowered the count and stand with attempt 5 above. The logic
   gates of the bias
   (start-up NOR, vddok inverter, vok gate, Schmitt trigger, output
   inverter, the PTAT kick's inverter) and the level shifters take their
   NMOS bulks from local vss taps rather than the analog substrate tie;
   they switch rail to rail, so a few millivolts on the tie do not move
   them. With the bias of attempt 1 above, the power-up deck then ran 40 of
   40 at every corner, against 34 of 40 at tt before. A Schmitt trigger on
   okn gives the vok gate one fast edge in place of a slow crossing (a plain
   inverter there stopped 11 of 100 ``vokramp`` seeds at tt). And
   ``vokramp`` holds its time step to 5 ns: 1 stop in 100 seeds at tt, against
   2 in 30 with 20 ns, at 15 to 25 CPU-seconds a run. With the bias of
   attempt 5, the power-up deck stopped in 3, 0 and 1 of 40 runs (tt,
   ss_cold, ff_hot), all but one at 0.1 to 0.15 us of the supply ramp with
   enable low, where a node of the vok gate's pull-up stack ran away to
   -4 V in the solver. In the whole run at 7e38fd7 three runs on nominal
   devices stopped (attempt 5 above).

   With the floating pair of the present output stage, ``wake_code`` at
   ff_hot and code 0 stopped 0.92 us after its second enable, at the flip
   of the Schmitt trigger on okn. A rerun that saved every node showed okb
   falling from 3.32 V, with tn and tp following and the step collapsing;
   okb, tn and tp carried only the junctions of minimum devices. okb now
   carries 40 fF (xc9), so the flip takes a few nanoseconds, and that run
   goes through. ``cal`` at ff_hot, which had stopped at 1.92 us (about
   0.9 us after its enable) in the whole run at 7e38fd7, ran through on
   nominal devices and five seeds with this circuit (``signoff sim``). The
   capacitor first went to vss. On the supply ramp of ``vokramp`` it then
   held okb low while the gate's devices had no drive, so vok rose at about
   0.65 V of supply in most of the 30 samples at ss_cold (``make signoff``
   on commit 65caeb6). To vdd, okb follows the supply on a ramp and vok stays
   low, and ``vokramp`` gives 2.851 to 2.952 V at ss_cold (sigma 16.8 mV).

Trim current late after a wake
   On the block bench ``trim_dac_wake`` (vref and vbn stepped at enable, the
   summing nodes held at VDD-0.3 V) the differential trim current reached 1 %
   of its final value 0.69 to 0.83 us after enable at codes 0 and 63. The V/R
   loop needed about 0.15 us to slew its 0.2 pF compensation node from a 2 uA
   tail, and the gate line, 84 unit gates on the 4 uA of a 20-unit diode bank,
   then charged for about 0.3 us and settled with an 80 ns time constant. The
   loop now has a 4 uA tail and a 25 um2 capacitor, the unit resistor carries
   8 uA so that the mirror gate node falls quickly, the diode bank has 60 units
   on 12 uA, and a booster charges the line from the supply until a sense bank
   draws its reference. The current reaches 1 % in 143 to 165 ns and 0.3 % in
   162 to 257 ns on nominal devices, and 1 % within 218 ns over five seeds at
   each corner.

Sense node coupled into the gate line
   When the booster stopped, its sense node fell from about 1.6 V to 0.15 V and
   coupled about 10 fC into the gate line through the drain overlap of the
   sense units and the follower's gate. This held the current 1 to 2 % low for
   about 0.2 us at ss_cold. The catch xm19, whose gate sits a diode step above
   the line, now stops the sense node about 0.3 V above vgu.

Booster follower on at ff_hot
   With the catch level 0.56 V above vgu the follower still conducted at 85 C
   on fast devices and raised the unit current by about 6 %. A wider catch
   diode brings the level to about 0.3 V, and a level of 0.24 V changes the
   unit current at ff_hot by less than 0.05 % from there.

Unit current drift from a narrow catch source
   A 0.5 um wide PMOS first fed the catch 0.55 uA into the gate line. Its ratio
   to the 2 um mirror units moved with temperature, so the unit current fell
   0.2 % more from 0 to 85 C than before. The catch now takes one whole mirror
   unit, which counts in the 12 uA of the diode bank.

Booster stop point
   The booster stops well above the ratio of xm9 to the sense bank, because
   the sense units and xm9 sit at other drain voltages during the wake than
   the diode bank, and the offset moves with the corner. With ten sense units
   the line overshot by 6 to 12 % and the diode bank needed about 0.1 us more
   to pull it back. Eleven units leave at most 3 % of overshoot (ff_hot) on
   nominal devices.

Supply rejection of the faster V/R loop
   Doubling the tail current raised the shift of vr between 3.0 and 3.6 V from
   2.4 to 2.6 mV (ideal vref, tt), because only one drain of the input pair
   moves with the supply. The pair was lengthened from 2 to 4 um, which gives
   1.6 mV. The unit current on ``trim_dac_unit`` at tt now moves 1.08 % between
   3.0 and 3.6 V, against 1.14 % before.

Trim step above 0.6 mV at ss_cold
   ``cal`` gave a step of 0.603 mV at ss_cold on nominal devices before this
   change. The unit resistor was lengthened so that the unit current is 1.5 %
   lower, which gives 0.594 mV there and a range of plus or minus 17.07 mV at
   ff_hot, the lowest of the three corners.

Whole-circuit wake set by vref
   The trim current now follows vref within about 0.15 us, so the wake of the
   whole circuit at codes 0 and 63 follows the bias. In a power-up run of the
   whole analog with the input at VDD-0.2 V, vref dips to 0.83 V at ss_cold
   and recovers only after 1.5 us, and the output settles within 1 mV in 0.24
   to 1.08 us after enable. With the DAC fed a settled vref that rises with a
   60 ns time constant at enable, the output settles in 0.22 to 0.46 us at
   codes 0, 32 and 63 at every corner.

Whole-circuit benches
---------------------

No operating point at reltol 1e-4
   With the bias running, the direct operating point of the whole circuit
   failed, and so did gmin and source stepping and the transient fallback.
   Every transient bench starts at zero with ``uic`` and ramps vdd in 0.5 us
   and vddl in 0.2 us, which is a power-up. ``stab`` and ``track`` find
   their operating point by a transient with the supplies ramped
   (``optran``).

   Two causes were found in the bias. With the kick off, the start-up sense
   node was held only by its capacitor and by leakage, so a state with the
   PTAT loop off, the sense node high and vok high was a valid DC solution.
   A leak of about 14 nA at the unit emitter was enough for the operating
   point to land there, with vref at 0.22 V. The keeper xm29 (about 0.5 uA
   with enable high) now pulls the sense node low whenever either loop
   stops, and the same leak gives vref 1.038 V.

   The second cause is the vok hysteresis. Along the gmin stepping path the
   shunts raise the PTAT current by up to 34 %, so vref sits above the
   divider tap until near the end, and xm51 turns that late crossing into a
   fold with two branches. On the bias alone at 18 supplies from 2.80 to
   3.65 V per corner, gmin stepping failed at 3 of 18 points at tt and 4 at
   ff_hot. With xm51 removed it converged at every point, but that removes
   the hysteresis, which the vok_level row needs, so it was kept. The fold
   lies on the solver's path. Above the rise of vok the divider tap stays
   clear of vref, so the hysteresis gives one state at supplies of 3.0 to
   3.6 V. The power-up of the transient benches stands in for a direct
   operating point, and the AC and DC benches start Newton from the end of a
   power-up (Operating point from a power-up, below).

Tracking as a DC sweep
   With ``optran`` a DC sweep fell back to a transient at most points and
   took longer than 4 minutes. ``track`` now ramps the input from 0.2 V to
   VDD-0.2 V in 1 ms. The follower lags by the slope over its bandwidth,
   near 0.1 mV where the bandwidth is lowest (about 4 MHz at VDD-0.1 V).

Bias start-up with long time steps
   With time steps up to 200 ns the ``track`` run stopped at 1.9 us at
   ss_cold (timestep too small, at the PTAT loop's unit transistor) while vok
   was rising. With 20 ns steps it stopped at ff_hot 75 ns after enable, in
   the start-up kick, and self-heating on the transistors moved the fault to
   the reference transistor. With 10 ns steps it passed at ff_hot but stopped
   at ss_cold at 2.0 us in a whole sign-off run. The bias block alone ran
   through the same power-up at ss_cold with 200 ns and 1 us steps, so the
   fault needs the whole circuit around it. ``track`` then started from an
   operating point found by a transient with 2 ns steps (``optran``), so the
   start-up was not inside its run. With 10 and 20 ns steps that transient
   failed at ss_cold, with 1 to 5 ns it passed. Its power-up now has 2 ns
   steps for the same reason (Operating point from a power-up, below).

Operating point from a power-up
   With the present floating pair on the extracted core, the ``optran``
   transient that found the operating point of ``stab`` and ``track`` (2 ns
   steps, supplies ramped in 3 us) stopped at ff_hot, and with 1 ns steps
   ``track`` stopped at ss_cold instead. At ff_hot the same transient cut
   at 0.1 us ran through and cut at 0.5, 1, 2 and 4 us stopped, so the stop
   lies where ngspice's raised-cosine ramp holds the supplies below about
   0.25 V, and every node of the solution it left was not a number. A plain
   transient from zero on a linear ramp ran through that span, with 2 ns and
   with 160 ns steps. ``stab``, ``track`` and
   the loop and characterisation decks of ``model`` now run a power-up
   transient from zero with enable high (supplies ramped in 0.5 us, 2 ns
   steps, 8 us), hold the supplies at their final values, and start Newton
   from that state; gmin stepping completes it at tt, ff_hot and at ss with
   3.6 V and 0 C. At ss_cold Newton fails there, and the ramped ``optran``
   takes over. With the supplies left on their ramp, that fallback ended
   powered down (en_h at 1 mV), because it read the ramp's start. The
   drawn core's ``pm`` bench in ``signoff/core.toml`` stopped the same way at
   ff_hot (``optran`` with 10 ns steps and a 5 us ramp) and now starts the
   same way, with the transient as its fallback.

Start-up bench blind to a dead bias on the ramp
   The ramped instance of ``startup`` was normalised to its own final value,
   so a bias that never started on the supply ramp read as started. It is
   now held to the enabled instance's final bias, since both sit at the same
   supply after the ramp, and the bench prints vok of both instances
   (``startup_vok``) and the bias current (``startup_bias``).

Planted start-up fault that crashed at ff_hot
   The first start-up fault left out the keeper and the sense-node
   capacitor. It gave 4 us and vok low at tt, but at ff_hot the run stopped
   at 105 ns (time step too small at xq1, with or without KLU), and signoff
   counts a crash as no catch. Leaving out the capacitor alone no longer
   stops the start-up, because the keeper holds the sense node down. The
   fault ``startup_sense_hold`` now also leaves out the capacitor on the
   start node, and gives 4 us and vok low at tt, ss_cold and ff_hot
   (``signoff sim signoff/lonvet.toml startup`` at each corner in a patched
   copy).

DC shift below the measure's resolution
   ``dcshift`` subtracted two levels that ``meas`` had averaged and printed
   to six digits, so its 0 and 0.001 mV were rounding. It now averages out
   less VDD/2 over 2.0 to 2.5 us and over 2.8 to 3.1 us with the aggressor on
   from 2.5 us, and prints the ripple on sub and on out beside the shift. In
   the whole run at commit 45c19d3 the shift on the extracted core is at
   most 0.6 uV (ss_cold), with 6.5 to 8.4 mVpp on sub and 0.24 to 0.41 mVpp
   on out, so the aggressor reaches the core and the follower rejects it.

Model
-----

The figures in this section come from ``signoff sim signoff/lonvet.toml
model`` at each corner and from reruns of the model's wake deck in the same
run folders, with the core extracted and the other blocks as schematics.

Model solution not a number
   The first model gave NaN on every node at the first Newton step. Two
   causes were found. A macro argument such as ``V(en, vss)`` was split at
   its comma by the preprocessor, and the width of the logic thresholds was
   2% of vddl, which is 0 V in the first iteration. Pin voltages are now
   read inside the macro, and the width is a fixed 20 mV.

Loop gain in the transient deck
   The loop-gain analyses first shared the deck whose PWL sources step the
   code, the input and the divider. Their ``optran`` operating point failed
   with the time step too small at tt (the transient's own operating point
   in the same deck converged). The loop gain now has its own deck with
   fixed sources, as in ``stab``.

Comparator offset with high source resistance
   With out fed through 1 kohm and mid through 10 kohm and 10 pF, the
   comparator never flipped over a 20 mV ramp at tt. Kickback from the
   latch disturbs an input without a large capacitance. In the circuit out
   carries the 5 pF load and mid its decoupling capacitor, and the whole-
   circuit calibrations decide correctly, so the deck feeds both inputs
   through 10 ohm as the comparator's block bench does.

Aggressor and wake decks stopped at ss_cold
   The model's aggressor deck stopped with the time step too small at the
   PTAT emitter xq1 at ss_cold, 0.19 us into the supply ramp. The power-up
   decks now take the options of the sign-off decks (``abstol=1e-11
   vntol=1e-6 klu``), and the run at ss_cold completes.

Wake against the transistors
   The row model_wake holds the model's wake within 15% of the transistors'
   on the same deck (code 32 by fixed levels, no aggressor, in at VDD-0.2 V).
   Three forms of the wake were tried, each with its parameters from block
   runs only.

   1. The core's transconductance and slew scaled with a first-order bias
      delay whose time constant is the bias block's start-up time over
      ln 20. Error 4.4% at tt, 23% at ss_cold (model 0.351 us against
      0.456 us) and 11% at ff_hot. The transistors hold out near 0.1 V for
      0.2 us at ss_cold and then slew at the full rate, while the model
      starts at once and gains speed slowly.
   2. The core drives only once the first-order delay passes half, and the
      time constant comes from a separate run that measures the delay from
      en until out leaves the ground with in at VDD/2. Error 10% at tt, 13%
      at ss_cold and 26% at ff_hot, where the model (0.160 us) reaches
      VDD-0.2 V faster than the transistors (0.217 us).
   3. As 2, and the small-signal unity-gain frequency falls linearly from
      VDD/2 to 0.2 V from either rail by the ratio of 50 mV step rise times
      measured at those levels (about 4.5, in line with the 3.9 MHz that
      ``stab`` gives at VDD-0.1 V against 30 MHz at VDD/2), while the slew
      limits stay. Scaling the slew as well made the model 32 to 51% slow.
      With the slew kept, the error is 4.0% at tt, 0.6% at ss_cold and 17%
      at ff_hot. At ff_hot the transistors overshoot by 2.5 mV after the
      slew and return to the band at 0.217 us, while the model settles
      without overshoot at 0.179 us. The bias current at ff_hot overshoots
      after the start-up kick and enters its 5% band only 0.31 us after en,
      which the first-order delay does not carry. With the bias settled, a
      follower step from 0.5 V to VDD-0.5 V overshoots by only 0.27 mV at
      ff_hot (the model's transient deck rerun at ff_hot with its record
      kept), so the 2.5 mV belongs to the wake and not to the slew recovery.

   The fourth attempt found the cause in the deck, not in the model. The
   model deck ran with a 10 ns largest step, and a loop with its crossover
   near 40 MHz and its second pole near 120 MHz at ff_hot settled 15% early
   at that step. With 1 and 2 ns steps the same model settled at 0.212 us
   against the transistors' 0.213 us. The model deck is now held to 1 ns
   and the transistor deck to 2 ns (10 ns moved the transistors by 1.6%).
   With the forms below, the bench gave 10.2% at tt, 1.5% at ss_cold and
   0.7% at ff_hot at code 32, and 2.1 to 3.1% at codes 0 and 63, on the
   circuit of commit 11946ca.

Bias as a second-order response
   The model's bias became a second-order response to en, with its
   frequency and damping fitted from the bias block's own run at the
   corner. On the circuit of commit 11946ca the start-up kick lifts the
   replica current to 9 to 10 times its final value within 30 to 45 ns and
   then falls into its band without undershoot. A least-squares fit gave a
   damping of 0.07, whose ringing would dip to about half and shut the
   core's gate. An overshoot of 100% or more is now fitted as critically
   damped with the measured time to half, an overshoot between 0.5% and
   100% sets the damping from the overshoot and the frequency from the time
   into the 5% band, and a response without overshoot is fitted as
   critically damped or overdamped.

The bias alone does not gate the core
   At ss_cold the output stays near 0.1 V until 0.19 us after en, while the
   replica current passes half of its final value at 16 ns. With the bias
   enabled 1.5 us before the core, the hold disappeared (0.30 us of settling
   against 0.46 us), and probes showed vcp and vcn recovering from the kick
   during the hold. The model's core therefore waits for both the bias and
   a first-order start whose time constant comes from the delay run.

The trim current's start
   The model carries the DAC's start as a second-order response of the
   trim term, fitted from a block run of the DAC with its bias, its summing
   nodes held and the code at 0. A least-squares fit with critical damping
   reached 94% of the trim current at 0.82 us against 0.54 us in the run at
   ff_hot, because the record is a dead time followed by a steep rise. The
   fit now matches the time into the 5% band, which is what the settling at
   codes 0 and 63 depends on.

Unsettled record read as settled
   The fit took the final value of a record as the mean of its last tenth,
   so a record still moving at its end passed as settled. That last tenth
   must now stay within a tenth of the band, or the fit fails.

Wake against the transistors with the PTAT loop on 4 uA
   With the bias of attempt 5 (vok spread, above) the model bench gave 51.9 % (model_wake)
   and 23.7 % (model_wake_code) at ss_cold and 22.5 % and 38.6 % at ff_hot;
   at tt its transistor deck with the aggressor stopped at 0.15 us with the
   time step too small. At ss_cold at code 32 the transistors settle in 0.25
   us and the model in 0.38 us: the transistors' output slews from 0.1 to
   0.2 us while the bias current is up to eleven times its final value after
   the kick, and the model slews at its steady-state rate, with its bias
   fitted as a critically damped response because an overshoot above 100 %
   lies beyond any second-order response. At ff_hot at code 63 the
   transistors settle in 0.33 us and the model in 0.20 us: the output follows
   vref, which overshoots by about 13 % and returns over some 0.3 us with
   the PTAT loop. A kick term that scales the model's slew with the bias
   record's peak and decay is the next form to try; it was not built.

Run time
--------

Clock edges set the time step
   A calibration run took 560, 490 and 470 CPU-seconds at tt with output
   steps of 2, 10 and 20 ns, because the 10 MHz clock edges through the pin
   buffer set the time step, although no analog block takes clk. An
   event-driven clock (d_osc) into d_cosim stopped with the time step too
   small at the first change of the logic's outputs. On a 34 us calibration
   at tt on the schematic a pulse clock into the bridge took 216 CPU-seconds,
   a smooth clock (a tanh of a sine, 1.2 ns edges) 164 and the same with KLU
   119. The clock is now the smooth source into the logic's bridge with no
   pin buffer, and the whole-circuit benches use KLU.

Supply moves joined to the calibration run
   ``calup`` and ``caldown`` each repeated the whole calibration to move the
   supply afterwards. ``cal`` now moves the supply to 3.6 V and then to
   3.0 V after its follow checks, with the code kept, and prints both
   offsets for the rows supply_up and supply_down.

vok level on the bias alone
   ``vokramp`` ran the whole analog through a 200 us supply ramp. Only the
   bias and the vok shifter take part in the decision, so the bench now runs
   them alone with the gate loads on the bias lines, at 15 to 22
   CPU-seconds a seed.

Aggressor cost on the extracted core
   The extracted core has about 160 transistor fingers against 34 devices in
   the schematic. A ``wake`` run at tt with 1.4 us of aggressor took 2243
   CPU-seconds, of which 266 went to the calibration and power-down, so the
   aggressor costs about 1400 CPU-seconds per microsecond there. The
   aggressor now starts 0.1 us before the enable, the run ends 0.7 us after
   it, and the final value is the average of the last 0.2 us. The measure
   raises an error if the output is still outside the band when the final
   span begins, so a wake slower than 0.5 us fails the row instead of
   passing. The calibration part runs with 10 ns output steps (189
   CPU-seconds against 266 with 2 ns).

Loop-gain operating point with 10 ns steps
   With the extracted core, the ``optran`` of ``stab`` with 10 ns steps
   failed (time step too small) for the 0.1 V case at tt and for all three
   cases at the crossing of ss at 0 C and 3.6 V. With 2 ns steps it passed,
   at 480 CPU-seconds at tt over a 20 us transient. The transient was cut to
   8 us with a 3 us supply ramp, which gave the same phase margins to 0.01
   degree at tt and ss_cold in 207 and 339 CPU-seconds. That transient is
   now the fallback where Newton from a power-up fails (Operating point from
   a power-up).

CPU time of one whole run
   Not renewed for the present circuit. The whole ``.ci/run`` on a clean
   clone of commit 15919e6 (the bias of 4797b02) took 36 minutes 15 s on 8
   cores and 210 user CPU-minutes, with ``make samples`` running beside it
   for its first 23 minutes; ``signoff run signoff/lonvet.toml`` spent 1937 s
   on its rows, and its faults stage was stopped. That run's logs were not
   kept, so its bench times are not in the table below. With 30 samples at
   every corner and a 5 ns step, ``vokramp`` takes 15 to 27 CPU-seconds a
   run (90 runs), against about 3.5 with 20 ns steps; the whole run is over
   its aim of 30 minutes.

   The table is from the ``cpu_s`` that every bench printed in one
   ``.ci/run`` on a clean clone of commit e15df0c, on 8 cores. The whole
   ``.ci/run`` took 1891 s (31.5 minutes), of which ``signoff run
   signoff/lonvet.toml`` spent 1372 s on its rows and 366 s on the planted
   faults. The user CPU time of the whole ``.ci/run`` was 189 minutes.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - CPU-seconds each
        - Total CPU-seconds
      * - ``wake``
        - 3
        - 1074 to 1145
        - 3360
      * - ``cal``
        - 18
        - 124 to 147
        - 2425
      * - ``model``
        - 3
        - 392 to 465
        - 1255
      * - ``dcshift``
        - 3
        - 355 to 401
        - 1126
      * - ``stab``
        - 3
        - 162 to 235
        - 573
      * - ``sar``
        - 1
        - 374
        - 374
      * - ``sar`` with the planted fault ``sar_decision_sign``
        - 1
        - 353
        - 353
      * - ``sar`` with the planted fault ``dac_unit_length``
        - 1
        - 345
        - 345
      * - ``startup``
        - 3
        - 114 to 124
        - 353
      * - ``startup`` with the planted fault ``startup_sense_hold``
        - 3
        - 84 to 90
        - 264
      * - ``vokramp``
        - 15
        - 13 to 14
        - 204
      * - ``drift``
        - 5
        - 31 to 42
        - 186
      * - ``track``
        - 3
        - 36 to 52
        - 129
      * - ``flow``
        - 1
        - 129
        - 129
      * - ``vramp``
        - 1
        - 114
        - 114
      * - ``pm`` of ``signoff/core.toml``
        - 3
        - 20 to 22
        - 63
      * - ``iq``
        - 1
        - 29
        - 29
      * - ``ipd``
        - 1
        - 14
        - 14
      * - all
        - 69
        -
        - 11296 (188 CPU-minutes)

   The logic benches in Icarus, pytest, the layout and its DRC, LVS and
   extraction are not in the table, and neither are the block runs of
   ``sar`` and ``model``, which are inside their benches' figures. The
   ``reset`` bench printed 0.03 CPU-seconds.

Calibration bench in the faults stage
   The planted faults run after the rows, three at a time, and the two
   that rerun ``sar`` took 366 s of wall time at the end of the run at
   commit e15df0c, which ran its block runs and its six model decks one
   after another. ``sar`` now runs three decks side by side, one ngspice
   thread each, which took it from about 6 minutes to 2.3 minutes of wall
   time at tt (``signoff sim signoff/lonvet.toml sar``, 347 CPU-seconds,
   101 checks and no failure). The whole ``.ci/run`` on a clean clone of
   commit d9bcd36 then took 1707 s, with 207 s for the faults, and gave
   the same table of rows as the run at e15df0c.

Offset drift
------------

Operating points of the drift bench
   The ``drift`` bench first found every operating point by its own
   ``optran`` transient, as ``track`` does. With 5 ns steps that transient
   stopped with the time step too small at three of five seeds, and with
   2 ns steps each operating point took about 30 CPU-seconds, where a seed
   needs seven to nine of them. Only the first operating point (code 32 at
   27 C) now comes from the transient with 2 ns steps. Its node voltages,
   written by ``wrnodev``, are read back as ``.nodeset`` by every later
   deck, which then converges directly in under 2 CPU-seconds. With the code
   path seeded at the levels of code 32, the operating point at code 31
   needed gmin stepping and the one at code 30 failed, so the code lines
   and level shifters are seeded with the levels of each deck's own code.
   At seeds 1 and 3, where the bench with a transient per operating point
   had run through, the offsets of the two agree to 8 pV at every code and
   temperature. A transient with 2 ns steps also stopped once at 85 C
   (code 31, nominal devices), and the first operating point is taken at
   27 C to avoid it.

Post-trim drift
   ``signoff sim signoff/lonvet.toml drift --corner tt`` at commit 396a93b
   ran seeds 1 to 5, and the same with ``--samples 0`` ran nominal devices.
   Both simulate the core as extracted from the layout with its
   capacitances and the schematics of the other blocks. The stretch row
   drift was met at every seed, with at most 1.02 uV/C at seed 5 and
   0.04 uV/C on nominal devices. A seed took 35 to 47 CPU-seconds, of which
   27 to 38 went to the first operating point, and the nominal run 37. The
   drift in the table is the offset at 85 C less the offset at 0 C, over
   85 C, with its sign.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Code
        - Offset at 27 C (mV)
        - Drift at the code (uV/C)
        - Drift at code 32 (uV/C)
      * - nominal
        - 31
        - -0.271
        - +0.04
        - +0.10
      * - seed 1
        - 30
        - +0.179
        - +0.34
        - +0.51
      * - seed 2
        - 29
        - +0.049
        - -0.21
        - +0.08
      * - seed 3
        - 31
        - -0.089
        - -0.81
        - -0.53
      * - seed 4
        - 32
        - +0.108
        - +0.45
        - +0.45
      * - seed 5
        - 29
        - +0.030
        - +1.02
        - +1.39

   The trim moved the drift by at most 0.37 uV/C from its value at code 32,
   so at these seeds the core and the blocks around it at mid-scale set the
   figure, not the trim DAC. The DAC's share grows with the distance from
   mid-scale, because the offset step of one code grows with temperature.
   The bench's deck was also run outside signoff at codes 0, 16, 48 and 63
   at 0, 27 and 85 C, with the header and netlist of the nominal run and of
   seed 5. The swing from code 0 to code 63 rose by 123 ppm/C on
   nominal devices and by 211 ppm/C at seed 5, which adds about 0.07 and
   0.12 uV/C of drift per code away from mid-scale. At seed 5 code 63 gave
   5.0 uV/C and code 0 gave -2.5 uV/C. Only a die trimmed near the end of
   the range, with a core drift of the same sign as seed 5's, would reach
   the limit, and the five seeds needed at most 3 codes from mid-scale.
   How that temperature coefficient divides between the DAC current and the
   core's gain from trim current to offset was not measured.
