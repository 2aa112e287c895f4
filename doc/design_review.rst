Design review
=============

The plan was reviewed against the specification before design work began, by working concrete cases through it at the worst corner. Each row gives the failing case, its severity, the fix now in the design and the run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold and vdd 1.08 V a short steering switch had 0.63 V of gate drive against a threshold near 0.65 V, so bit 4 (4.1 mA) could not be carried.
     - serious
     - A-SC finger with a short sg13_lv cascode (knee 0.37 V at ss_cold) and long (1 um), wide sg13_lv switches with their halo-lowered threshold.
     - ``fs`` at every corner with the pin at 1.1 V (compliance row), and the unit-drain margin that ``fs`` prints.
   * - A ``vcas`` taken as a fraction of vddio put ``vc`` at 1.02 V at full scale and 1.5 to 1.8 V at code 0 at ff_hot, above the sg13_lv rating.
     - serious
     - ``vcas`` from a replica of the cascode fed with one finger's current, and ``cas_en`` low whenever the code is 0.
     - ``fs`` prints ``vc`` at full scale, and ``stress`` holds ``vc`` at code 1 to 1.25 V and every sg13_lv terminal pair to 1.32 V.
   * - With vddio up and vdd absent, the level shifter could power up with the cascode released and 1.6 V across thin oxide.
     - serious
     - The level shifter holds ``vcas`` low whenever vdd is absent.
     - ``poweron`` in both supply orders, and ``stress`` with vdd held at 0 V.
   * - 1 MOhm across the bench reference added 3 to 4% to full scale.
     - serious
     - 100 MOhm across the bench source, as a cascoded bias block gives.
     - ``fs`` prints the delivered reference current at every corner.
   * - ``high_range`` passed one more flip-flop than ``en``, so a range change made together with ``en`` was dropped.
     - serious
     - Both pass the same two-stage synchroniser, and the range register follows its pin whenever the code is 0.
     - The sequencer testbench's case ``both_pins`` (``en`` and ``high_range`` at one edge and up to two cycles apart), and ``enable_low``.
   * - Over a ramp the drain-side fingers coupled 0.9 to 3.3 mV onto ``ga``, which decayed with the filter's 50 us time constant.
     - serious
     - The settle switch is closed through every ramp and 10 cycles after it.
     - ``enable`` at every corner (settling and overshoot rows).
   * - A ramp that waited for a 32-cycle settle window took 10.1 to 10.5 us.
     - moderate
     - No ramp waits for ``settle``.
     - ``enable``, whose ``en`` follows reset release by 0.8 us.
   * - A reference that started after the window following reset left ``ga`` 340 us from settled.
     - moderate
     - Every enable closes the settle switch, and ``settle`` stays asserted while the code is 0.
     - ``poweron`` with the reference late.
   * - The CPU time of one CI pass came to about 510 CPU-minutes.
     - moderate
     - DNL as 32 operating points in one run, faults aimed at short benches.
     - CI's log, whose configuration times the README records.
   * - At ff_hot with best-case passives the filter noise was 31.5 pA/rtHz against its 30 pA/rtHz line.
     - moderate
     - Budgets at best-case R and C, and at least 50 pF on ``ga``.
     - ``noise`` at ff_hot, whose corner sets best-case passives.

Second review
-------------

A second reading of the plan and the specification found five more cases. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A host drops ``en`` at code 31 in the high range, lowers ``high_range`` and raises ``en`` again before the next clock edge. The ``en`` synchroniser still holds 1, the code leaves 0 before the new range arrives, and the ramp ends at 7.94 mA with ``ready`` high. The same happens when both pins change at one clock edge.
     - serious
     - ``en`` low clears its synchroniser asynchronously, and the code stays at 0 for two cycles after ``en`` is seen.
     - The sequencer testbench's cases ``quick_disable`` and ``both_pins``.
   * - No row judges the low range, so a range switch that joins only two of the three switched diode fingers (2.65 mA full scale) passes every row.
     - serious
     - The project's row ``fs_low`` holds low-range full scale to 1.984 mA within 4% at every corner.
     - ``fs`` at every corner, and the planted fault ``range_pass_polarity``, which fails ``fs_low``. ``enable_low`` judges the whole circuit after a change to the low range.
   * - An effective 0.5 Ohm of vss wiring between the diode and the units gives 4 mV at 7.94 mA, a 3.2% current error that an extraction without wire resistance never shows.
     - serious
     - The diode-to-unit vss difference is budgeted at 0.5 mV, and the full-scale rows must run on an extraction that keeps the drawn vss and drain wire resistance.
     - The drawn array, extracted with wire resistance in ``signoff/penrill_array.toml``, whose rows hold the mirror ratio. The diode-to-unit vss difference there is 3.7 uV at tt (design notes, 'Drawing the array').
   * - With the reference late after reset, an enable to code 1 opens the settle switch about 1.2 us later, before ``ga`` has charged, and the current then recovers through the filter over 100 us with ``ready`` high.
     - serious
     - ``settle`` is asserted whenever the code is 0, set asynchronously by reset and by ``en`` low, as well as through every ramp and 10 cycles after it.
     - The sequencer testbench's cases ``settle_clock_stop`` and ``ready_rules``, and ``poweron`` with the reference late.
   * - ``ready`` rises at the end of a ramp while the settle switch stays closed for 10 more cycles, so a host that stops ``clk`` on ``ready`` leaves the filter bypassed, about 480 pA/rtHz at 1 MHz.
     - serious
     - ``ready`` is asserted only when the sink is enabled, the code equals its target and ``settle`` has been released. ``clk`` may be stopped only after that.
     - The sequencer testbench's cases ``ready_rules`` and ``settle_clock_stop`` (``clk`` stopped once ``ready`` is high).

Review of the first circuit
---------------------------

The netlists and waveforms of the first circuit were read on the schematic with its benches at the three corners of the time and at six crossings, with 30 mismatch samples in both ranges at three corners, and with whole-circuit transients that changed mode while enabled. Each case below was seen in one of those runs. A fourth corner, ss_hot (ss, 1.08 V, 85 C, worst-case passives, vddio 3.0 V), was added to every row, since the finger's knee is highest there.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After the ramp the settle switch opened and ``ga`` moved by the leakage drop across the filter resistor (0.26 mV at tt, 0.60 mV at ff_hot) and by the switch's injection (+0.16 mV), then decayed over 80 to 113 us. The enable bench read its final current 3.5 us later, so the ss_cold overshoot of 0.876 % was 1.10 % against the current 200 us later.
     - serious
     - Every enable figure is taken against the settled code-31 current of a static copy of the core in the same run. The filter is 0.47 MOhm and 96 pF, and the settle switch's well sits on ``gr``, so the drop and injection together stay under 0.5 % of full scale.
     - ``enable`` at four corners, and ``make tail`` (clock stopped after ``ready``), recorded in the design notes.
   * - At every major carry the pin current dipped 6.1 to 6.9 LSB and peaked 3.5 to 5.2 LSB for about 2 ns, because bit 4's wide gate rose after bits 0 to 3 fell, and a pair with both switches on split its current between ``vc`` and vdd.
     - serious
     - Bit n is 2^n copies of one unit steering cell with its own make-before-break driver, so every gate sees the same load and edge.
     - The project's row ``glitch`` in ``enable`` (ramping up and down), 2 LSB, met. In the low range the dump switches now drain into ``vdump``, held by a copy of the output cascode, and each falling gate waits for the rising one; the row ``low_glitch`` in ``enable_low`` is met at tt, ss_cold and ss_hot but missed at ff_hot (2.05 LSB in the CI run of 68c67fd, after three recorded attempts and the pMOS level) and is listed in ``signoff/pending``.
   * - At ss, 85 C and vdd 1.08 V the unit drains sat 20 mV under the finger's knee.
     - serious
     - Unit steering cells with a lower gate-source voltage at the bit current, and ``vc`` held at 0.70 V or more by a thin-oxide level in the cascode's replica.
     - The project's rows ``drain_margin`` (20 mV) and ``vc_window`` (0.70 to 0.85 V) in ``fs``, four corners, both ranges.
   * - With vdd at 0 V the reference flowed into vdd through the n-wells of the pMOS range and settle switches, 4.0 uA at ff_hot.
     - moderate
     - Both wells sit on ``gr``.
     - ``stress`` with vdd held at 0 V, 0.1 uA or less into vdd.
   * - Mismatch spread the code-31 current by a sigma of 0.54 to 0.64 %, worst sample +1.69 %, and no row judged it.
     - moderate
     - None needed in the circuit.
     - The project's rows ``fs_high_mismatch`` and ``fs_low_mismatch``, 30 samples at four corners.
   * - At code 31 in the high range, lowering ``high_range`` with ``en`` held left 7.94 mA flowing with ``ready`` high.
     - serious
     - A range change while enabled ramps the code to 0, switches the range there with the settle switch closed, holds the code at 0 for 8 cycles while the diode gate moves, and ramps back, with ``ready`` low.
     - The sequencer testbench's case ``range_change``, and ``enable_low`` with its rows ``low_code31``, ``low_glitch`` and ``low_settle``.
   * - With ``ready`` raised at once for a target of 0, an enable with a nonzero code pulsed ``ready`` before the first step.
     - moderate
     - ``ready`` also needs a target taken since ``en`` was seen.
     - The sequencer testbench's case ``ready_rules``.
   * - A code change from 31 to 5 while ramping let the current climb two more LSB.
     - moderate
     - The ramp holds while the synchronised code is unsettled and steps toward the code as soon as it is taken, so only a step already inside the synchroniser's two cycles can move away from it.
     - The sequencer testbench's case ``code_change``.
   * - Low-range DNL samples 12 and 21 stopped at ss_cold with 'timestep too small'.
     - moderate
     - The deck's relaxed truncation control was the first cause, and it is back at ngspice's default. On the unit steering cells 7 of 60 samples at tt still stopped, each 3 to 4 ns after a code edge; in the one stop whose nodes were saved (sample 27) the falling gates' fast wait devices were about to turn on. With the slower handover of the low-range glitch repair all 60 run.
     - The row ``dnl`` at tt in CI, and ``make crossings``, which runs the 30-sample DNL in both ranges at every corner: all 240 runs went through on commit 4b804f9, at most 0.082 LSB (design notes, 'Crossings on the present circuit').
