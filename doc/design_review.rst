Design review
=============

The plan was read against the specification before design work, and the
findings are numbered 1 to 10; later reviews of the landed design add
findings 11 to 17 and rows R1 to R10. Each row gives the failing case, its severity,
the fix and the test or run that covers it. A row whose cover is marked
*open* has no test yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VDD ramps for 10 us with en high while vddl and rst_n are already up.
       Without a supply check the MSB is decided near 1.5 V and ready rises on
       a code up to 16 mV off.
     - high
     - The bias drives vok, shifted to vddl. The wake wait counts only cycles
       with vok high, a calibration does not start while vok is low, and a
       fall of vok abandons it.
     - RTL bench cases ``ramp`` and ``vok drop``; row ``vramp``
   * - 2
     - A recalibration that starts from the last final code with the trial bit
       set ends at 15 instead of 24 from 011111, and at 31 instead of 40.
     - high
     - Every calibration starts at 100000 and clears the lower bits. The last
       final code is held in its own register and restored only on an abort.
     - RTL bench cases ``from 011111 towards 24`` and ``towards 40``, and the
       ``sar`` bench's recalibrations after offset moves of 1 and 8 mV both
       ways (row ``sar_bench``)
   * - 3
     - The aggressor rings after every edge, so a wake run with 9 us of
       aggressor costs 12 to 34 CPU-minutes and CI overruns.
     - high
     - The aggressor runs only while the row needs it: in ``wake`` from
       0.1 us before the enable to 0.7 us after, in ``dcshift`` for 0.6 us.
       Every bench prints its CPU time as ``cpu_s``. See row 14 for the run
       time that this gives.
     - ``cpu_s`` of every bench; the CI run time
   * - 4
     - A 60 ns en-low pulse inside an integration is missed by the clocked
       logic while the analog powers down, so the MSB can go the wrong way.
     - medium
     - en low sets a flag without a clock, which abandons the calibration and
       reruns it at the next enable.
     - RTL bench case ``en pulse`` (50 ns), and the ``sar`` bench's 50 ns
       en pulses inside an integration, after reset and in a recalibration
       (row ``sar_bench``)
   * - 5
     - A DAC unit mirrored from the constant-gm bias gives a step of 0.40 to
       0.72 mV over corners and a retained code that drifts with temperature.
     - medium
     - The unit current is a V/R cell on the bias resistor's type, so the step
       is a resistor ratio. See also row S1 for its voltage.
     - ``cal`` prints ``step_mv`` and ``range_mv`` at each corner; row
       ``drift`` (stretch) at five seeds; the planted fault
       ``dac_unit_length`` caught by row ``sar_bench``
   * - 6
     - mid starts near 0 V at the first enable and still moves during the MSB
       integration, which the comparator sees as about 1.1 mV.
     - medium
     - Divider time constant of 0.45 us or less at ss_cold, so mid is within
       20 mV two microseconds after div_en.
     - ``cal`` prints ``mid_tau_us``; row ``offset`` at ss_cold
   * - 7
     - The phase margin bench left out the feedback gate, whose pole costs 3 to
       15 degrees at ss_cold.
     - medium
     - ``stab`` runs the whole analog in the follower state, probe between out
       and the feedback gate, with the 1 kohm source and the comparator on out.
     - rows ``pm_low``, ``pm_mid``, ``pm_high``
   * - 8
     - Eleven signals need shifting up and the plan had ten shifters, so strobe
       at 1.08 V would keep the StrongARM in precharge.
     - medium
     - Eleven level_up instances and two level_down instances.
     - every whole-circuit bench (``cal``, ``wake``, ``vramp``)
   * - 9
     - An ungated start-up pulls against the power-down clamps, 20 uA or more
       at ff_hot.
     - medium
     - The start-up kick and its sense branch are gated by en_h.
     - rows ``ipd`` and ``startup``, both after a long power-down
   * - 10
     - A 15 MHz UGB target at tt gives about 12.5 MHz at ss_cold, below the
       20 MHz stretch row.
     - medium
     - Design for 20 MHz at ss_cold and VDD/2 with a small Miller capacitor,
       checking the phase margin at ff_hot and mid-scale.
     - row ``ugb`` (stretch), ``pm_mid`` at ff_hot


Second reading of the plan
--------------------------

A second reading of the plan added four cases, numbered apart from the
findings of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the DAC unit taken from a VDD tap the trim voltage is proportional
       to VDD. A 9 mV trim made at 3.0 V gives 10.8 mV at 3.6 V, 1.8 mV off,
       and supply ripple reaches the output at about 3 mV/V.
     - high
     - The V/R cell takes a supply-independent, temperature-flat reference
       (vref) from the bias block instead of the VDD tap.
     - rows ``supply_up`` (calibrate at 3.0 V, measure at 3.6 V) and
       ``supply_down`` (the reverse)
   * - S2
     - vok rises at half the bias current, near 2 V for a constant-gm bias, so
       a 1 ms supply ramp calibrates at about 2.1 V and keeps a wrong code
       with ready high.
     - high
     - vok also requires VDD above a threshold just below 3.0 V at every
       corner, compared against vref.
     - row ``vok_level`` (slow supply ramp, level at which vok rises)
   * - S3
     - The SAR ends on the last code before the sign changes, so the residual
       lies anywhere in one full step, up to 0.6 mV, and the offset budget
       sums to 1.03 mV.
     - high
     - A half-step cell sinks one unit current from trim_b while sel_cal is
       high, so every trial sits half a step below the follower code and the
       final residual is centred within plus or minus half a step.
     - RTL bench residual checks (comparator model with the half step); the
       ``sar`` bench's fine sweep of twelve offsets across one step, with the
       half step taken from the transistor DAC (row ``sar_bench``)
   * - S4
     - Subtracting the load current from the power-down figure hides the
       output PMOS leakage, which flows through the 20 kohm load.
     - medium
     - ``ipd`` reports the whole current from VDD with the load connected;
       only ``iq`` removes the load current.
     - row ``ipd`` at ff_hot

Review of the first landing
---------------------------

The landed netlists, logic and benches were read against the specification
and the findings continue the numbering of the first review. The rows after
them are the other repairs that followed the first landing, and the planted
faults that show a check can fail.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - en falls within a few picoseconds of the clock edge that leaves IDLE
       for WAKE. Flops that see the asynchronous en-low flag low take the WAKE
       values while the state flop stays in IDLE, so the divider draws current
       through power-down and the next enable schedules no calibration. At the
       DONE edge the same race can latch a mix of old and new code bits.
     - medium
     - The flag keeps its asynchronous set and passes two clocked stages
       before abort, the IDLE condition and the acknowledge. sel_cal, div_en,
       fb_open and strobe are held low in IDLE.
     - RTL bench cases that drop en 1 ns and 50 ps before and after the
       edges into WAKE and into and out of DONE, and check that each edge
       gives the same outcome from all four
   * - 12
     - vok rose at 2.945 V at ss_cold on nominal devices, about three sigma
       of mismatch from the 3.0 V minimum, and vok_level was judged on
       nominal devices only.
     - medium
     - The supply divider was re-ratioed so that vok rises near 2.90 V at
       ss_cold, with about 50 mV of hysteresis. The seeds then showed a
       sigma of about 60 mV, set by the npn pair. An attempt that halved it
       slowed the wake at ss_cold and was taken back, so the row is met with
       1 mV to spare at ff_hot (design notes).
     - row ``vok_level`` with five seeds at every corner (``vokramp``)
   * - 13
     - The start-up bench normalised the ramped instance to its own final
       value, so a bias that never starts on the supply ramp passed.
     - medium
     - The ramped instance is held to the enabled instance's final bias, and
       the bench prints vok of both instances and the bias current.
     - rows ``startup``, ``startup_vok`` and ``startup_bias``; the planted
       fault ``startup_sense_hold`` below
   * - 14
     - A whole ``make test`` took 60 to 90 minutes on 8 cores, set by the
       wake runs and the clock edges of the calibration-type runs.
     - high
     - The clock enters the logic through a bridge from a smooth source with
       no pin buffer, the solver is KLU, the supply moves join the ``cal``
       run, the aggressor in ``wake`` runs from 0.1 us before the enable to
       0.7 us after, and ``dcshift`` takes 0.6 us of aggressor. One whole
       ``.ci/run`` took 1505 s and 156 CPU-minutes, at most 21 in one run.
     - the CPU table of one whole run in the design notes
   * - 15
     - The DC shift was the difference of two measured levels, each rounded
       to six digits, so the printed figure was rounding.
     - medium
     - ``dcshift`` averages out less VDD/2 before and during the aggressor,
       and prints the ripple on sub and on out beside the shift.
     - row ``dc_shift`` on the extracted core at every corner
   * - 16
     - Some dice never raise vok at 3.0 V and never calibrate: at ss_cold the
       rise of vok over 24 samples had a mean of 2.903 V and a sigma of 47
       mV, one sample rose at 3.007 V, and the ramp of ``vokramp`` ended at
       3.0 V, so a die that never rose printed a glitch.
     - high
     - ``vokramp`` ramps to 3.3 V at 15 mV/us and takes the first rise after
       1 us, so a die that never rises gives no value and fails. Five forms
       of the bias were tried (design notes, vok spread at three sigma of 30
       samples). The fifth stands: npn arrays of sixteen instances a side
       at a current ratio of two, vref from four emitters at a quarter of the
       density, a 4u/8u PTAT mirror, a 16u/4u supply comparator pair with
       4u/8u loads, a 2 um wide divider and the PTAT loop on 4 uA, so that
       the wake keeps its speed.
     - row ``vok_level``: 30 samples at every corner, judged at the mean plus
       and minus three sigma, mean and sigma printed
   * - 17
     - The wake row saw only codes near mid-scale, where the DAC's
       differential current is about one unit; at ss_cold the output settled
       at about 1.1 us with code 63, and the wake record ended 0.7 us after
       enable with its final value from the last 0.2 us.
     - medium
     - The trim DAC's gate line has a booster gated by enable that stops at
       its own level, so the trim current arrives with the core. ``wake``
       records 3.6 us after enable, takes its final value from the last 0.5
       us, runs the aggressor until 0.8 us past enable and fails unless that
       is at least 0.2 us past the settling time it reports, and prints the
       level with and without the aggressor. The model carries the bias as a
       second-order response and the trim current's start, both fitted from
       block runs at the same corner.
     - rows ``wake_settling`` and ``wake_code`` (codes 0 and 63 held by fixed
       levels, every corner), ``model_wake`` and ``model_wake_code``
   * - R1
     - The whole analog has no direct operating point at reltol 1e-4, so
       ``stab`` and ``track`` start from a transient and a node may float
       there.
     - medium
     - A keeper on the start-up sense node removes a second DC state with
       the PTAT loop off and vok high. The vok hysteresis still folds the
       gmin stepping path, so ``optran`` and the power-up stand in. The
       design notes give the analysis.
     - rows ``startup`` and ``vok_level`` with the keeper. The operating
       point sweeps of the bias that the design notes give were one-off runs
       and have no committed bench.
   * - R2
     - On a fresh machine ``make`` and ``make test`` relied on Python
       packages installed by hand.
     - low
     - Both targets install numpy, scipy, pytest and klayout when the
       interpreter lacks them.
     - ``.ci/run`` with an empty HOME, which calls ``make test`` only
   * - R3
     - The README figures came from single runs as well as from a whole run.
     - low
     - The README table and the datasheet come from one whole run at a named
       commit.
     - the README's Results section
   * - R4
     - The blocks had been run only at the three corners of the
       specification, not at its crossings.
     - medium
     - ``make crossings`` runs each block's shortest bench, ``stab`` and
       ``startup`` at four crossings, outside CI.
     - the crossings table
   * - R5
     - dc_shift, pm_low, pm_mid, pm_high and ugb were judged on the schematic
       core with estimated wire loads.
     - high
     - The core is drawn by ``layout/core.tcl`` from the kit's generators,
       extracted with capacitances, and stands in every bench that holds it.
     - ``signoff run signoff/core.toml`` (DRC, LVS, ``pm_core``) and the rows
       of ``signoff/lonvet.toml`` on the extracted core
   * - R6
     - Whole-circuit decks with some mismatch samples stopped with the time
       step too small during power-up, so a run gave no figure.
     - medium
     - Local vss taps for the logic's NMOS bulks, a Schmitt trigger in the
       vok gate and a 5 ns step in ``vokramp`` lowered the count. The cause
       is not found, and some whole-circuit runs on nominal devices still
       stop; their rows stand in ``signoff/pending``. The design notes give
       the trials, the counts and what was ruled out.
     - ``make samples`` runs every whole-circuit bench at five samples at tt
       and counts the runs that stop (``doc/samples.rst``); it was not run to
       its end on this commit
   * - R7
     - ``pm_core`` (60.8 deg at ff_hot) and ``pm_mid`` (72.5 deg) claimed the
       same loop and differed by 12 degrees.
     - medium
     - The drawn core's follower bench closed its loop through a 2 kohm and
       0.2 pF stand-in; it now closes it through the real feedback switches
       in their follower state, and gives 72.8 deg at ff_hot.
     - row ``pm_core`` of ``signoff/core.toml`` against ``pm_mid`` of
       ``stab``
   * - R8
     - A wake with the input at 0 V took 4.06 us at ss, 3.6 V, 0 C.
     - high
     - A long, narrow floating PMOS and replica turn the output PMOS off
       near ground.
     - rows ``wake_low`` and ``wake_low_3v6``
   * - R9
     - The datasheet's 63 to 75 mV of vok hysteresis holds only on its
       bench's 18 mV/us sweep, which adds vok's delay.
     - low
     - The row names the sweep; slower changes give less.
     - the datasheet's Characteristics table
   * - R10
     - The wake_settling figure, 0.311 us, held the input at VDD-0.2 V
       unsaid; near ground a wake takes up to 0.73 us.
     - low
     - The row names both input levels and their figures.
     - the datasheet's and README's wake_settling rows
   * - F1
     - Planted layout fault ``layout_swapped_finger``: two fingers of a
       common-centroid pair joined to the wrong side.
     - test
     - none, the fault is a patch applied to a copy
     - the ``faults`` check of ``signoff/core.toml``, caught by ``lvs``
   * - F2
     - Planted circuit fault ``startup_sense_hold``: the keeper and the two
       capacitors that make the start-up kick fire on a supply ramp are left
       out, so the bias does not start on a 10 us ramp with enable high.
     - test
     - none, the fault is a patch applied to a copy
     - the ``faults`` check of ``signoff/lonvet.toml``, caught by the row
       ``startup`` (4 us at every corner in a patched copy)
   * - F3
     - Planted circuit fault ``dac_unit_length``: the trim DAC's unit resistor
       at twice its length, which halves the step to 0.29 mV and the range
       to about plus or minus 9 mV.
     - test
     - none, the fault is a patch applied to a copy
     - the ``faults`` check of ``signoff/lonvet.toml``, caught by the row
       ``sar_bench``, whose model takes the halved step from the DAC (7
       failed checks at ``-14``, ``+14`` and ``+16`` mV and the range ends
       in a patched copy at tt)
   * - F4
     - Planted logic fault ``sar_decision_sign``: the trial bit is kept on
       the wrong sign of the decision.
     - test
     - none, the fault is a patch applied to a copy
     - the ``faults`` check of ``signoff/lonvet.toml``, caught by the row
       ``sar_bench`` (73 failed checks on hand-set model parameters)
