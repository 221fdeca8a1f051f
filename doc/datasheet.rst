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
Those of ``cal``, ``startup``, ``iq`` and ``stab`` come from the same whole
run on a clean clone of commit 45c19d3, with the core extracted from its
layout. The block figures come from ``make characteristics`` at the same
commit, on the schematic of the bias and the DAC.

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
     - 0.191 (ss_cold) to 0.233 uA (ff_hot)
     - ``benches/blocks/trim_dac_unit.sp``
   * - vref
     - 1.034 to 1.046 V over 0 to 85 C and 3.0 to 3.6 V
     - ``benches/blocks/bias_vref.sp`` at the three corners
   * - vok rise on a slow ramp
     - 2.876 to 2.907 V on nominal devices
     - ``benches/blocks/bias_vok.sp`` at the three corners
   * - vok hysteresis
     - 46 to 52 mV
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
     - ``signoff run signoff/core.toml``
   * - calibration logic, routed
     - 13118 um2 core (5000 um2 in 332 cells)
     - ``make flow-bench`` (``area_um2``, ``cell_area_um2``, ``cells``)

At ff_hot one of the nine runs of ``trim_dac_unit`` (three temperatures by
three supplies) stops before the enable, so only the 27 C figure at 3.3 V is
given there.

Plots
-----

The two plots of the runs are drawn by ``doc/plot_runs.py`` from the records
that the ``cal`` and ``wake`` benches wrote at tt with nominal devices in the
whole run at commit 45c19d3 (``build/signoff/lonvet/spec/cal/tt/cal_out.txt``
and ``build/signoff/lonvet/spec/wake/tt/wake_out.txt``). They show the
extracted core.

.. image:: cal_tt.png

The calibration from reset. The core follows mid, integrates open loop for
3 us for each of the six bits, and ready rises at 28.36 us. After ready the
input steps to 0.5 V and to VDD-0.5 V, then back to VDD/2 while the supply
moves to 3.6 V and to 3.0 V with the code kept.

.. image:: wake_tt.png

The wake from a 2 us power-down with the trim code retained, the input at
VDD-0.2 V and the aggressor switching from 31.4 us. The grey lines are the
1 mV band around the average of the last 0.2 us.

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
