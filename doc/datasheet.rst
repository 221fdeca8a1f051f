Lonvet datasheet
================

Lonvet is a rail-to-rail class-AB unity-gain buffer on IHP SG13G2. It drives
the housekeeping ADC of an optical transceiver from a 3.0 to 3.6 V supply
over 0 to 85 C, and it trims its own input offset with a 6-bit SAR loop whose
logic sits on an always-on 1.2 V domain. The trim code is kept through
power-down, so a wake needs no new calibration.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - vdd, vss
     - 3.0 to 3.6 V
     - supply
     - buffer supply and ground
   * - sub
     - substrate
     - supply
     - guard rings and NMOS bodies, kept apart from vss
   * - vddl
     - 1.2 V
     - supply
     - always-on logic supply
   * - in, out
     - analog
     - in, out
     - buffer input and output, 0 to VDD
   * - sense
     - analog
     - in
     - feedback sense, tied to out at the pin
   * - en
     - 1.2 V
     - in
     - enable, low is power-down
   * - code[5:0], sel_cal, fb_open, div_en, strobe
     - 1.2 V
     - in
     - from lonvet_sar
   * - dec
     - 1.2 V
     - out
     - comparator decision, 1 when out is above mid
   * - vok
     - 1.2 V
     - out
     - 1 when the bias is up and VDD is above its threshold

The calibration logic lonvet_sar has the pins clk (10 MHz), rst_n, en, cal,
dec, vok, code[5:0], sel_cal, fb_open, div_en, strobe and ready. en, cal, dec
and vok are synchronised inside.

Operation
---------

With en high and a final code, the core is a follower from in to out and the
trim DAC holds the code. With en low the bias, core, DAC and divider are off,
every gate is held at a rail and out is released to the load.

A calibration runs at the first enable after reset and at each rising edge of
cal while en is high. A cal edge while en is low is held until the next
enable. The calibration waits until vok has been high for 10 clock cycles,
then decides six bits from 100000 down. For each bit the buffer follows mid
(the VDD/2 divider) for 10 cycles, integrates its residual offset open loop
with both inputs at mid for 30 cycles, and the comparator takes the sign on a
one-cycle strobe. The bit is cleared when out ends above mid. While sel_cal is
high the DAC sinks one extra unit current from trim_b, so each trial sits half
a step below the code that the follower later uses and the residual is centred
within half a step. The whole calibration takes 263 cycles plus four for the
synchronisers (26.7 us), after which ready rises.

If en falls, even for a pulse shorter than a clock period, or vok falls during
a calibration, the calibration is abandoned, the last final code is restored
(100000 if there is none) and ready stays low. The calibration then runs again
once en and vok are high.

Characteristics
---------------

The figures below describe the circuit beyond the rows. Those of ``cal``,
``startup``, ``iq``, ``stab`` and ``dcshift`` come from the whole run on a
clean clone of commit e15df0c, with the core extracted from its layout
(the same figures as the run at commit 45c19d3, whose circuits are the
same). The block figures of the bias and the DAC come from the benches of
``make characteristics`` run at each corner on the schematic of commit
dfb50b2, whose bias and DAC are those of this commit.

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Quantity
     - Value
     - Run
   * - trim step
     - 0.53 to 0.63 mV
     - ``cal`` (``step_mv``), nominal and 5 seeds at each corner
   * - trim range
     - plus or minus 16.7 to 19.9 mV
     - ``cal`` (``range_mv``), nominal and 5 seeds at each corner
   * - final code
     - 29 to 32
     - ``cal`` (``code``), nominal and 5 seeds at each corner
   * - DAC unit current at 27 C
     - 0.195 (ss_cold) to 0.237 uA (ff_hot)
     - ``benches/blocks/trim_dac_unit.sp``
   * - vref
     - 1.066 to 1.088 V over 0 to 85 C and 3.0 to 3.6 V
     - ``benches/blocks/bias_vref.sp`` at the three corners
   * - vok rise on a slow ramp
     - 2.899 to 2.907 V on nominal devices
     - ``benches/blocks/bias_vok.sp`` at the three corners
   * - vok hysteresis on an 18 mV/us supply sweep, which includes vok's
       delay
     - 63 to 75 mV; smaller on slower supply changes
     - ``benches/blocks/bias_vok.sp`` at the three corners
   * - bias current
     - 8.2 uA (ss_cold) to 13.9 uA (ff_hot)
     - ``startup`` (``bias_ua``)
   * - quiescent current at tt
     - 0.476 mA
     - ``iq``
   * - unity-gain bandwidth at VDD/2
     - 23.7 (ss_cold) to 37.7 MHz (ff_hot)
     - ``stab``
   * - loop gain at 1 kHz, VDD/2
     - 85.5 to 89.3 dB
     - ``stab`` (``a0_mid_db``)
   * - divider time constant
     - 0.13 (ff_hot) to 0.34 us (ss_cold)
     - ``cal`` (``mid_tau_us``)
   * - substrate ripple at the tie with the aggressor on
     - 6.5 to 8.4 mVpp
     - ``dcshift`` (``sub_ripple_mv``)
   * - output ripple with the aggressor on
     - 0.24 to 0.41 mVpp
     - ``dcshift`` (``out_ripple_mv``)
   * - core area
     - 38964 um2
     - ``signoff run signoff/core.toml`` in the whole run at e15df0c, drawn
       layout
   * - calibration logic, routed
     - 13118 um2 core (5000 um2 in 332 cells)
     - ``flow`` (``area_um2``, ``cell_area_um2``, ``cells``) in the whole run
       at e15df0c, routed logic

Specification rows
------------------

Every row of the specification, with its limit and the worst result of the
whole ``.ci/run`` on a clean clone of commit e15df0c. The view says whether
the figure rests on the extracted core (with the schematics of the other
blocks), on a schematic alone, on the Verilog-A model or on the logic.

.. list-table::
   :header-rows: 1
   :widths: 16 13 18 17 14 22

   * - Row
     - Limit
     - Worst result
     - Where
     - View
     - Run
   * - wake_settling
     - 3 us max
     - 0.311 us with the input at VDD-0.2 V; 0.73 us with the input at
       0 V through 1 kohm
     - tt (VDD-0.2 V); ff_hot (0 V), and 0.28 us at ss, 3.6 V, 0 C
     - extracted core
     - ``wake``, nominal devices, in the whole run at e15df0c (VDD-0.2 V);
       ``wake_low``, nominal devices, code 32 held, aggressor off, single
       ``signoff sim`` runs recorded in the design notes (Core, Slow wake
       with the input at ground) (0 V)
   * - offset
     - 1 mV max
     - 0.288 mV
     - ss_cold, seed 3
     - extracted core
     - ``cal``, 5 seeds at each corner
   * - cal_time
     - 30 us max
     - 27.85 us
     - ss_cold, seed 3
     - extracted core
     - ``cal``, 5 seeds at each corner
   * - dc_shift
     - 2 mV max
     - 0.0006 mV
     - ss_cold
     - extracted core
     - ``dcshift``
   * - pm_low
     - 55 deg min
     - 84.3 deg
     - ff_hot
     - extracted core
     - ``stab``
   * - pm_mid
     - 55 deg min
     - 72.5 deg
     - ff_hot
     - extracted core
     - ``stab``
   * - pm_high
     - 55 deg min
     - 90.1 deg
     - ss_cold
     - extracted core
     - ``stab``
   * - tracking
     - 2 mV max
     - 0.302 mV
     - ss_cold
     - extracted core
     - ``track``, nominal devices
   * - iq
     - 0.9 mA max
     - 0.476 mA
     - tt
     - extracted core
     - ``iq``
   * - ipd
     - 1 uA max
     - 0.0071 uA
     - ff_hot
     - extracted core
     - ``ipd``, load connected
   * - function_typical
     - 3 mV max
     - 0.561 mV
     - tt
     - extracted core
     - ``cal``, nominal devices
   * - function
     - 3 mV max
     - 0.561 mV
     - tt
     - extracted core
     - ``cal``, nominal devices
   * - startup
     - 1 us max
     - 0.303 us
     - ss_cold
     - extracted core
     - ``startup``
   * - model_wake
     - 15 % max
     - 17.2 % (not met)
     - ff_hot (4.1 % at tt, 0.6 % at ss_cold)
     - model against extracted core
     - ``model``
   * - sar_bench
     - 0 max
     - 0 failures of 101 checks
     - tt
     - model and the RTL
     - ``sar``, parameters from its own block runs
   * - sar_reset
     - 0 max
     - 0
     - no corner
     - RTL and routed netlist
     - ``reset``, Icarus
   * - flow_violations
     - 0 max
     - 0
     - no corner
     - routed logic
     - ``flow``, OpenROAD
   * - flow_setup
     - 0 ns min
     - 8.213 ns
     - slow
     - routed logic
     - ``flow``, 5% derate
   * - flow_hold
     - 0 ns min
     - 0.127 ns
     - fast
     - routed logic
     - ``flow``, 5% derate
   * - vramp
     - 1 mV max
     - 0.271 mV
     - tt
     - extracted core
     - ``vramp``, nominal devices
   * - vok_level
     - 2.8 to 3.0 V
     - 2.801 to 2.979 V
     - ff_hot seed 4 (lowest), ss_cold seed 2 (highest)
     - schematic
     - ``vokramp``, bias alone, 5 seeds at each corner
   * - supply_up
     - 1 mV max
     - 0.250 mV
     - tt, seed 3
     - extracted core
     - ``cal``, 5 seeds
   * - supply_down
     - 1 mV max
     - 0.262 mV
     - tt, seed 3
     - extracted core
     - ``cal``, 5 seeds
   * - startup_bias
     - 5 uA min
     - 8.16 uA
     - ss_cold
     - extracted core
     - ``startup``
   * - startup_vok
     - 1 min
     - 1
     - every corner
     - extracted core
     - ``startup``
   * - offset_pretrim
     - reported
     - 0.065 to 1.52 mV
     - all
     - extracted core
     - ``cal``, 5 seeds at each corner
   * - ugb (stretch)
     - 20 MHz min
     - 23.7 MHz
     - ss_cold
     - extracted core
     - ``stab``
   * - drift (stretch)
     - 5 uV/C max
     - 1.02 uV/C
     - tt, seed 5
     - extracted core
     - ``drift``, 5 seeds

Model
-----

``model/lonvet_amp.va`` is a continuous-time Verilog-A model of the whole
analog part, compiled by OpenVAF. It has the pins of ``lonvet_analog``
without sub, and two pins for testbenches: agg switches on the aggressor's
DC shift, and the voltage on vos adds to the input offset. Its states are
the bias, the first stage, the second pole, mid, the comparator latch and
the supply monitor.

* The bias follows en through a first-order delay with the time constant
  tau_wake, and the core drives once the bias passes half of its final
  value. vok is high when the bias is past half and the supply monitor has
  seen VDD above vok_rise, and not since below vok_fall.
* inp is in, or mid while sel_cal is high. inn is sense, or mid while
  fb_open is high. mid moves to VDD/2 with the time constant tau_mid while
  div_en is high, and holds otherwise.
* The input offset is offset_mid + step (code - 32), plus half_step while
  sel_cal is high, plus the aggressor's shift while agg is high.
* The first stage integrates its input at the unity-gain frequency ugb_hz,
  limited by tanh to the slew rates slew_up and slew_down, and leaks towards
  VDD/2 for a DC gain of a0_db. Its small-signal gain, not its slew, falls
  linearly from VDD/2 to ugb_top_hz and ugb_bottom_hz at 0.2 V from either
  rail. A soft clamp holds it within swing_low and VDD - swing_high.
* The second stage is a pole at p2_hz, and the output drives the pin through
  20 ohm while the core is awake. In power-down the pin is released.
* The latch regenerates towards the sign of out - mid - offset_comparator
  while strobe is high and holds its decision otherwise.

The ``model`` bench takes every parameter from transistor runs at its own
corner (``benches/model``): the loop gain at VDD/2 by the Tian method gives
a0_db, the crossover and the phase margin, from which p2_hz and ugb_hz
follow for a two-pole loop. One transient with the code stepped through 32,
0 and 63 gives offset_mid and step, and the half-step cell, mid's time
constant, the slew rates, the swing and the 50 mV step rise times at VDD/2
and 0.2 V from either rail follow in the same run. The comparator's offset,
vok's levels, the delay from en until out leaves the ground and the
aggressor's DC shift each have their own run. The model's wake and the
transistors' are then run on the same deck (code 32 by fixed levels, no
aggressor, in at VDD-0.2 V) and settling is judged as in ``wake``.

.. list-table:: Model parameters from the ``model`` bench, whole run at e15df0c
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - loop gain at 100 Hz (a0_db)
     - 104.9 dB
     - 103.4 dB
     - 105.7 dB
   * - loop crossover, phase margin
     - 30.3 MHz, 78.4 deg
     - 23.7 MHz, 82.0 deg
     - 37.7 MHz, 72.5 deg
   * - second pole (p2_hz)
     - 146.9 MHz
     - 169.1 MHz
     - 119.9 MHz
   * - 50 mV rise at VDD/2, 0.2 V from the top, from the bottom
     - 6.95, 30.2, 31.9 ns
     - 9.54, 36.7, 39.4 ns
     - 5.44, 26.4, 25.4 ns
   * - slew up, down
     - 23.4, 15.2 V/us
     - 16.6, 10.6 V/us
     - 36.0, 24.1 V/us
   * - swing from ground, from VDD
     - 3.7, 16.9 mV
     - 3.4, 19.3 mV
     - 4.0, 16.5 mV
   * - offset at code 32 (offset_mid)
     - 0.286 mV
     - 0.295 mV
     - 0.283 mV
   * - trim step, half-step cell
     - 0.566, -0.285 mV
     - 0.585, -0.331 mV
     - 0.552, -0.276 mV
   * - comparator offset
     - 0.098 mV
     - 0.099 mV
     - 0.098 mV
   * - aggressor's DC shift
     - -0.02 uV
     - 0.40 uV
     - -0.06 uV
   * - mid's time constant
     - 0.288 us
     - 0.419 us
     - 0.171 us
   * - delay to leave the ground, tau_wake
     - 0.080, 0.105 us
     - 0.185, 0.253 us
     - 0.032, 0.038 us
   * - vok rise, fall
     - 2.892, 2.843 V
     - 2.907, 2.855 V
     - 2.876, 2.830 V
   * - wake settling, transistors and model
     - 0.282, 0.293 us
     - 0.456, 0.453 us
     - 0.217, 0.179 us
   * - wake_error_pct
     - 4.1
     - 0.6
     - 17.2 (row not met)

The model's wake misses the 15% row at ff_hot. There the transistors
overshoot by 2.5 mV after the slew while the bias current settles from its
start-up kick, and the first-order delay carries no such overshoot. The
attempts are in the design notes.

Calibration bench around the model
----------------------------------

The ``sar`` bench takes the model's parameters from its own block runs at
tt (all but the aggressor's run, since no case switches the aggressor on),
then runs the calibration logic from its RTL through d_cosim and Verilator
around the compiled model, joined through the same pin buffers and bridges
as the whole-circuit benches. The offset is moved by the vos pin. Each check
writes what it expects and what it got into ``sar.log``. A check that fails
stays in and is listed in ``tests/cases/sar_misses.txt`` (empty).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Expectation
   * - cycles
     - 50 power-down and enable cycles with the code kept: sel_cal never
       rises again, the code and ready hold, out is released in each
       power-down and follows within 1 mV at the end of each wake
   * - moves
     - recalibrations on cal edges after offset moves of +1, -1, -8 and
       +8 mV: one calibration per edge, the code within one of the ideal
       code and its change within one of the ideal change, residual at most
       1 mV
   * - aborts
     - 50 ns en-low pulses inside an integration after reset and in a
       recalibration, and a supply dip to 2.7 V that drops vok: the
       calibration is abandoned, the last final code (or 32) is restored,
       ready is low, the calibration runs again and ends on the right code
   * - ramps
     - supply ramps of 10 and 100 us with en high: the calibration starts
       only after vok rises and ends on the right code
   * - range
     - offsets of -16, -14, -7, 7, 14 and 16 mV, and 3 mV past either end
       of the range: residual at most 1 mV inside the range, code 0 or 63
       past it
   * - fine
     - twelve offsets across one trim step: codes in order, exactly one step
       apart, residual at most half a step plus 0.1 mV

In the whole run at e15df0c the bench made 101 checks with no failure, in
374 CPU-seconds. The planted faults ``dac_unit_length`` (7 failed checks)
and ``sar_decision_sign`` (73) were caught by it.

Calibration logic
-----------------

``flow/run.sh`` takes ``rtl/lonvet_sar.sv`` through the kit's stock
OpenROAD flow with a 10 MHz clock, a 5% derate and the slow and fast
corners. In the whole run at e15df0c the routed block has 332 cells
(5000 um2 of cells in a 13118 um2 core), no routing, antenna or electrical
violation, a worst setup slack of 8.21 ns (slow) and a worst hold slack of
0.127 ns (fast). The reset test finds no unknown output after reset on the
RTL or on the routed netlist with the kit's cell models.

Noise
-----

No noise figure is given. ngspice has no periodic noise analysis for the
clocked calibration, and no ``.noise`` estimate has been run.

Plots
-----

The plots are drawn by ``doc/plot_runs.py`` from the records of the whole
run at commit e15df0c (``build/signoff/lonvet/spec`` of that run). They show
the extracted core and the schematics of the other blocks.

.. image:: cal_tt.png

The calibration from reset at tt with nominal devices. The core follows mid,
integrates open loop for 3 us for each of the six bits, and ready rises at
28.36 us. After ready the input steps to 0.5 V and to VDD-0.5 V, then back
to VDD/2 while the supply moves to 3.6 V and to 3.0 V with the code kept.

.. image:: wake_tt.png

The wake at tt from a 2 us power-down with the trim code retained, the
input at VDD-0.2 V and the aggressor switching from 31.4 us. The grey lines
are the 1 mV band around the average of the last 0.2 us.

.. image:: loop_gain.png

The follower's loop gain and phase (``stab``) with the output at 0.1 V,
VDD/2 and VDD-0.1 V at the three corners. Near either rail one output device
leaves saturation, so the gain and the crossover fall.

.. image:: tracking.png

The tracking error (``track``) from 0.2 V to VDD-0.2 V less the error at
VDD/2, at the three corners with nominal devices. It rises to about 0.25 mV
where one input pair turns off.

.. image:: offset_trim.png

The offset at VDD/2 before calibration (read at the end of the first follow
phase, with code 32) and after it, for the five seeds of ``cal`` at each
corner.

.. image:: model_wake_tt.png

The wake of the model and of the transistors on the ``model`` bench's deck
at tt, with code 32 and no aggressor.

Layout
------

The core (input stage, output stage and compensation) is drawn by
``layout/core.tcl`` in Magic from the kit's device generators, and
``doc/plot_layout.py`` draws the picture below from its GDS. Each input pair
is a two-dimensional common centroid with dummies at the ends, the folding
sources, the lower mirror and their cascodes are interdigitated, and the two
Miller branches are mirror images about the gap between the wells. A p+ ring
tied to sub surrounds the NMOS and an n+ ring tied to vdd the PMOS. Every
substrate tie of the core is on its sub pin.

.. image:: core_layout.png
