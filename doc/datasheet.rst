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

The rows of the specification and their results are in the README, with the
run that made each figure. The figures below describe the circuit further.
All come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Quantity
     - Value
     - Run
   * - trim step
     - 0.52 to 0.60 mV
     - ``cal`` (``step_mv``), 5 seeds at each corner
   * - trim range
     - plus or minus 16.5 to 19.0 mV
     - ``cal`` (``range_mv``), 5 seeds at each corner
   * - DAC unit current
     - 0.191 uA at ss_cold, 27 C
     - ``benches/blocks/trim_dac_unit.sp``
   * - vref
     - 1.032 to 1.046 V over 0 to 85 C and 3.0 to 3.6 V
     - ``benches/blocks/bias_vref.sp`` at the three corners
   * - vok rise on a slow ramp
     - 2.917 to 2.945 V
     - ``vokramp`` at the three corners
   * - vok hysteresis
     - 67 to 74 mV
     - ``benches/blocks/bias_vok.sp`` at the three corners
   * - bias current
     - 8.2 uA (ss_cold) to 13.9 uA (ff_hot)
     - ``startup``
   * - quiescent current
     - 0.345 (ss_cold) to 0.659 mA (ff_hot)
     - ``iq``
   * - unity-gain bandwidth at VDD/2
     - 22.1 (ss_cold) to 36.9 MHz (ff_hot)
     - ``stab``
   * - divider time constant
     - 0.13 (ff_hot) to 0.35 us (ss_cold)
     - ``cal`` (``mid_tau_us``)

Plots
-----

Both plots are drawn by ``doc/plot_runs.py`` from the records that the
``cal`` and ``wake`` benches write at tt with nominal devices in a whole
``signoff run`` (``build/signoff/lonvet/spec/cal/tt/cal_out.txt`` and
``build/signoff/lonvet/spec/wake/tt/wake_out.txt``). They show the schematic.

.. image:: cal_tt.png

The calibration from reset. The core follows mid, integrates open loop for
3 us for each of the six bits, and ready rises at 28.35 us. After ready the
input steps to 0.5 V and then to VDD-0.5 V.

.. image:: wake_tt.png

The wake from a 2 us power-down with the trim code retained, the input at
VDD-0.2 V and the aggressor switching from 30.7 us. The grey lines are the
1 mV band.
