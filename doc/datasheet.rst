Penrill
=======

5-bit VCSEL bias-current sink, IHP SG13G2
-----------------------------------------

Penrill sinks a programmable DC bias current from the cathode of a VCSEL. A 5-bit code sets the current in steps of 256 uA (7.94 mA full scale) or 64 uA (1.98 mA full scale), chosen by the ``high_range`` pin. The core runs from a 1.2 V supply and the output pin sits in a 3.3 V domain. Output current noise at 1 MHz is under 100 pA/rtHz at full scale, so the bias adds little intensity noise to the laser.

The current is mirrored from a 64 uA reference into an array of 124 unit fingers. Each finger is an asymmetric self-cascode: an sg13_hv nMOS on the source side sets the threshold, and a short sg13_lv nMOS on the drain side with the same gate holds it in saturation without a cascode bias line. The reference enters a diode of the same fingers, one finger in the high range and four in the low range, and an rppd and cap_cmim low-pass filter (0.71 MOhm, 162 pF) on the shared gate sets the noise. Every unit has its own steering cell, which sends the unit's current to the output node ``vc`` or to a dump node held near ``vc`` by a copy of the output cascode. An sg13_hv cascode carries the current from ``vc`` to the pin.

A synthesized sequencer ramps the code by one LSB every two clock cycles on enable, on every code change and through every range change, so the code changes by one LSB at a time. The pin current can still leave the band between two successive plateaus by more than one LSB at a step. The four excursion rows under Characteristics give how far, for the core's ramps and the whole circuit's in each range. A switch across the filter resistor is closed at code 0 and through every ramp, so the gate follows the reference quickly, and opens 10 cycles after the ramp ends.

::

    vddio -- reference 64 uA                         vddio -- VCSEL -- pin
                 |                                                      |
                gr -- diode (1 finger, 4 in the low range)     cascode (sg13_hv) -- vcas -- replica bias
                 |                                                      |
                 +-- rppd --+-- ga -- 124 unit fingers                  vc
                    settle  |          | d0..d4                         |
                    switch  cmim       +-- 31 unit steering cells -- on: vc, off: vdump -- dump cascode -- vdd
    clk, rst_n, en, high_range, code[4:0] -- sequencer -- on[4:0], cas_en, low_range, settle, idle, ready

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 56

   * - Pin
     - Domain
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - core
     - supply
     - Core supply, and the path of unused unit current.
   * - ``vddio``
     - output
     - supply
     - Cascode bias and level shifter.
   * - ``ref``
     - vddio
     - input
     - 64 uA reference current, sunk into the diode.
   * - ``pin``
     - vddio
     - output
     - Sink current, to the VCSEL cathode.
   * - ``clk``
     - vdd
     - input
     - Sequencer clock, 10 MHz.
   * - ``rst_n``
     - vdd
     - input
     - Asynchronous reset, active low.
   * - ``en``
     - vdd
     - input
     - Enable. Low clears the current at once, without a clock.
   * - ``high_range``
     - vdd
     - input
     - 1 selects 256 uA per LSB, 0 selects 64 uA per LSB.
   * - ``code[4:0]``
     - vdd
     - input
     - Target code.
   * - ``ready``
     - vdd
     - output
     - Enabled, at the target code, and the gate filter back in circuit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Core supply ``vdd``
     - 1.08
     - 1.32
     - V
   * - Output domain ``vddio``
     - 3.0
     - 3.6
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Pin voltage in operation
     - 1.1
     - 3.0
     - V
   * - Pin voltage, disabled or with ``vdd`` at 0 V
     - 
     - 3.6
     - V
   * - Reference current
     - 
     - 64
     - uA
   * - Clock frequency
     - 
     - 10
     - MHz

Except the unit bench's single fingers, which take an ideal 64 uA, every figure here was made with a bench reference of 64 uA from ``vddio`` with 100 MOhm and 1 pF across it and the shot noise of 64 uA (2qI), as a cascoded bias block gives. Full scale is 124 times the current that enters the diode in the high range and 31 times in the low range, and that current is the source's own plus (``vddio`` minus the ``ref`` voltage) over the source's resistance, so full scale follows the reference. In the ``fs`` runs of the CI run of commit 06122d9 (extracted array) the bench source delivered 64.021 to 64.030 uA, 2.1 to 3.0 V across its 100 MOhm. Scaled to a source with 1 MOhm across it, that excess adds 3.2 to 4.4 % to high-range full scale, against the 4 % that the specification allows (Design review, 'First review', estimated 3 to 4 %).

``vddio`` may be present while ``vdd`` is at 0 V. The cascode gate is then held low, and no thin-oxide device sees more than 1.32 V.

Operation
---------

``en`` and ``high_range`` pass through the same two-stage synchroniser. Once ``en`` is seen, the code stays at 0 for two cycles and then moves one LSB toward ``code`` every two cycles. ``code`` is taken after two equal samples, so a code change while enabled is slewed in the same way, and a ramp holds while the synchronised code is unsettled. The cascode is enabled whenever the code is not 0. ``en`` low clears the code and the cascode asynchronously.

While disabled, both switches of every unit steering cell are off and both cascode bias copies are stopped, so the array carries no current, while the reference and the filter stay biased through the diode and enable never waits on the filter. The sequencer's clock is gated off then, except for the ``en`` synchroniser. On ``en`` the units return to the dump at least three cycles before the first step, with the settle switch closed.

``ready`` rises when the settle switch opens. After every range flip and every wake from the disabled state, the switch stays closed for 60 cycles while the gate makes its large move, and the ramp goes on meanwhile, so only short ramps wait on it. Every change of ``high_range`` or ``code`` needs the clock to be applied. ``ready`` falls at once, without a clock, whenever either pin differs from what is applied, and it rises again only once the change has been applied and has settled. ``clk`` may therefore be stopped once ``ready`` is high, or while ``en`` is low, and a change made while it is stopped is applied once it runs again. While ``en`` is low the sequencer's clock is gated off for every flip-flop but the ``en`` synchroniser, so the pins are read only after ``en`` rises.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Behaviour
   * - ``en`` rises
     - The clock gate opens at the next falling edge, and ``idle`` falls on the second rising edge (the wake). The range is read from the fourth edge and the code from the fifth, which is also the earliest first step.
   * - Wake
     - The units return to the dump. The settle switch stays closed and ``ready`` low for 60 cycles.
   * - Range flip, at code 0 only
     - The code holds at 0 for 8 cycles. The switch stays closed and ``ready`` low for 60 cycles from the flip while the ramp goes on.
   * - ``code`` or ``high_range`` change while enabled
     - ``ready`` falls at once. The change is applied one cycle later, and a range change ramps to 0, flips and ramps back.
   * - ``ready`` rises
     - When the switch opens: 10 cycles after the last step and 60 cycles after the last flip or wake, whichever is later. At a target of 0, once the hold has run out.
   * - ``ready`` falls
     - Without a clock while a pin differs from what is applied, and asynchronously with ``en`` or ``rst_n`` low.
   * - ``en`` falls
     - The code and ``cas_en`` are cleared, the settle switch closes and ``idle`` rises, asynchronously. The clock is gated at the next falling edge.

A range change is applied only at code 0. Made while enabled, it ramps the code to 0, switches the range there with the settle switch closed, holds the code at 0 for 8 cycles while the diode gate moves, and ramps back to the target, with ``ready`` low throughout. A range change made together with ``en``, or while disabled, is applied before the first step.

With a 10 MHz clock a ramp to code 31 takes 6.2 us. In the whole-circuit bench ``en`` rises 0.2 us after reset release, so the first ramp also waits on the 8-cycle hold of the range change that reset release makes in the high range, and the current is within 1 % of its final value 7.24 to 7.26 us after ``en`` rises (table below, row on enable). Since the range is read only after ``en``, that flip waits for the clock gate to open.

Characteristics
---------------

The table gives every row of the specification and of the project over the four sign-off corners: tt (1.2 V, 27 C, vddio 3.3 V), ss_cold (ss, 1.08 V, -20 C, worst-case passives, vddio 3.0 V), ss_hot (ss, 1.08 V, 85 C, worst-case passives, vddio 3.0 V) and ff_hot (ff, 1.32 V, 85 C, best-case passives, vddio 3.6 V). Min and Max are the least and greatest values over the corners, the ranges and the mismatch samples that the row names, and Typ is the value at tt where the row has one value there. The column From names what was simulated: "extracted array" means the whole circuit with the unit array from its extraction with capacitance and every other block from its schematic; "extracted array (rc)" is the array alone with wire resistance; "schematic" is the unit bench's single fingers.

The figures come from the CI run of commit 999ac9d on 2026-12-26 (``signoff run`` on ``signoff/penrill.toml`` and ``signoff/penrill_array.toml``, ended SIGNOFF OPEN and SIGNOFF PASS), typed into the table below by ``scripts/datasheet_table.py`` from signoff's ``values.csv``. The supply row is the simulated current (300.8 uA at tt) plus an estimate of 41.35 uA for the sequencer from ``report_power`` on its routed layout at 10 MHz with the typical Liberty over a ramp, since the co-simulated logic draws no supply current. The specification bounds it at tt only, and the same sum reads 415 uA at ff_hot, where the clamps on the steering gates draw about 3 uA a cell. The disabled-state row adds 4.97 uA for the sequencer over 400 disabled cycles with its clock gated, to 1.5 to 4.8 uA simulated. Both estimates are on the safe side, because OpenSTA counts the flip-flops' clock-pin energy twice (design notes, 'Sequencer supply current as an estimate from the flow').

.. include:: datasheet_table.rst

One row is not met. The output cascode's gate-drain voltage reaches 3.60 V with the pin at 3.6 V while disabled, against the thick-oxide gate rating of 3.3 V (design notes, 'Thick-oxide gates at vddio'), and each bias copy's mirror pMOS reaches 3.31 V at ss_cold while the copies are stopped (design notes, 'Supply current while disabled'). The low-range carries now meet 2 LSB with the clamped steering gates (design notes, 'Carry glitches in the low range').

At the five crossings of the ranges outside the four corners, ``fs`` gave ``vc`` at full scale of 0.722 V or more and compliance of 0.080 % or less, and ``noise`` at most 34.8 pA/rtHz at 1 MHz and 931 pA/rtHz at 10 kHz (design notes, 'Crossings on the present circuit'). Those runs, and the 30-sample DNL at every corner (commit 4b804f9, at most 0.082 LSB), were made on earlier circuits, before the idle state and the clamped steering gates, and have not been run again.

Plots
-----

The plots are drawn by ``scripts/plots.py`` from the tables that the benches write (``make plots`` runs the benches and the script). These were drawn from the run folders of the CI run of commit 68c67fd (``signoff run signoff/penrill.toml``), with the ``enable`` and ``dnl`` decks as they stood then (the enable ramp down to code 7, and the DNL transient through the codes), except the nominal DNL, which comes from ``signoff sim signoff/penrill.toml dnl --corner tt --at high_range=0,1 --samples 0`` on the same circuit. Every run behind them simulates the unit array from its extraction with capacitance and every other block from its schematic.

.. figure:: penrill_enable.png

   Enable at tt, high range: ramp to code 31, ramp down to code 7 from 8.9 us, and disable (``enable`` bench). The right panel shows the last steps and the settling against the settled code-31 current of the static copy.

.. figure:: penrill_compliance.png

   Full-scale current against the pin voltage in both ranges at the four corners, as the change from the current at 2.0 V (``fs`` bench).

.. figure:: penrill_noise.png

   Output current noise at high-range full scale at the four corners, with the bench reference's noise included (``noise`` bench).

.. figure:: penrill_dnl.png

   DNL of every code step at tt over 30 fixed-seed mismatch samples in each range, with the nominal run (``dnl`` bench).

Model
-----

``model/penrill_model.sv`` is a real-number SystemVerilog model of the sink with the sequencer's RTL inside. The pin current is the sum of the steered bit groups times the unit current of the selected range, plus the pin voltage's departure from 2.0 V over the output resistance, taken in proportion to the steered units. The output resistance is the chord of the full-scale current from 1.1 to 3.0 V, because the curve turns up above about 2.5 V and its slope near 2.0 V can lie under the solver's tolerance. The unit current follows the LSB of the selected range with a first-order response, with the closed-switch pole while ``settle`` is high and the filter's pole once it opens, and moves by the leakage offset across the filter resistor once the switch is open. The current is 0 while the cascode is disabled.

Its parameters come from block simulations that the ``model`` bench makes at each corner, on the same netlists as the sign-off rows: the array with its range switch, filter and reference, its drains held at 0.7 V, for the bit-group currents, the leakage offset (switch open against closed) and the gate poles (ac, current into the diode); and the whole core at code 31 for the output resistance (pin swept from 1.0 to 3.0 V). The bench then runs the model in Icarus and compares its high-range full scale with the core's at 2.0 V (row ``model_fs``, 1 %).

.. list-table:: Model parameters and agreement, from ``signoff sim signoff/penrill.toml model --corner C --samples 0`` on commit 097ec07 (extracted array, other blocks schematic)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - LSB, high range (uA)
     - 255.69
     - 255.63
     - 255.56
     - 255.85
   * - LSB, low range (uA)
     - 64.035
     - 63.981
     - 64.036
     - 64.108
   * - Output resistance, chord from 1.1 to 3.0 V, high range (MOhm)
     - 0.583
     - 1.256
     - 1.333
     - 0.298
   * - Output resistance, chord from 1.1 to 3.0 V, low range (MOhm)
     - 1.891
     - 3.969
     - 4.661
     - 1.166
   * - Gate pole, settle switch closed (kHz)
     - 362
     - 351
     - 291
     - 367
   * - Gate pole, filter open (Hz)
     - 1231
     - 1038
     - 1021
     - 1479
   * - Leakage offset once the switch opens, high range (%)
     - -0.074
     - -0.042
     - -0.022
     - -0.152
   * - Leakage offset once the switch opens, low range (%)
     - -0.030
     - -0.016
     - -0.007
     - -0.050
   * - High-range full scale, transistors (mA)
     - 7.9142
     - 7.9059
     - 7.8973
     - 7.9133
   * - High-range full scale, model (mA)
     - 7.9206
     - 7.9212
     - 7.9206
     - 7.9192
   * - Difference (%), row ``model_fs``
     - 0.080
     - 0.195
     - 0.295
     - 0.076
   * - Low-range difference (%), printed only
     - 0.036
     - 0.094
     - 0.064
     - 0.033

The model reads high, by 0.08 to 0.30 %, because the array block holds every unit drain at 0.7 V, where the whole core leaves them at 0.508 V (ss_hot) to 0.651 V (ff_hot) at high-range full scale (operating point of ``signoff sim signoff/penrill.toml fs --corner C --at high_range=1``), and because the steering switches and the cascode are not in the block. The difference is largest at ss_hot, where the drains sit lowest against the finger's knee. The planted fault ``steer_unit_to_dump`` moves one unit's output switch to the dump node: the transistors then lose one LSB and the model does not, so ``model_fs`` reads 3.9 % at ss_hot (``signoff sim`` on a patched copy).

Under mismatch the array block and the core are separate netlists that draw separate samples, so the model follows the corner and not one sample: with two samples at tt the difference reached 1.7 %. The row is judged without mismatch, as the specification asks.

Records from the model
----------------------

Two records are too long for CI and are made from the model with its parameters at each corner.

``make linearity`` runs the ``model`` bench with 30 fixed-seed mismatch samples at each corner, so that the bit-group currents carry the array's mismatch, and steps the model through every code in both ranges with the pin at 2.0 V. DNL and INL are taken against the line through codes 0 and 31. The last run (2026-12-26, on commit 5cda804, before the filter and level changes of the design notes) gave the figures below. The bit-group currents come from the array block with the settle switch closed, which neither change touches, but the record has not been rerun on the final circuit.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Range
     - Samples
     - Worst DNL (LSB)
     - Worst INL (LSB)
   * - tt
     - high / low
     - 30 / 30
     - 0.034 / 0.053
     - 0.031 / 0.049
   * - ss_cold
     - high / low
     - 30 / 30
     - 0.036 / 0.057
     - 0.032 / 0.052
   * - ss_hot
     - high / low
     - 29 / 29
     - 0.030 / 0.047
     - 0.027 / 0.043
   * - ff_hot
     - high / low
     - 30 / 30
     - 0.031 / 0.049
     - 0.028 / 0.045

Every sample meets the 0.5 LSB DNL limit. Sample 12 at ss_hot gave no parameters and is recorded as a failure of the run: the core's operating point in the low range needed ngspice's transient fallback there, which the bench refuses. The transistors' own DNL at tt (``dnl`` row, table above) reaches 0.079 LSB in the low range, against 0.053 LSB from the model. The two draw their samples on different netlists, and the model's groups leave out the steering cells, so only the size of the figures can be compared.

``make spectrum``, run on the same commit, records the pin current of the model over the first 20 us after ``en``, through the ramp to code 31, and the level of its tones at the 5 MHz step rate and its harmonics, relative to the settled current: -46.3 dBc at 5 MHz, -50.0 dBc at 10 MHz, -59.0 dBc at 15 MHz and -66.0 dBc at 20 MHz, the same at every corner, because the model's steps are ideal and the corner only scales the LSB.

Layout
------

The unit array with its diode fingers is drawn common-centroid in Magic from the kit's device generators, 176 by 206 um, with a ring of dummies and substrate ties. It passes the kit's KLayout DRC and netgen LVS through ``signoff run signoff/penrill_array.toml``, and every row of the whole circuit runs on its extraction. The other blocks are not drawn yet.

.. image:: penrill_array.png
   :width: 60 %

The sequencer is placed and routed by the kit's stock OpenROAD flow (``flow/``, ``make flow``) on a die of 23080 um2 with a core of 13227 um2: 324 standard cells, 56 of them flip-flops, and 5681 um2 of cells with 43 % utilisation (the flow bench of the CI run of 999ac9d). One negative-edge flip-flop and an AND gate the clock of 53 flip-flops while the sink is disabled, and the timing reads the gated flip-flops through the AND with propagated clocks and clock-gating checks on it. The timing is read on the routed layout with its OpenRCX parasitics, one corner at a time, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate on cells and nets. Every input and output is constrained at a fifth of the 100 ns period, and the clears ``rst_n`` and ``en`` are timed for recovery and removal. The table gives the routing and slack rows.
