Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix now in the design or its benches. Figures come from the schematic unless an entry says otherwise.

Steering latch stalled the operating point
------------------------------------------

The first make-before-break driver in ``penrill_steer`` was a cross-coupled pair of NAND gates. The dc solution of the core stalled with it, and a latch leaves the operating point with two candidates in any case. The latch was replaced by a delay gate (``sg13g2_dlygate4sd1_1``) with an OR gate for the on switch and a NAND gate for the off switch. Each switch then closes on the early edge of its drive and opens on the late one, so the pair overlaps for one delay and no state is stored.

DNL deck failed on every run
----------------------------

The first ``dnl`` deck set each bit in ``.control`` with an expression of the form ``(code > 0)*level``. In an ngspice control line ``>`` redirects output, so every run stopped with an invalid right-hand side and gave no figure. The bits now come from sources in the circuit.

DNL as a dc sweep needed gmin stepping at every point
-----------------------------------------------------

The second ``dnl`` deck swept the code in one dc analysis, with the bits from behavioural sources. Every one of the 32 points fell back to dynamic gmin stepping, about 550 Newton iterations a point, so a run took 50 to 75 s where 15 s is allowed. In a 30-sample ``signoff sim`` run of that deck at tt, one sample converged at code 10 to a wrong solution (1.68 mA where 2.54 mA belongs) and read 3.38 LSB. Runs with the filter resistor, the cascode, the level shifter and the range switch each replaced one at a time still stepped gmin at every point. The array with ideal drains converged directly, and adding the steering drivers brought the failures back. Between two codes the drivers' gate chains move by a whole supply, and the kit's compiled PSP model limits no junction voltage, so plain Newton cannot follow them. The deck then became one transient that counts through the codes with 1 ns edges and 0.2 us a code, with the settle switch closed as during a ramp. A run then took about 10 s, and the pin current moved by less than 0.001 LSB over the second half of each code. With the step cap and the shunt of the last note a run takes about 12 s (``signoff sim signoff/penrill.toml dnl --corner tt --samples 0 --at high_range=1``, schematic).

Single-point noise sweep
------------------------

``.noise`` with one frequency point leaves ``onoise_spectrum`` as a scalar, and indexing it is an error in ngspice. Each figure now comes from the first point of a two-point sweep, read in the plot that the sweep made.

Gate leakage through the filter resistor
----------------------------------------

At tt, without mismatch and with the pin at 2.0 V, the code-31 current read by the ``dnl`` transient with the settle switch closed is 0.17% above the ``fs`` dc value with the switch open: 7.9109 mA against 7.8974 mA (``signoff sim signoff/penrill.toml dnl --corner tt --samples 0 --at high_range=1``, and ``fs`` at tt in the whole CI run, both on the schematic). Gate and junction leakage on ``ga`` flows through the 1.18 MOhm filter resistor and lowers the array's gate voltage by about 0.2 mV. The ``fs`` bench keeps the switch open, as in operation, so this offset is in its figure, and a ratio such as DNL does not see it. It grows with temperature and must be rechecked when the filter resistance changes.

Filter resistor sets the noise at 10 kHz
----------------------------------------

At tt the noise at 10 kHz is 1.32 nA/rtHz against the stretch line of 1 nA/rtHz (``signoff sim signoff/penrill.toml noise --corner tt``, schematic; the whole CI run gives 1.13 to 1.49 nA/rtHz over the three corners). The per-device summary that the deck's 10 kHz ``.noise`` prints gives 0.40 nA/rtHz from each of the ten rppd strips, 0.28 nA/rtHz from the diode finger's flicker noise and 0.09 nA/rtHz from the reference, so the resistor's thermal noise sets it. The pole near 1.5 kHz lies too close to 10 kHz. The noise above the pole falls as the resistance grows only by its square root, and as the capacitance grows in proportion, so the fix is more cap_cmim area, or more resistance once the leakage offset above allows it. At 1 MHz the same run gives 33 pA/rtHz against the binding 100 pA/rtHz.

DNL transient stopped on some mismatch samples
----------------------------------------------

The first whole ``signoff run`` drew 30 mismatch samples in each range at tt. Three low-range samples stopped with 'timestep too small, trouble with node ref' on a code edge and gave no figure, so the DNL row was not measured. A 10 ns cap on the time step together with a 1 TOhm shunt from every node to ground (ngspice's ``rshunt``) then ran all 60 at tt, and a plain resistor in place of the rppd strips ran one failing sample through, which pointed at the rppd model.

Neither was the cause. In the review's runs on the schematic of 2521f37, the shunted deck still lost low-range samples 12 and 21 at ss_cold. Without the shunt (``signoff sim signoff/penrill.toml dnl --corner ss_cold --samples 30 --at high_range=0``) it lost three samples, sample 5 among them, at 0.25 us, just after the first code, where the cascode turns on and ``vc`` and the unit drains swing by about half a volt in 20 ns. The log of sample 5 shows the solver taking 10 ns steps straight across that edge: the deck had relaxed the truncation control (``trtol=30``, ``chgtol=1e-12``), so the step stayed at the cap and Newton then failed to converge from a stale prediction. A dc sweep of one filter strip through zero volts gives a smooth conductance, so the rppd model is not at fault. With ngspice's default truncation control the same sample takes 1 to 2 ns steps across the edge, and all 30 low-range samples at ss_cold ran (``signoff sim signoff/penrill.toml dnl --corner ss_cold --samples 30 --at high_range=0``, schematic of the first circuit: 0.011 to 0.103 LSB, worst sample 12). The shunt and the relaxed tolerances are gone. A run now takes about 30 s of CPU instead of 13 s, above the 15 s that the CPU budget allowed for this deck, which one CI pass pays 60 times at tt.

The circuit with the unit steering cells, the new filter and the extracted array stopped again at two crossings, at 5.6 us in the low range at ss, -20 C and vddio 3.6 V, and at 1.2 us in the high range at ss, -20 C with best-case passives (``signoff sim signoff/crossings/penrill_crossings.toml dnl --corner ss_cold_io36 --samples 0``, and the same at ``ss_cold_bcs``), each on a code edge with 'trouble with node ref'. A step cap of 2 ns and ``method=trap`` did not help. With the four rppd strips of the filter replaced by plain resistors of the same value the first run went through, and so did both runs with ngspice's current tolerance ``abstol`` at 10 fA in place of 1 pA. With the settle switch closed the strips carry picoamperes that change sign at the code edges, which the default tolerance does not resolve. The deck now sets ``abstol=1e-14``, at no measurable cost in CPU time (a run at tt took 123 s with it and 131 s without, on a loaded machine).

The same crossing runs read 0.43 LSB of DNL at ff and -20 C, all of it in the last step and the carries. The steering cells at a fast corner move the current before the bit inputs cross half the supply, so the last sample of a code's dwell had already seen the next code, and at the end of the run the falling bits of the last code were read as code 31. Each plateau is now read 5 ns before its code changes, as the glitch figure already was, and the same run reads 0.005 LSB.

The whole CI run of commit af96a76, with the extracted array and the unit steering cells, still lost 7 of the 60 samples at tt (high range, samples 2, 3, 6, 8, 17, 25 and 27), each with 'timestep too small' at node ``ref``, with the 10 fA tolerance in place. The 53 that ran give at most 0.081 LSB. The next entry follows them to the end.

DNL samples that stop
---------------------

The seven samples were rerun by hand from the run folders of ``signoff sim signoff/penrill.toml dnl --corner tt --samples 30 --at high_range=1`` (main at 9e3b8a4, extracted array), which lost the same seven. Each stopped 3 to 4 ns after a code edge (11 to 12, 14 to 15, 19 to 20, 20 to 21, 21 to 22, 23 to 24), single-bit edges among them, with the step cut to 1.25e-20 s. The node voltages saved up to the stop show nothing out of the ordinary: the rising switch gates near 0.5 V and rising, ``ref`` and ``ga`` within 2 uV of each other. Every change that was tried moved the stop rather than removing it. Plain resistors in place of the four rppd strips ran 6 of the 7 through and stopped sample 27 at 2.40 us. The rppd model without its velocity saturation (``ecrit=0``) ran 6 and stopped sample 8, and the model forced linear (``sw_lin=1``) ran 6 and stopped sample 25. On sample 27 alone, a 5 ns or 2 ns step cap, 2 ns edges, ``gmin=1e-14`` and ``chgtol=1e-16`` ran it through, while ``itl4=100`` stopped it at 4.80 us, ``method=trap`` at 5.80 us and the default 1 pA ``abstol`` at 2.40 us. The stop follows the transient's step control at a handover of the steering cells rather than any one model, and a deck tuned to these seven samples would stop on others.

An operating point a code was tried next, since DNL is a static figure. With the settle switch open it failed at code 6 of sample 13: ngspice stepped gmin and the sources in vain and fell back to a transient operating point, which read 0.95 mA for 1.55 mA (2.32 LSB) because ``ga`` sat 63 mV under ``ref``. With the switch closed, 4 of 30 samples still fell back at one code each, and with a first guess of 0.8 V on the filter's nodes (``.nodeset``) 3 of 60 did. Longer iteration limits (``itl1`` of 500 and 1000, 40 source steps) and classic gmin stepping in 20 steps did not cure sample 5. A transient fallback is not a proof of a dc solution, so that deck was dropped.

In the first unit steering cells a falling switch gate was pulled down through a 1/0.45 um thick-oxide wait device as soon as the rising gate passed its threshold. At the stop of sample 27, rerun with plain resistors and every node saved, the rising gates stood near 0.5 V and the nodes above the wait devices were charging, so the fast fall was about to start. The cells of the entry 'Carry glitches in the low range' wait with a weak 0.3/1.5 um device, so the falling gate starts only near the top of the rise. With those cells and the transient deck unchanged, all 60 samples at tt ran: 0.008 to 0.079 LSB, worst in the low range, about 80 s of CPU a run (``signoff sim signoff/penrill.toml dnl --corner tt --samples 30 --at high_range=0,1``, extracted array), where 7 had stopped with the first cells. The stops therefore came with the first cells' fast handover, and the deck's analysis is unchanged. The other corners are in the entry on the crossings.

Unit bench row without a core supply
------------------------------------

In the same first whole run the row ``asc_ro_ratio`` gave an error: its corners set ``vdd``, and the ``unit`` deck, which holds only the two mirrors with their input current and drain source, never uses it. The row now states that reason; the next whole CI run gave 6.68, 9.64 and 5.11 at tt, ss_cold and ff_hot.

Reference current into an absent core supply
--------------------------------------------

With vdd held at 0 V and vddio up, the n-wells of the pMOS range switch and settle switch sat on vdd while their diffusions sat near the 0.9 V of ``gr``. The junctions were forward biased and passed part of the reference into the vdd pin: 4.006 uA at ff_hot and 1.653 uA at ss_cold (``signoff sim signoff/penrill.toml stress --corner ff_hot``, schematic, with the wells put back on vdd). Both wells now sit on ``gr``, and the same run gives 0.52 nA at ff_hot and 0.024 nA at ss_cold.

Leakage step on the array gate
------------------------------

When the settle switch opened after a ramp, ``ga`` fell by 0.61 mV at ff_hot across the 1.18 MOhm filter resistor, and the current then decayed over about 100 us. An operating point of the ``fs`` circuit at ff_hot with zero-volt sense sources in every gate and well on ``ga`` named the path: the thin-oxide gates of the 124 unit fingers leak 0.655 nA (about 5.3 pA each) out of ``ga``, partly offset by 0.128 nA that flowed from vdd through the settle switch's well into its diffusions. The fingers' thick-oxide gates, the replica gate and the rppd body leak nothing that matters. This copy of the deck was run once and is not kept. The filter is now 0.47 MOhm and 96 pF (thirteen 70 um cmim squares, 0.064 mm2 against 0.039 mm2 before), so the same 0.59 nA leaves 0.24 mV with best-case R, and the switch's well no longer leaks into ``ga``. The ``tail`` bench (``make tail``, the whole circuit with the clock stopped after ``ready``, 300 us, schematic) gives a peak over the settled current of 0.160 % (tt), 0.131 % (ss_cold), 0.107 % (ss_hot) and 0.244 % (ff_hot), against the 0.5 % budget for leakage and switch injection together. The switch's injection alone is +0.10 to +0.14 mV on ``ga``. With the 162 pF filter of the entry 'Filter noise at 10 kHz' and the bench run over 1 ms, ``signoff sim signoff/penrill.toml tail`` at each corner (what ``make tail`` runs) on commit ad44d4d gives 0.138 % (tt), 0.103 % (ss_cold), 0.071 % (ss_hot) and 0.219 % (ff_hot), with the last 20 us within 2e-8 of the 20 us before, a leakage drop of 0.05 to 0.24 mV and an injection of 0.06 to 0.09 mV on ``ga``.

Output node outside its window
------------------------------

``vc`` came from a thick-oxide diode in the replica stack, which moved 175 mV over the corners, and the low range sat 80 to 90 mV under the high range. At ff_hot the low range gave 0.570 V (``fs``, schematic of the first circuit), under the 0.70 V at which the output steering switch stays saturated. The level is now four thin-oxide diodes of 1.35/3 um at 16 uA each, three of them switched out in the low range, so each carries the same current in both ranges. ``vc`` then lay between 0.720 and 0.822 V at the four corners in both ranges, but at the crossing ff, -20 C, 1.32 V it fell to 0.650 V (high range) and 0.667 V (low range), and the stretch row on compliance read 0.1017 % there in the low range (``make crossings``). The thin-oxide nMOS level rises with temperature and falls with the fast process, 167 mV over the corners and crossings against the 150 mV window, so no width centres it. Two more attempts followed the width tuning.

1. An nMOS level at its zero-temperature-coefficient point was dropped on paper, from operating points of single diodes at 16 uA at ss, tt and ff and at -20, 27 and 85 C. There its gate-source voltage is only 0.38 to 0.52 V with 80 to 90 mV of process spread, against the 0.73 V that the level needs. Two stacked diodes double the spread, and an rppd drop in series adds the resistor's own spread, about 143 mV in all.
2. The level is now four thin-oxide pMOS diodes of 7.6/3 um, each with its source and well on the replica's source and 16 uA in both ranges. Near that current density the pMOS sits close to its zero-temperature-coefficient point, so the level moves 10 to 17 mV from -20 to 85 C and about 100 mV with process. ``vc`` now lies between 0.722 and 0.840 V at the four corners and the five crossings in both ranges, and compliance is 0.080 % or less everywhere (``signoff sim signoff/penrill.toml fs`` and ``signoff sim signoff/crossings/penrill_crossings.toml fs`` with ``--at high_range=0,1 --samples 0``). The dump cascode's level is the same, so ``vdump`` still follows ``vc``. At ff, -20 C the compliance had come from the unit drains, which with the old level sat 64 mV lower and followed ``vc`` through switches already in triode, and from 65 mV more across the cascode at the top of the sweep. The first version of this level (7.8 um) stalled ``fs`` at ss_cold for 19 minutes of CPU in the low range: the three diodes switched out left their nodes floating near 0.745 V, and every point of the knee sweep went through gmin stepping. A 1/0.13 um pMOS now shorts each diode that is switched out, and the same sweep by hand took 8 s instead of 78 s. The width was then set at 7.6 um, where the low-range glitch at ff_hot is lowest with 10 mV left under the 0.85 V ceiling at ss_hot: 7.8 um gave 2.124 LSB in ``enable_low`` at ff_hot and 7.6 um gives 2.046 LSB, with the old gate filter.

Pin current at power-up with vddio first
----------------------------------------

With vddio ramped before vdd, ``vcas`` was pulled up to 0.14 V through the cascode's gate capacitances, and the level shifter's latch snapped near 0.8 V of vddio and pulled ``vcas`` to 0 within 30 ns. The displacement current through the cascode's gate-drain capacitance reached the pin: 1.52 uA at tt and 1.70 uA at ss_cold (``signoff sim signoff/penrill.toml poweron --corner tt --at sequence=1``, schematic), over the 1 uA limit. A 96 fF cmim from vddio to ``cas_off`` now turns the pull-down on gradually as vddio ramps, and the same run gives 0.11 uA.

Filter noise at 10 kHz
----------------------

The smaller resistor of the leakage fix raised the noise at 10 kHz, which sits above the filter's pole, from 1320 to 1457 pA/rtHz at tt (``signoff sim signoff/penrill.toml noise --corner tt``, schematic), and the stretch line of 1000 pA/rtHz was missed at every corner (1230 to 1669 pA/rtHz with the extracted array) and at the crossing ff, -20 C, 1.32 V (1704 pA/rtHz). A scratch copy of the noise deck that prints ngspice's per-device summary put 1.37 nA/rtHz of the 1.47 at tt in the four rppd strips, 0.34 nA/rtHz in each of the diode finger's two devices (flicker) and 0.155 nA/rtHz in the reference's shot noise, all of it through the filter. Above the pole the resistor's noise at the pin falls as C times the square root of R, or as the square root of the closed-switch time constant times the open one, so the row trades the gate's settling with the switch closed against the time it takes to settle with the switch open. Leakage on ``ga`` through R caps R on its own. Three attempts were made.

1. 192 pF with 0.47 MOhm gave 956 pA/rtHz at ff_hot, but the closed-switch time constant of about 0.43 us was judged too slow for the 1 us settle window, and 96 pF was kept.
2. Six strips (0.71 MOhm typical) and twenty-two 70 um squares (162 pF, 0.108 mm2 of cmim against 0.064) give 655 to 909 pA/rtHz at the four corners and 931 pA/rtHz at the crossing (``noise``, extracted array), with 30.3 to 35.8 pA/rtHz at 1 MHz. The gate poles move to 291 to 367 kHz closed and 1.02 to 1.48 kHz open (``model``), so the open filter settles with a time constant of 108 to 156 us. At ff_hot the pin current is within 0.16 % of its settled value 0.95 us after the last step, and ``ga`` is 0.01 mV from its closed value when the switch opens. ``enable`` at ff_hot, ss_cold and ss_hot gave settling of 6.44 to 6.46 us, overshoot of 0.07 to 0.22 % and glitches of 0.35 to 1.47 LSB, and ``enable_low`` at ff_hot and ss_hot low-range settling of 6.92 and 6.93 us. The low-range glitch at ff_hot, already over its row, moved from 2.105 to 2.111 LSB: at the 27 to 28 carry the step's kick lifts ``ga`` by 0.038 mV instead of 0.058 mV and so cancels a little less of the steering dip. The staircase error of the ramp grew to 0.07 to 0.11 LSB at those corners. This filter is kept. The ``tail`` bench now runs 1 ms, since 300 us covered only 1.9 to 2.7 of the open time constants.
3. Fourteen strips (1.65 MOhm) with the 96 pF gave 915 pA/rtHz at ff_hot and 937 at the crossing, but the leakage drop across R reached 0.47 mV at ff_hot and the tail 0.48 % of full scale against the 0.5 % budget, with more to come at ff, -20 C, so it was dropped.

Latch in the first unit steering cell
-------------------------------------

The first unit steering cell was a cross-coupled NAND pair with a pMOS holding each risen gate. Its state made the operating point ambiguous: the ``fs`` deck at tt failed both gmin and source stepping and fell back to a transient solution with ``ga`` at 0.825 V against 0.869 V and a pin current of 5.66 mA against 7.907 mA, and the enable deck's static copy failed the same way. A whole-circuit run with that cell did not finish inside signoff's 20 minutes at tt. The hold devices were removed, so the cell stores nothing, and each gate now falls only once the other gate has passed the threshold of a thick-oxide nMOS. The operating point then solves with dynamic gmin stepping in about 9 s.

Current through the dump switch into vc
---------------------------------------

While both switches of a cell conduct, the dump switch can lift the unit drain above ``vc``, and current then flows from vdd through the dump switch and backwards through the output switch into ``vc``. A two-cell scratch deck at ff in the low range showed -53 uA a cell. A slow gate fall made it worse, so the fall is now a 1/0.13 um nMOS in series with a 1/0.45 um thick-oxide wait device, which brought the high-range carry glitch at ff_hot to 1.93 LSB (``signoff sim signoff/penrill.toml enable --corner ff_hot``, schematic). A narrower dump switch made the carry error four to five times worse at ss and tt, so both switches stay equal.

Carry glitches in the low range
-------------------------------

After a range change to low while enabled, the carries glitched beyond the 2 LSB row ``low_glitch``: 2.6 LSB at tt and 6.7 LSB at ff_hot, worst at 15 to 16, then 23 to 24 (3.3 LSB) and 7 to 8 (2.8 LSB) at ff_hot (``signoff sim signoff/penrill.toml enable_low --corner ff_hot``, extracted array, main at 9e3b8a4). In the low range ``vc`` sits below vdd minus the switch threshold, so the output switch runs in triode, and each unit drain moved by 0.15 to 0.45 V between its dump state (the dump switch saturated from vdd) and its output state.

Three attempts followed, each recorded with its run.

1. The dump switches now drain into ``vdump``, held by a copy of the output cascode on a copy of its bias (``penrill_cascode``), so a unit drain sits at about the same voltage in both states: 12 to 14 mV apart at 15 to 16 instead of 0.15 to 0.45 V (operating points of the core at codes 15 and 16, tt and ff_hot, written by hand in a scratch folder). ``enable_low`` at tt then still read 2.41 LSB, so the drain swing had not been the main cause. A scratch deck of the core stepping 15 to 16 and back in the low range (bits through 50 ohm with 1 ns edges, 11 s a run) read 2.44 LSB at tt like the whole circuit, and its waveforms showed the cause: each falling switch gate began to fall once the rising gate passed the fast wait device's threshold near 0.7 V, and the two gates met near 0.95 V, where neither switch carries 64 uA with 0.72 V on the unit drain. The unit drains fell to 0.53 V, and their recharge from ``vc`` gave +3.45 LSB for about 2 ns.
2. With ``vdump`` at ``vc`` both switches may conduct together, so the falling gate now waits longer: the wait device is a weak 0.3/1.5 um thick-oxide nMOS and the rise a 0.3/1.5 um pMOS. The scratch deck then read at most 0.66 LSB at tt but 1.79 LSB at ff_hot. There both switches conduct in triode at the top of the handover, and the unit current splits between ``vc`` and ``vdump`` by their voltages: ``vdump`` sat 11 to 34 mV under ``vc`` at 15 to 16, since the dump cascode has 0.5 V across it where the output cascode has 1.2 V.
3. The dump cascode's replica is now 5 um wide against the output's 8 um, which puts ``vdump`` 3 mV above ``vc`` at code 15 and 9 mV above at code 16 (tt), where it sat 21 and 15 mV under. The scratch deck read at most 0.83 LSB at every corner in both ranges at 15 to 16. ``enable_low`` on the extracted array then gave 0.65 LSB at tt, 0.41 at ss_cold, 0.31 at ss_hot and 2.10 at ff_hot (``signoff sim signoff/penrill.toml enable_low --corner tt,ss_cold,ss_hot,ff_hot``), and ``enable`` kept its row ``glitch`` at 0.25 to 1.46 LSB (same command for ``enable``).

At ff_hot the worst carries are now those away from mid-scale: +1.74 LSB at 3 to 4, +1.86 at 7 to 8, -2.03 at 23 to 24 and -2.10 at 27 to 28, and the scratch deck gives the same figures. The split is still the cause: the cascodes run in weak inversion in the low range, so ``vc`` and ``vdump`` follow the logarithm of their own currents, and at ff_hot they differ by 108 mV at code 27 (27 units to ``vc``, 4 to ``vdump``) and by -80 mV at code 4 (operating points in the same scratch folder), which no fixed offset cancels. A fix needs switches that stay saturated while both conduct, which a crossing near ``vc`` plus the switch threshold gives (near 1.1 V at ff_hot, but above 1.15 V at tt so that the unit drains do not fall), or a ``vdump`` servoed to ``vc``, which is a feedback amplifier with a stability row of its own. Neither is built. The pMOS level of the entry 'Output node outside its window' later brought the figure to 2.046 LSB (``signoff sim signoff/penrill.toml enable_low --corner ff_hot``, with the old filter), and with the 162 pF filter the CI run of commit 68c67fd reads 2.05 LSB. The row stays listed with that figure. Steps down in the low range, which ``enable_low`` does not take, reached 2.19 to 2.28 LSB at 8 to 7 in the scratch deck at ff_hot over the level variants tried. No row judges them yet.

A fourth attempt followed, on the first of those two principles.

4. Each switch gate is clamped by two 4/0.5 um pMOS to vss, with their gates on ``vc`` and ``vdump`` and their wells on vdd, so a risen gate stops near the lower of the two nodes plus a pMOS threshold. That is about 1.1 V at ff_hot in the low range, and at or near vdd at tt and at the ss corners. Both switches then stay saturated at the top of a handover, and the unit current splits by the two gates rather than by ``vc`` against ``vdump``. A scratch deck of the core at ff_hot in the low range, stepping 3 to 4, 7 to 8, 15 to 16, 23 to 24 and 27 to 28 and back, read at most 0.66 LSB against 2.23 LSB without the clamps. On the circuit of c015f85 ``signoff sim signoff/penrill.toml glitch --samples 0`` (extracted array) then gave 1.521 LSB at ff_hot, 1.289 at tt and 0.556 at ss_hot in the low range, and at ff_hot every carry stayed under 0.65 LSB, so the figure was the step to code 0. Both runs at ss_cold stopped with 'timestep too small', about 10 ns after bit 0 rose, and so did one or two of the eight runs with clamps whose wells sat on the gate, with 3 um clamps or with a single clamp on ``vdump``. Copies of the two ss_cold decks with reltol 1e-4 ran through in 315 and 334 s of CPU and gave 0.362 and 0.748 LSB.

The clamps were then put on the circuit with the slower idle pull-down of the entry 'Turn-off under idle', and all eight runs of the same command went through at the deck's reltol of 1e-3. The low range reads 1.274 LSB at tt, 0.746 at ss_cold, 0.563 at ss_hot and 1.510 at ff_hot, and the high range 0.177, 0.362, 0.299 and 0.217 LSB. The low range's figure at tt and ff_hot is the step to code 0. The clamps draw the rise device's current near the top of the gate, about 0.9 uA a cell at tt and 3 uA at ff_hot, 28 uA more from vdd at code 31 and tt in a scratch deck of the core. Runs at ss_cold stopping on small changes of the cell mean that the deck stays close to the solver's limit with the clamps, and a stop would fail the row in CI. With the mirror clamp of the entry 'Supply current while disabled' added, both ss_cold runs stopped in the first whole CI run, and the circuit without the steering clamps stopped as well at ss_cold in the low range (at 1.41 us), so the deck's margin at ss_cold is small with or without them.

Crossings on the present circuit
--------------------------------

``make crossings`` on the circuit of commit 4b804f9 (extracted array, every other block schematic), with the script of the commit after it, which runs the benches side by side, ran each block's shortest bench at the five crossings of ``signoff/crossings/penrill_crossings.toml`` and the 30-sample DNL in both ranges at the four locked corners. The target prints its summary to ``build/crossings.txt``, which is not committed. The crossings gave:

- ``fs``: full scale 7.904 to 7.915 mA (high) and 1.981 to 1.987 mA (low); drain margin 137 mV or more; compliance 0.029 to 0.102 %. The stretch row ``compliance_tight`` (0.1 %) is missed at ff, -20 C, 1.32 V in the low range, 0.1017 %, and ``vc_window`` at the same crossing, 0.650 V (high) and 0.667 V (low) against 0.70 V, as before. Both are listed.
- ``noise``: 31.9 to 38.2 pA/rtHz at 1 MHz; the stretch line at 10 kHz is missed everywhere, up to 1704 pA/rtHz at ff, -20 C (listed).
- ``unit``: A-SC over S-SC output resistance 5.11 or more.
- ``stress``: every lv terminal pair at 1.32 V or less, cascode gate-source 1.08 V or less, gate-drain and drain-source 3.595 and 3.600 V against 3.6 V, current into an absent vdd 0.0004 uA or less, pin leakage 0.023 uA or less.
- ``poweron``: pin current 0.27 uA or less, ``vcas`` 0.126 V or less.
- ``dnl`` without mismatch, both ranges: every run went through, 0.0004 to 0.0036 LSB.

The 30-sample DNL ran every one of its 240 runs through (30 samples, both ranges, four corners): worst 0.082 LSB (ss_cold, low range, sample 5). By corner and range, the worst sample gives 0.079 and 0.047 LSB at tt (low, high), 0.082 and 0.047 at ss_cold, 0.068 and 0.038 at ss_hot, and 0.071 and 0.043 at ff_hot. The ``fs`` call of the target exits non-zero on the two listed misses above, so the target ends with one failed run.

With the pMOS level of the entry 'Output node outside its window', ``fs`` at the five crossings meets ``vc_window`` (0.722 V or more) and ``compliance_tight`` (0.080 % or less). With the 162 pF filter of the entry 'Filter noise at 10 kHz', ``noise`` there gives 30.3 to 34.8 pA/rtHz at 1 MHz and 673 to 931 pA/rtHz at 10 kHz. ``make crossings`` as a whole, with the 240-run DNL, has not been rerun on that circuit.

Operating points of the fs bench that fell back
-----------------------------------------------

The whole CI run of 6a89206 printed the note that an operating point of the ``fs`` bench converged only by ngspice's transient fallback. Its run folders name 7 of the 248 runs, all mismatch samples: ff_hot low range samples 2, 3, 4 and 21, ss_cold high range sample 9, ss_hot low range sample 21 and tt low range sample 22. The deck's first ``op``, with the settle switch open, gave up its gmin and source stepping there, as the DNL operating points did (entry 'DNL samples that stop'). The rows on those samples, ``fs_high_mismatch`` and ``fs_low_mismatch``, read ``i_fs_ma`` from the dc sweep of the pin, and each log shows one fallback, at that first operating point, so every sweep point converged as a dc solution; their values (1.971 to 2.000 mA low, 7.967 mA high) lie inside the spread of the other samples. What the deck takes from that first operating point alone, ``vga``, ``vc`` and the unit drains behind ``vc_window`` and ``drain_margin``, is judged only on the runs without mismatch, where no fallback occurred, so no row rests on an unsettled solution. The first operating point has not been made to converge in those seven samples.

Full scale under mismatch on a dc solution
------------------------------------------

The rows ``fs_high_mismatch`` and ``fs_low_mismatch`` read ``i_fs_ma`` from the ``dnl`` bench, which solves the core at code 31 with the pin at 2.0 V and nothing else. Its dc sweep starts with the settle switch closed, where the first operating point solves with dynamic gmin stepping, and opens the switch in eight steps, each of which converges from the last. The post fails on any line of ``run.log`` that shows ngspice's transient operating point or a point without a solution. On the samples of the entry above that fell back, ff_hot low range 2 to 4, ss_cold high range 9 and tt low range 22 (the same deck run as ``fs_mismatch`` with ``--samples 4``, 9 and 22 at those corners and ranges, schematic with the extracted array), each of the 35 runs needed one gmin stepping at its first point and nothing more. Samples 1 to 5 of both ranges at tt gave the same current as the ``fs`` bench within 0.21 ppm. A run takes about 7 s of CPU against 18.3 s for ``fs``, which keeps its nominal rows.

DNL as a dc sweep through the steering cells
--------------------------------------------

The dc method of the entry 'DNL as a dc sweep needed gmin stepping at every point' was tried again on the present steering cells, with scratch copies of the deck run by ngspice in a run folder of ``signoff sim signoff/penrill.toml dnl --corner tt --samples 5 --at high_range=0,1`` (low range, sample 1, extracted array). A bench source swept 0 to 31, and behavioural sources ramped every bit and ``cas_en`` through 50 ohm from one code's level to the next within each code. The sweep converged to the transient's figures (DNL 0.0438 against 0.0428 LSB), but 16 of the 31 code steps needed dynamic gmin stepping of about 400 Newton iterations each, and the run took 166 s of CPU (87 s with the KLU solver at 1/4 code a point) against 105 s for the transient.

The cause is a hysteresis in each unit steering cell. Each gate's pull-down runs through a wait device gated by the other gate, so in dc the pair holds either state over a narrow range of the bit input: 0.640 V rising and 0.590 V falling at tt for one cell with ideal loads, 8 to 30 mV wide at core supplies from 0.5 to 1.0 V. Every code step therefore holds a fold that plain Newton cannot cross in the core. Finer and coarser steps, ``itl2=300``, larger ``gminfactor``, ``gmin=1e-9``, a 1 TOhm shunt on every node, plain filter resistors and classic gmin stepping all left gmin stepping at most code steps.

DNL from the bit groups' currents
---------------------------------

At a static code every bit input sits at a rail, far from the cells' hysteresis, so one dc solution is unique. The ``dnl`` deck solves the core once at code 31, on the sweep of the entry 'Full scale under mismatch on a dc solution', and reads the drain current of the output switch of every unit steering cell. Their sums by bit give the current that each bit group delivers into ``vc``, and the current at every code is the sum of the groups that the code steers there. This holds each group at the ``vc`` of full scale rather than at each code's own ``vc``. In the high range the output switches are saturated, so the unit drains do not follow ``vc``, and in the low range the A-SC's output resistance takes the difference: on samples 1 to 5 of both ranges at tt the deck gives 0.0436, 0.0280, 0.0261, 0.0179 and 0.0768 LSB (low) and 0.0272, 0.0168, 0.0184, 0.0106 and 0.0450 LSB (high), against 0.0428, 0.0264, 0.0276, 0.0186 and 0.0784 LSB and 0.0267, 0.0158, 0.0193, 0.0113 and 0.0459 LSB from the 6.4 us transient that stepped through the codes with the settle switch closed, within 0.0016 LSB (``signoff sim signoff/penrill.toml dnl --corner tt --samples 5 --at high_range=0,1`` on both decks, extracted array). The groups add up to the pin current within 0.00005 %. A run takes about 7 s of CPU against about 100 s for the transient, and the same runs serve the mismatch rows, so a CI pass makes 240 of them in all.

Drawing the array
-----------------

Four failures were met while the array was drawn, each in ``signoff extract signoff/penrill_array.toml`` or ``signoff run signoff/penrill_array.toml``. In the first two-finger test every port came out shorted, because Magic's ``getcell`` places a cell by its bounding box and not its origin, so every finger sat 2.1 um too high; the script now places each finger with ``getcell finger child 0 0``. DRC then failed on Slt.c.TM1, a TopMetal1 plane wider than 30 um without a slit, so the vss plane is opened between rows. The array's own row at first failed with 'penrill_asc has no layout yet', because the ratio deck's reference pair used the ``penrill_asc`` subcircuit; the pair is now typed from kit devices of the same sizes. Last, the dummies' inner nodes floated, which made the extracted high-range DNL run take 36.3 s of ngspice time against 26.3 s with every dummy terminal on vss (the same deck run by hand at tt), so every dummy terminal is now tied to vss. The extraction with wire resistance gives a diode-to-unit vss difference of 3.7 uV at tt against the 0.5 mV budget.

Output resistance in the model bench
------------------------------------

The ``model`` bench first took the output resistance from the pin swept over 1.9 to 2.1 V. In ``make linearity`` on commit 5cda804, sample 12 at ss_hot gave a current that fell as the pin rose in the low range: the sweep's first point had needed source stepping and sat 0.2 % off the solution that the next points continued to (1.976 mA at 1.9 V against 1.972 mA at 2.0 and 2.1 V). The sweep then started at 1.8 V and the two 0.1 V halves had to agree within a factor of 3. In the first whole CI run of the final circuit (commit 6059281) that check stopped the bench at ss_cold, with slopes of 14 and 60 nA/V: with the pMOS level the output resistance there is tens of megaohms near 2.0 V, and a change of a few nanoamperes out of 7.9 mA lies under the solver's tolerance. That also made the planted fault ``steer_unit_to_dump`` fail without its patch. The bench now sweeps from 1.0 V, only to start the continuation, and takes the chord of the full-scale current from 1.1 to 3.0 V, the span of the compliance row, which the model's linear term stands for (``signoff sim signoff/penrill.toml model --corner C --samples 0`` at the four corners, then the CI run of 68c67fd). With the sweep from 1.8 V, sample 12 at ss_hot needed ngspice's transient fallback at its first point, which the bench refuses, so the linearity record lists it as a failure. The record has not been rerun with the sweep from 1.0 V.

One-step code change with the settle switch open
------------------------------------------------

The model's linearity record steps the code up by one LSB at a time and waits for ``ready`` to fall and rise again. At code 2 it waited for ever: ``ready`` stayed high and the code stepped from 1 to 2 with ``settle`` low (an Icarus run of ``model/penrill_model_tb.sv`` with the model's tt parameters, on the RTL of commit 6ac7fcc). A new target is taken on the edge at which two equal synchronised samples are seen. When the pace allows a step on that same edge, the step is taken at once, so the code equals the target after it, ``busy`` stays low and the settle window is never loaded. A multi-step ramp was not affected, since every cycle before its last step is busy. The step itself now counts as busy, so the switch closes on the step's edge and opens 10 cycles later, and ``ready`` falls with it. The sequencer testbench's code-change case now makes one-LSB changes up and down in both phases of the pace and checks that no step is taken with the switch open. It fails twice on the old RTL and passes on the new one (``signoff sim signoff/penrill.toml sequencer``). The routed sequencer still meets timing (``signoff sim signoff/penrill.toml flow``: no violation, setup slack 78.26 ns, hold slack 0.1006 ns).

Sequencer flow
--------------

Five traps were met while the sequencer was taken through the stock OpenROAD flow (``signoff sim signoff/penrill.toml flow``). In a fresh timing session, counting the slew, capacitance and fanout violators crashed OpenROAD with signal 11, so the script writes ``report_check_types -violators`` to a file and fails when that file is not empty. ``check_setup`` returns 1 when the constraints are complete and 0 with a list when they are not, which the script tests. A hold margin of 0.2 ns made the flow insert 48 delay gates, because the SDC's 5 % derate is already applied through every step, and 0.1 ns leaves 23. The router's report is empty when there is no violation, so the script compares it with the router's own count. The platform's copies of the standard-cell Liberty are an older revision than the kit's, so the flow reads the kit's files and keeps the platform's LEF.

Run time of the whole-circuit benches
-------------------------------------

The ``enable`` and ``enable_low`` runs took about 27 and 22 minutes of CPU a corner on the extracted array, against the 10 minutes that the CPU budget allows, and the whole CI run of 6a89206 took 48 min 42 s. Three attempts were made on ``enable`` at tt, each timed with ``/usr/bin/time`` around ``signoff sim signoff/penrill.toml enable --corner tt`` while other runs shared the machine.

1. ngspice's KLU solver (``.options klu`` in the deck) stopped at the first operating point with 'Transient op failed, timestep too small', so the run gave no figure. It was dropped.
2. A maximum time step of 20 ns instead of 5 ns took 1653 s of CPU and moved no figure by more than 0.001 of its value. The step is set by the clock's edges every 50 ns and the steering handovers, not by the cap, so it was dropped.
3. The static copy of the core, which gives the settled code-31 current, no longer rides through the transient. The deck holds the sink under test and the static copy in the two branches of an ``.if`` on a parameter, runs the transient on the sink, then switches the parameter, resets and solves the copy alone by an operating point. The order matters, because the co-simulated sequencer cannot be loaded a second time in one run: a reset ahead of the transient left d_cosim with no ports ('mismatched XSPICE/co-simulator input counts: 9/0'). The run took 703 s of CPU, with settling 6.4454 us against 6.4449 us, overshoot 0.1429 % against 0.1424 %, glitch 0.2516 LSB against 0.2513 LSB and the settled current 7.9135 mA in both (the run of attempt 2 for comparison, which still had the one-step settle window of the entry above). This was kept, for ``enable_low`` as well, until the single whole-circuit run of the entry 'One CI pass within 150 CPU-minutes' replaced both benches.

Glitches in both directions
---------------------------

The rows ``glitch`` and ``low_glitch`` first read only the ramp up of the whole circuit. They now read the core alone on the sequencer's ramp timing (``glitch``: bits and ``cas_en`` through 50 ohm and the sequencer's own output buffers, 0.2 us a code, up from 0 to 31 and back to 0 with the settle switch closed), so every step is scored in both directions, the step from 1 to 0 with the cascode's turn-off included. On the present circuit (``signoff sim signoff/penrill.toml glitch --samples 0``, extracted array) the high range gives 0.145 LSB at tt and 1.315 LSB at ff_hot, and the low range 1.298 LSB at tt and 2.195 LSB at ff_hot (the CI run in the README gives every corner). The low range at ff_hot misses on the way down: +2.19 LSB at 8 to 7 and +2.09 LSB at 4 to 3, with -2.04 LSB at 27 to 28 on the way up, the split of a unit's current between ``vc`` and ``vdump`` of the entry 'Carry glitches in the low range'. The step to code 0, where the cascode turns off, sets the low range's figure at tt (1.30 LSB) and gives 1.66 LSB at ff_hot (entry 'Thick-oxide gates at vddio'). The whole circuit's own ramps keep rows of their own, ``main_glitch`` and ``main_low_glitch``.

One CI pass within 150 CPU-minutes
----------------------------------

The whole CI run of 6fe7e42 took 276 CPU-minutes, about 140 minutes on a two-core machine against CI's 120. Its run folders put 40 % in the 60 DNL transients, 25 % in the 248 ``fs`` runs with their pin and probe sweeps, and 33 % in ``enable`` and ``enable_low``. Each part was moved as follows, every figure timed with ``/usr/bin/time`` around ``signoff sim`` at one corner while other runs shared the machine.

1. DNL and the mismatch rows run on one dc solution a run (entries 'Full scale under mismatch on a dc solution' and 'DNL from the bit groups' currents'), about 7 s of CPU, 240 runs a pass, since signoff runs a sample once for all the rows that read it.
2. One whole-circuit run a corner replaces ``enable`` and ``enable_low``: the high-range enable to code 31, ``en`` low with the range lowered, and the wake with its low-range ramp, 17.4 us. At the project's reltol of 1e-4 an 18 us version took 1174 s at tt. A scratch deck of the sequencer alone showed why: 2330 time points in 2 us with nothing but the clock running, about 55 a clock edge, most of them steps near 10 ps while the sequencer's input buffer switches, and 1406 points with reltol 1e-3. A 20 fF load on the buffer's output raised the count to 2895, so none was added. With reltol 1e-3 in the whole-circuit deck alone the run took 710 s at tt and moved settling by 0.0007 us, overshoot by 0.005 %, the glitch figures by 0.002 LSB and the supply current by 0.01 uA, with the code-31 currents unchanged in five digits (``signoff sim signoff/penrill.toml enable --corner tt``, both settings, extracted array). The 17.4 us run takes 656 s at tt and ss_cold and 766 s at ss_hot and ff_hot.
3. The glitch rows read the core alone on the sequencer's ramp timing (``glitch``), 13 us a run. A 20 ns step cap in place of 5 ns took 240 s instead of 274 s at tt in the high range with the same figures, and the KLU solver 232 s, also with the same figures, so the step count and not the solver sets the time and KLU was not kept. With reltol 1e-3 the run at ff_hot in the low range took 148 s instead of 329 s, and its figures moved from 2.181 to 2.194 LSB (worst step), 2.051 to 2.040 LSB (upward) and 1.229 to 1.183 LSB (the step to code 0), so the deck keeps 1e-3 as well.

Sequencer supply current as an estimate from the flow
-----------------------------------------------------

The co-simulated sequencer draws no current in the transistor benches, so its share of the code-31 supply current is estimated from the routed layout instead (``make power``, which runs ``flow/power.sh``). The script runs the stock OpenROAD flow into ``build/seq/power`` on one thread, simulates the routed netlist ``6_final.v`` in Icarus with cell models that Yosys makes from the typical Liberty, and reads the dump into OpenSTA with the routed parasitics, the typical Liberty and the project's SDC. The testbench (``tb/penrill_power_tb.sv``) resets the sequencer, parks it in the high range, raises ``en`` with code 31 and dumps two windows at 10 MHz: the ramp from ``en`` to ``ready`` (77 cycles) and 400 cycles of code 31 held with the clock running. The script fails when any pin of either window is left without activity from its dump, and writes ``build/seq/power.txt``.

The run of ``make power`` on 4ad2fd1 gave 35.31 uW (29.42 uA from the 1.2 V supply) for the hold and 37.79 uW (31.49 uA) for the ramp, a ratio of 1.07. The 45 flip-flops make 28.05 uW of the hold and the clock tree 7.13 uW. The run took 118 s of CPU, nearly all of it in the flow, and a second run gave the same figures.

The figure is high by about 12 uA. The kit's Liberty gives the flip-flops' clock pin a set of ``internal_power`` groups under ``when`` conditions that cover every reachable state, and one group without a condition. OpenSTA weights each conditional group by the probability of its condition and then adds the unconditional group in full, so the clock-pin energy counts twice. Its debug report of the hold window, from the script's session with ``sta::set_debug power 2`` ahead of ``report_power``, gives 13.49 uW from the conditional groups, which is 11.2 uA and close to the 12 to 15 uA expected from the Liberty's clock-pin energy, and 14.17 uW from the unconditional ones. Without the second count the hold would draw about 17.6 uA. The reported figure is kept as a bound on the safe side. The zero-delay simulation has no glitches, which lowers the combinational part (0.13 uW in the hold) by an amount that this figure cannot show.

Thick-oxide gates at vddio
--------------------------

The kit rates the thick-oxide gate at 3.3 V (the rating is quoted beside the stress rows in ``signoff/penrill.toml``). With vddio at 3.6 V the first level shifter put the full 3.6 V across the gates of its loads, pull-downs and trickle, of the vdd detector, and of the pull-downs ``xoff`` and ``xabsent`` that it drives (``signoff sim signoff/penrill.toml stress --corner tt``, schematic, read with the figure ``hv_gate_v``). The pair and the detector now run from a rail one body-biased threshold under vddio, made by an hv nMOS follower with a long bleed to ground. At vddio 3.6 V the rail sits between 2.48 V (ss_cold) and 2.65 V (ff_hot), and no device of the shifter or its pull-downs sees more than that (same bench at all four corners). The worst gate voltage apart from the output cascode is then 2.82 V, on the replica mirror at ff_hot with vdd absent.

The rail lags vddio by about 0.85 V at the slow corners while vddio ramps. With vdd up first, ``xoff`` stayed under its threshold when the replica mirror came on near 1.3 V of vddio, and ``vcas`` rose to 1.40 V at ss_cold and 1.09 V at ss_hot, with 1.18 uA at the pin at ss_cold (``signoff sim signoff/penrill.toml poweron --corner ss_cold``, sequence 0). A 20 um follower with a 12 um ``xoff`` still gave 1.01 V. The cascode now has a second pull-down, ``xoff_core``, gated from ``cas_en`` through a core-domain inverter, which holds ``vcas`` whenever vdd is up, so the cascode takes ``cas_en`` as a port. The same run gives 0.007 V. With vdd absent the rail-driven ``xoff`` holds ``vcas`` alone (sequence 1, 0.141 V at ss_cold).

The loads see only the rail, and with their first 0.5 um width the pin current took 12.6 ns to fall under 1 % after ``cas_en`` fell with code 31 held, at ss_cold with vddio 3.6 V (``signoff sim signoff/penrill.toml shift_timing --corner ss_cold``), against 6.7 ns with the first shifter. They are 1.5 um wide. ``xoff_core`` was first driven by a kit inverter, which gave 5.7 ns in that deck, but its fast pull-down snapped ``vcas`` down at every step from code 1 to 0 and coupled current into the pin through the cascode's gate-drain capacitance: 218 uA at the pin against 64 uA at code 1 at tt in the low range, 2.34 LSB above the band, and 3.73 LSB at ff_hot (``signoff sim signoff/penrill.toml glitch --samples 0``, which scores that step). The gate of ``xoff_core`` now rises through a weak 0.3/2 um pmos. A scratch deck of the core stepping from code 1 to 0 with ``cas_en``, through the sequencer's output buffers, gives 85 uA over the band at tt and 104 uA at ff_hot in the low range (1.32 and 1.61 LSB), where the first shifter gave 86 uA at tt. With 0.5 um loads and the weak gate it gave 18 and 43 uA, but the sink then stopped more slowly: in a second scratch deck that clears every bit and ``cas_en`` at once, as ``en`` falling does, the pin current falls under 1 % in 6.6 ns at tt and 11.9 ns at ss_hot with the 1.5 um loads, in 8.7 and 16.5 ns with 0.5 um loads, in 7.0 and 11.5 ns with the first shifter, and in 4.0 and 8.7 ns with the kit inverter on ``xoff_core`` (high range, code 31, each from the bit sources' edge). So the sink stops in about the time of the first circuit, which already took more than 10 ns at ss_hot. ``vcas`` reaches 90 % of its level 30 ns after ``cas_en`` rises at ss_cold with vddio 3.6 V (``shift_timing``).

The output cascode is still not met. Its drain is the pin, and the ``poweron`` rows hold ``vcas`` under 0.2 V while the sink is disabled, so its gate-drain voltage reaches 3.59 V with the pin at 3.6 V at every corner. No pull-down level can meet both, and a second thick-oxide device in series at the pin, or a gate-drain rating of 3.6 V for a device that is off, would be needed.

Supply current while disabled
-----------------------------

The first circuit kept every unit on the dump while disabled and drew 7.91 mA from vdd and 211 uA from vddio in the high range at tt. Each unit steering cell now takes ``idle`` from the sequencer, which is high while the sink is disabled: a header cuts the supply of both rise devices and both switch gates are pulled low. Both bias copies stop through a 20/0.13 um switch in the source of the replica's finger, which costs about 2 % of the copies' current (68.70 against 69.93 uA at ff_hot, code 0, from operating points of a scratch deck made from the ``stress`` run folder of c015f85). An operating point of the disabled core in that deck then gave 0.23 uA from vdd and 2.70 uA from vddio at tt, but 7.78 uA from vdd at ff_hot. With the copies stopped, ``vcasd`` floated near 0.5 V, and the 992 um dump cascode passed that current from vdd into the 31 dump switches that were off. A pull-down on ``vcasd`` driven by ``idle`` brought vdd to 0.18 uA at ff_hot. The vddio part is the level shifter's rail, about 2.8 uA in the bleed and 0.8 uA in the vdd detector's trickle at ff_hot.

The row ``idle_supply`` takes the analog part from a transient of the core (``idle``: code 31, then every bit and ``cas_en`` low and ``settle`` and ``idle`` high on one edge, with the sequencer's clock input buffer running at 10 MHz), averaged over the last microseconds of 24 us, with the reference fed from a supply of its own. It adds the routed sequencer's idle window from ``make power``. In the CI run of 999ac9d the analog part reads 2.90 uA at tt, 1.77 uA at ss_cold, 1.53 uA at ss_hot and 4.76 uA at ff_hot, the same in both ranges within 0.03 uA, and with the sequencer's 4.97 uA the row reads 7.87, 6.74, 6.50 and 9.72 uA against 20 uA (extracted array). Of the vdd part at tt, 0.15 uA is the clock buffer's switching and 3 nA the nine output buffers. A first check that each supply's mean agrees within 1 % between two late windows failed on vdd, because the clock buffer's charge a cycle scatters by about 2 % with the solver's time points. The check now applies to the sum of both supplies, where the scatter is 0.1 %.

With the copies stopped, the mirror gate floats up toward vddio while ``vcas`` and ``vcasd`` are held at 0 V, and each mirror output then has 3.31 V from gate to drain at ss_cold (disabled) and 3.28 V at ff_hot (unpowered), against the 3.3 V gate rating (``signoff sim signoff/penrill.toml stress --samples 0``, read per device from the run folder's raw files). A 1/1 um hv pMOS from the mirror gate to vss, its gate on the level shifter's rail and its well on its source, held the mirror gate about a threshold above the rail and gave 3.09 V at ss_cold and 3.20 V at ff_hot, with ``fs`` at ff_hot unchanged to five digits in full scale. It was not kept. In the first whole CI run with it (commit 0955e25), ``glitch`` stopped with 'timestep too small' at the VCSEL junction at ss_cold in both ranges, and the transition deck's operating point under KLU fell back to a transient one at ff_hot, where the same decks had run through on the circuit without it. The mirror pMOS stay listed under ``stress_hv_gate``, whose worst device is the output cascode at 3.60 V.

Turn-off under idle
-------------------

With the first idle cell, whose output-gate pull-down was 1/0.13 um, the gate fell in under 1 ns when ``en`` fell, and the channel charge of the 31 output switches went to ``vc`` while the cascode was still on. A scratch deck of the core at code 31 that clears every bit and ``cas_en`` and raises ``settle`` and ``idle`` on one edge through the sequencer's buffers read a spike of 1.1 mA over the code-31 current at tt (4.3 LSB in the high range, 20.3 LSB in the low range). A weaker pull-down spread the charge but did not stop the pin sooner: 0.3/1 um gave 1.6 LSB (high) and 6.6 LSB (low) at tt, 0.3/8 um 1.25 LSB (low). The time to fall under 1 % stayed at 6.2 ns at tt and 10.5 to 11.1 ns at ss_hot, set by the displacement current of the cascode's gate-drain capacitance while ``vcas`` falls. The ``idle`` bench gave 10.41 ns (high range) and 11.37 ns (low range) at ss_hot with the 1/0.13 um pull-down (``signoff sim signoff/penrill.toml idle --corner ss_hot --at high_range=0,1 --samples 0``), where 1 % of the low range is 19.8 uA and the displacement reached 86 uA.

The cascode now has a third pull-down on ``vcas``, 20/0.45 um, driven straight from ``idle``, so the cascode stops within a few ns of ``en`` falling, before most of the output gates' charge is released. The output gate's idle pull-down is 0.3/8 um, and the gate falls from 90 % to 10 % in 30.7 ns at tt. The step from code 1 to 0, where ``idle`` stays low, keeps the slow ``xoff_core`` of the entry 'Thick-oxide gates at vddio'. The scratch deck then gives the following (over the code-31 current, and from the source edge to under 1 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - High range
     - Low range
   * - tt
     - 0.03 LSB, 3.3 ns
     - 0.07 LSB, 3.5 ns
   * - ss_cold
     - 0.84 LSB, 5.8 ns
     - 2.39 LSB, 5.9 ns
   * - ss_hot
     - 0.55 LSB, 6.4 ns
     - 1.24 LSB, 6.6 ns

At ff_hot a 10 um version of the same pull-down gave 0.02 and 0.06 LSB, 3.2 and 3.5 ns. The ``idle`` bench on the changed circuit gave 6.22 ns (high range) and 6.44 ns (low range) at ss_hot. With the clamped steering gates of the entry 'Carry glitches in the low range', the CI run of 999ac9d reads 3.30 to 6.22 ns (high range) and 2.41 to 6.52 ns (low range) over the four corners on the ``idle`` bench (row ``disable_time``), and 3.39 to 7.31 ns for the whole circuit from ``en`` (row ``main_disable``). The same scratch deck on that circuit gives 0.03 and 0.07 LSB over the code-31 current at tt, with the output gate falling from 90 % to 10 % in 28.4 ns (high range) and 24.8 ns (low range). In the waveform of the remaining spike at ss_cold (low range) the output gate rises from 1.080 to 1.156 V over the nanosecond in which the bit falls, while neither its rise device nor its pull-down holds it yet, and the pin follows. The turn-off has no row, so the spike is recorded here.

Ready before the gate has moved
-------------------------------

The row ``ready_error`` reads the core alone on the sequencer's own timing at a target of 1 (``transition``). Its sources are typed out by ``scripts/gen_transition.py`` from an Icarus run of the RTL, so a change of the sequencer's timing fails the build until they are typed out again. The figure is the pin current averaged over the clock cycle after ``ready`` rises, against an operating point of the core at code 1 with the settle switch open. On the RTL of c015f85 it read 1.48 % low at tt and 3.84 % low at ss_hot after a range raise, +0.22 to +0.57 % after a lowering and +0.26 to +0.38 % after a wake (``signoff sim signoff/penrill.toml transition --samples 0`` at each corner, extracted array). The settle switch opened 2.0 us after the flip and 1.5 us after a wake, and at ss_hot ``ga`` then stood 6.4 mV short of its settled 0.8947 V after the raise. The first run of the deck took 224 s at tt, three quarters of it in the sparse solver's factorisation, and with KLU it took 58 s with every case within 0.002 %. With the 60-cycle hold of the entry 'Clock gate and settle hold' the CI run of 999ac9d reads 0.138 % at tt, 0.101 % at ss_cold, 0.068 % at ss_hot and 0.237 % at ff_hot, the range raise being the worst case at each corner, and what remains is mostly the settle switch's injection of about 0.05 to 0.07 mV on ``ga``. The static copies are solved with the sparse solver, since with the clamped steering gates KLU fell back to a transient operating point at ss_cold.

Clock gate and settle hold
--------------------------

The sequencer's clock is gated while the sink is disabled by a negative-edge flip-flop that samples the first ``en`` stage and an AND with ``clk``, so 53 of its 56 flip-flops stop and only the ``en`` synchroniser and the gate run. The range synchroniser is read only once it has been sampled twice after the gate opened, and the code once it has been seen equal twice after that, so no step or ``ready`` follows a value sampled before the disable. After every range flip and every wake the settle switch stays closed, and ``ready`` low, for 60 cycles. ``ready`` is the registered ready while ``high_range`` and ``code`` match the applied range and target, so it falls without a clock, and a new code or range seen while settled is applied one edge after the settled state falls. Four failures were met on the way.

1. The first run of ``bash tb/run.sh sequencer`` gave 46 'output unknown' failures in ``start`` and 47 in ``enable_disable_up``. The clear of the gated flip-flops was already low at time zero, and Icarus applies an asynchronous clear only on its falling edge, which the free-running clock of the old design had made up for at every edge. The testbenches now start ``en`` unknown and drive it low together with ``rst_n``. A scratch d_cosim deck of the sequencer gave every output known from the first nanosecond.
2. Comparing the pins with the target and the range register let ``ready`` pulse high on the edge where a new target was taken, because the settled state fell on the same edge: a scratch count showed ``ready`` 4 cycles after a change from 0 to 31. A copy of both held while settled locked ``ready`` low on a change from 1 to 0 taken at once (two failures in a new ``code_change`` case), and the first version of the present rule deadlocked when a code arrived at a settled target of 0 (eight failures in a new case from 0 to 1). The testbench now checks that ``ready`` never pulses and that the target and the range register never move on an edge with the settled state high.
3. With 59 gated flip-flops the flow stopped on a fanout of 16 against 8 at ``clkbuf_0_gated_clk`` (``signoff sim signoff/penrill.toml flow``), since the clock tree split 59 sinks into 16 leaves under one buffer. A buffer distance of 50 fixed the fanout but raised the clock power from 12.6 to 27.5 uW with 21 clock buffers. The present 53 gated flip-flops give 8 leaves at a distance of 100, a shape that holds up to 56.
4. At 40 % core utilisation the detailed router spent 264 to 452 s on one Metal3 spacing violation, with a placement density of 0.6 or 0.5. At 35 % and 0.5 it routes in 28 s, and the whole flow takes 1.3 CPU-minutes.

``make power`` on the gated sequencer gives 39.12 uA for the code-31 hold, 41.35 uA for the ramp and 4.97 uA for the idle window of 400 cycles disabled with the clock running. The enabled figures are about 9 uA above the ungated sequencer's, and the idle window is what ``idle_supply`` adds. The range is now read only after ``en``, so a flip for a range changed while disabled, or for the high range after reset, waits for the clock. ``en`` to ``ready`` at code 31 then takes 84 cycles where it took 76 for a range changed while disabled, and the whole circuit's first ramp, which follows reset release, starts two cycles later (``signoff sim signoff/penrill.toml enable --corner tt``: 7.24 us to within 1 % against 7.04 us).
