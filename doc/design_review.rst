Design review
=============

The plan was reviewed against the specification before design work began, by working concrete cases through it at the worst corner. Each row gives the failing case, its severity, the fix now in the design and the run that covers it. A run named as not built yet is listed in ``signoff/pending``.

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
     - ``fs`` prints ``vc`` at full scale. The ``stress`` bench is not built yet.
   * - With vddio up and vdd absent, the level shifter could power up with the cascode released and 1.6 V across thin oxide.
     - serious
     - The level shifter holds ``vcas`` low whenever vdd is absent.
     - The ``poweron`` and ``stress`` benches, not built yet.
   * - 1 MOhm across the bench reference added 3 to 4% to full scale.
     - serious
     - 100 MOhm across the bench source, as a cascoded bias block gives.
     - ``fs`` prints the delivered reference current at every corner.
   * - ``high_range`` passed one more flip-flop than ``en``, so a range change made together with ``en`` was dropped.
     - serious
     - Both pass the same two-stage synchroniser, and the range register follows its pin whenever the code is 0.
     - Sequencer testbench, not built yet. The whole-circuit enable run with a range change is not built yet.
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
     - The ``poweron`` bench with a late reference, not built yet.
   * - The CPU time of one CI pass came to about 510 CPU-minutes.
     - moderate
     - DNL as 32 operating points in one run, faults aimed at short benches.
     - CI's log, whose configuration times the README records.
   * - At ff_hot with best-case passives the filter noise was 31.5 pA/rtHz against its 30 pA/rtHz line.
     - moderate
     - Budgets at best-case R and C, and at least 50 pF on ``ga``.
     - ``noise`` at ff_hot, whose corner sets best-case passives.
