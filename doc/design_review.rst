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
     - The sequencer testbench's case ``both_pins`` (``en`` and ``high_range`` at one edge and up to two cycles apart), and ``enable``, whose first ramp follows the range change that reset release makes.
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
     - ``fs`` at every corner, and the planted fault ``range_pass_polarity``, which fails ``fs_low``. ``enable`` judges the whole circuit after a change to the low range.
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
     - The project's rows ``glitch`` and ``low_glitch`` on the ``glitch`` bench (the core on the sequencer's ramp timing, up and down), 2 LSB. In the low range the dump switches now drain into ``vdump``, held by a copy of the output cascode, and each falling gate waits for the rising one. The high range meets its row, and the low range misses at ff_hot and is listed in ``signoff/pending`` (Review of the built sink).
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
     - The sequencer testbench's case ``range_change``. ``enable`` lowers the range while the sink is disabled and judges the low-range ramp that follows with ``low_code31``, ``low_settle`` and ``main_low_glitch``. No transistor-level run changes the range while enabled since the single whole-circuit run replaced ``enable_low``.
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

Review of the built sink
------------------------

The built sink was run and read on commit 6fe7e42: a whole CI run on a clean clone, six crossings of the ranges in both ranges, whole-circuit transients with mode changes at ff_hot, ss_hot and ss_cold, the disabled state at tt, the drawn array against the kit's current densities, and the own rule scripts on empty and mutated layouts. A second reading of the changed plan added findings 29 to 33. Rows marked open are listed in ``signoff/pending`` until the design carries their fix.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a range raise at a target of 1 (ss_hot) the settle switch opened 2.0 us after the flip with ``ga`` 7 mV short of its 174 mV move, so the pin current was 4.25 % low when ``ready`` rose and took about 210 us to come within 1 %. ``en`` raised with ``high_range`` high just after reset release does the same.
     - serious
     - After every range flip, the one after reset included, and after every wake, the settle switch stays closed and ``ready`` low for 60 cycles while the ramp goes on.
     - ``ready_error`` on ``transition``, the core on the sequencer's own timing at a target of 1 after a range raise, a range lowering and a wake, 0.5 % or less at four corners, and the sequencer testbench's case ``filter_hold``.
   * - At ff_hot in the low range, downward steps reached +2.20 LSB (8 to 7) and -2.36 LSB (24 to 23), upward steps -2.05 LSB, and the cascode's turn-off at the 1 to 0 step added a 143 uA spike, while ``low_glitch`` read only the upward ramp.
     - serious
     - Both glitch rows now read the core on the sequencer's ramp timing from 0 to 31 and back to 0, the 1 to 0 step with the cascode's turn-off included (bench ``glitch``), and the whole circuit's two ramps have rows of their own. Each switch gate is clamped near the lower of ``vc`` and ``vdump`` plus a pMOS threshold, so both switches stay saturated through a handover (fourth attempt in the design notes, 'Carry glitches in the low range').
     - ``glitch`` and ``low_glitch`` on ``glitch``, ``main_glitch`` and ``main_low_glitch`` on ``enable``, four corners.
   * - With the clock stopped after ``ready``, lowering ``high_range`` or changing the code changes nothing, so 7.94 mA keeps flowing into a laser set for 1.98 mA with ``ready`` high.
     - serious
     - ``ready`` falls without a clock whenever the ``high_range`` or ``code`` pins differ from the applied range and target, and every change needs the clock, which the README and the datasheet say.
     - The sequencer testbench's case ``stopped_clock_change``, for both pins.
   * - While disabled every unit dumps into vdd, 7.91 mA from vdd and 211 uA from vddio in the high range at tt.
     - moderate
     - While disabled both switches of every unit steering cell are off and both cascode bias copies are stopped, with the reference and the filter still biased, and the sequencer's clock is gated but for its ``en`` synchroniser. A pull-down on the dump cascode's gate stops its leakage, and a pull-down on ``vcas`` driven by ``idle`` stops the pin when ``en`` falls, since the units' gates must fall slowly.
     - ``idle_supply`` on ``idle``, both ranges, four corners, with the sequencer's idle estimate, and ``disable_time`` on the same runs.
   * - The array's 1 um Metal4 bars carry 4.1 mA (``d4``) and 2.05 mA (``d3``) against 2 mA per um, and signoff does not check current density.
     - serious
     - Open. Every drawn wire and via sized from the current that it carries.
     - Open: an own current-density check on every drawn block (``current_density`` in ``signoff/pending``).
   * - Six sg13_hv devices besides the cascode see 3.6 V gate-source at vddio 3.6 V, and no row judged any sg13_hv device but the cascode.
     - moderate
     - The kit's thick-oxide gate-source limit of 3.3 V now holds every sg13_hv gate to its source and its drain, and 3.6 V holds drain to source. The level shifter and the vdd detector run from a rail one threshold under vddio (2.48 to 2.65 V at vddio 3.6 V), and a core-domain pull-down holds ``vcas`` low while vddio ramps with vdd up. The output cascode's gate-drain voltage still reaches 3.59 V with the pin at 3.6 V while disabled, since ``vcas`` is held under 0.2 V then, so ``stress_hv_gate`` is missed and listed.
     - ``stress_hv_gate`` and ``stress_hv_drain`` in ``stress``, four corners.
   * - Both own rule scripts give 0 violations and exit 0 on a GDS with an empty top cell or its metal on a wrong datatype, and raising three of the wide-spacing thresholds passes all their tests.
     - moderate
     - Open. Each script must fail on an empty top cell or empty layers, with tests on either side of every threshold.
     - Open: the rule scripts' tests (``rule_scripts`` in ``signoff/pending``).
   * - ``main_code31`` read the static copy's operating point, so only the 1 % band of the settling row tied the transient to it.
     - moderate
     - ``i31_ma`` is the whole circuit's pin current at the end of its code-31 plateau. The static copy, printed as ``i31_static_ma``, stays the reference for settling and overshoot.
     - ``main_code31`` on ``enable``, four corners.
   * - One CI run took 276 CPU-minutes, about 140 minutes on two cores against CI's 120.
     - serious
     - DNL and the mismatch rows on one dc solution a sample, one whole-circuit transient a corner through both ranges, and the step scoring on core-only decks. One CI run on a clean clone took 135.2 CPU-minutes (24 min 55 s on 8 cores), and one of 999ac9d 138.0 (22 min 3 s).
     - The ``time`` of one ``.ci/run`` on a clean clone, recorded in the README.
   * - A wake from idle releases about 3.3 pC into ``ga`` (about 18 mV), which at a target of 1 would leave +0.6 to +0.85 % at the rise of ``ready``, and the plan still gave the closed filter's time constant as 0.15 us where it is 0.43 to 0.55 us.
     - serious
     - Every wake starts the 60-cycle settle hold of a range flip, and the plan gives the closed filter's time constant as 0.43 to 0.55 us.
     - The wake case of ``ready_error``.
   * - The whole-circuit decks of the plan (one merged run of both ranges and directions, and the range cases) came to about 138 of the 150 CPU-minutes.
     - serious
     - One whole-circuit run of 17.4 us a corner (high-range enable, off, the range lowered, the wake and the low-range ramp) at a reltol of 1e-3, which halved the time that the clock's edges cost, and the glitch scoring on the core alone at the sequencer's timing. One CI run took 135.2 CPU-minutes, and 138.0 with the idle state, the clamped steering gates and the transition and idle decks (commit 999ac9d).
     - The ``time`` of one ``.ci/run``, recorded in the README.
   * - A current-density rule by net charges a 0.6 um row track of ``d4`` with the net's 4.1 mA and every finger strip with its net's current, never sees ``vdump`` at 7.94 mA (code 0, enabled), and left out TopVia1.
     - serious
     - Open. Each wire segment and via array judged by the current that passes it, in every state.
     - Open: the own current-density check with planted narrow cases (``current_density``).
   * - d_cosim draws no supply current, so the supply figure (275 uA) left out the logic.
     - serious
     - The routed sequencer's power from the flow at 10 MHz and the typical Liberty, over a ramp's activity, is added to the simulated current as a labelled estimate and printed beside it. The clock is gated while disabled, and the idle window's estimate is added to the disabled current.
     - ``supply_current`` on ``enable``, which prints ``isupply_simulated_ua`` and ``isupply_sequencer_estimate_ua`` beside their sum, and ``idle_supply`` on ``idle``.
   * - A single thick-oxide rating of 3.3 V fails the cascode's own 3.600 V drain-source and the six gates that swing to vddio, and one of 3.6 V contradicts the cascode's 3.3 V gate row without a cited source for the gate oxide.
     - moderate
     - One rating for each terminal pair, stated once beside the stress rows with its source: 3.3 V from the gate to the source or the drain, 3.6 V from drain to source. The cascode's three rows stay. The shifter and detector have the limited swing above. Meeting 3.3 V on the cascode's gate-drain needs a second thick-oxide device in series at the pin, which is open.
     - ``stress_hv_gate``, ``stress_hv_drain`` and the cascode's three rows in ``stress``.
   * - With the idle state, a 1/0.13 um pull-down on each output switch gate released the switches' channel charge into ``vc`` within 1 ns of ``en`` falling, a spike of 1.1 mA at the pin at tt (20 LSB in the low range), and the pin still took 10.4 to 11.4 ns at ss_hot to fall under 1 %.
     - serious
     - A pull-down on ``vcas`` driven by ``idle`` stops the cascode first, and the gate pull-down is 0.3/8 um, so the gates fall in about 30 ns (design notes, 'Turn-off under idle').
     - ``disable_time`` on ``idle`` and ``main_disable`` on ``enable``, 10 ns or less, four corners.
   * - With the bias copies stopped, ``vcasd`` floated near 0.5 V and the dump cascode leaked 7.6 uA from vdd at ff_hot into the dump switches that were off.
     - moderate
     - ``vcasd`` is pulled low by ``idle``.
     - ``idle_supply`` on ``idle``.
   * - With the bias copies stopped, each copy's mirror gate floats toward vddio while ``vcas`` and ``vcasd`` are held at 0 V, 3.31 V from gate to drain at ss_cold against the 3.3 V rating. A clamp to the level shifter's rail held it at 3.09 V, but with it two decks stopped or fell back at single corners in CI, and it was not kept.
     - moderate
     - Open, within the listed row ``stress_hv_gate``, whose worst device is the output cascode at 3.60 V.
     - ``stress_hv_gate`` in ``stress``.
   * - The README and the datasheet said the laser never sees a step over one LSB, where ``low_glitch`` reads 1.51 LSB (CI run of 999ac9d), and gave no reference source resistance.
     - minor
     - Both corrected.
     - ``low_glitch`` on ``glitch``, and ``fs``.
