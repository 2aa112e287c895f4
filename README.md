# Penrill

Penrill is a 5-bit VCSEL bias-current sink for IHP SG13G2. It sinks up to 7.94 mA from the laser cathode in 256 uA steps, or up to 1.98 mA in 64 uA steps, set by the `high_range` pin. The unit cell is an asymmetric self-cascode (A-SC): an sg13_hv nMOS on the source side sets the threshold, and a short sg13_lv nMOS on the drain side with the same gate holds it in saturation without a cascode bias line. A 64 uA reference enters a range-switched diode of the same fingers, an rppd and cap_cmim low-pass filters the shared gate, and 31 identical unit steering cells, each with its own make-before-break driver, send every unit's current to the output or, through a dump cascode that holds the dump node where the output node sits, to the core supply. An sg13_hv cascode carries the current to the pin in the 3.3 V domain. A synthesized sequencer ramps the code one LSB every two clock cycles on enable, so the code changes by one LSB at a time. The pin current can still leave the band between two successive plateaus by more than one LSB at a step, and the glitch rows under Results give the largest excursion in each range. The unit array with its diode fingers is drawn common-centroid in Magic and simulated from its extraction.

```
 vddio -- reference 64 uA                              vddio -- VCSEL -- pin
              |                                                          |
             gr -- diode (1 finger, 4 in the low range)      cascode (sg13_hv) -- vcas -- replica bias
              |                                                          |            \-- pull-down -- level shifter -- cas_en
              +-- rppd --+-- ga -- 124 unit fingers                     vc
                 settle  |          | d0..d4 (1, 2, 4, 8, 16 units)      |
                 switch  cmim       +-- 31 unit steering cells (sg13_lv) -- on: vc, off: vdump -- dump cascode (sg13_hv) -- vdd
                                          ^ drivers (sg13g2_stdcell, transistors)
 clk, rst_n, en, high_range, code[4:0] -- sequencer -- on[4:0], cas_en, low_range, settle, idle, ready
```

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| `vdd`, `vss` | 1.08 to 1.32 V | supply | core supply, and the path of unused unit current |
| `vddio` | 3.0 to 3.6 V | supply | cascode bias and level shifter |
| `ref` | vddio | input | 64 uA reference current |
| `pin` | vddio | output | sink current, 1.1 to 3.0 V |
| `clk` | vdd | input | 10 MHz |
| `rst_n` | vdd | input | asynchronous reset, active low |
| `en` | vdd | input | enable, cleared asynchronously |
| `high_range` | vdd | input | 1 selects 256 uA per LSB, 0 selects 64 uA per LSB |
| `code[4:0]` | vdd | input | target code |
| `ready` | vdd | output | enabled, at the target code, and the gate filter back in circuit |

Every change of `high_range` or `code` needs the clock to be applied, and `ready` falls at once, without a clock, while either pin differs from what is applied. `clk` may be stopped once `ready` is high, or while `en` is low. A change made while it is stopped drops `ready` and is applied once the clock runs again. A range change is applied only while the code is 0: made while enabled, it ramps the code down to 0, switches the range there, waits 8 cycles and ramps back to the target, with `ready` low throughout. A code change while enabled is slewed in the same way. After every range flip and every wake from the disabled state the settle switch stays closed, and `ready` low, for 60 cycles while the gate settles, and the ramp goes on meanwhile. With a target of 0, `ready` rises once that hold has run out. While `en` is low both switches of every unit and both cascode bias copies are off, and the sequencer's clock is gated but for its `en` synchroniser, so the pins are read only after `en` rises.

## Results

Signoff's `spec/table.md` from `signoff run signoff/penrill.toml`, run by `.ci/run` with an empty HOME on a clean clone of commit 999ac9d on 2026-12-26, at tt, ss_cold, ss_hot and ff_hot. `time bash .ci/run` gave:

```
real    22m3.061s
user    136m47.820s
sys     1m9.947s
```

That is 138.0 CPU-minutes on 8 cores, against the 150 that a two-core machine can spend within CI's 120 minutes. Its run folders put 53 CPU-minutes in the whole-circuit transients, 29 in the 240 dc solutions of DNL and the mismatch rows, 21 in the core's ramp for the glitch rows, 4 each in the transition and idle decks, and the rest in every other bench, the faults, the flow and the build. The unit array is simulated from its extraction (capacitance), and every other block from its schematic, which signoff's status column calls the schematic. Mismatch rows take 30 fixed-seed samples: DNL at tt, full scale at all four corners, both from one dc solution a sample. The whole-circuit rows come from one run a corner: enable in the high range, `en` low with the range lowered, and the wake with its low-range ramp. The glitch rows `glitch` and `low_glitch` read the analog core alone on the sequencer's ramp timing, up from code 0 to 31 and back down, and the whole circuit's two ramps have rows of their own. `ready_error` reads the core alone on the sequencer's own timing at a target of 1 after a range raise, a range lowering and a wake, and `idle_supply` and `disable_time` read the core disabled from code 31 with the clock input buffer running. The supply rows add an estimate for the sequencer, whose co-simulation draws no supply current: `report_power` on the routed sequencer at 10 MHz with the typical Liberty, 41.35 uA over a ramp for the code-31 row and 4.97 uA over 400 disabled cycles for the idle row, on the safe side since OpenSTA counts the flip-flops' clock-pin energy twice. The benches print the simulated part and the estimate beside their sum. The model row compares the real-number model with the transistors, the logic rows come from Icarus and the flow rows from the routed sequencer. That run ended SIGNOFF OPEN: the one row that failed, the thick-oxide gate row (3.60 V on the output cascode's gate-drain against 3.3 V), is listed in `signoff/pending`. The commits after 999ac9d change only documents, one netlist comment, the pending list's wording and the line writer that the two source generators now share, whose outputs stay byte-identical. A second clean run, on 7475214, which carries those commits, gave the same table in 133.7 CPU-minutes (real 21m54s). A third, on 3e84ae9, which adds only comments and notes, gave the same table in 162.9 CPU-minutes (real 26m18s), over the 150 allowed, and a fourth, on 06122d9, which changes only documents, gave the same table in 238.4 CPU-minutes (real 40m11s), with each bench's ngspice time 1.6 to 2.0 times that of 999ac9d by the run folders' file times, so the budget is not held on this machine and stands in `signoff/pending` as `ci_cpu`. The datasheet, `doc/datasheet.rst`, gives the same rows with their least, typical and greatest values.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range full-scale current at the pin at 2.0 V | at least 7.6224, at most 8.2576 | 7.8966 | mA | ss_hot high_range=1 | 7.8966 | 7.9107 | met on the schematic |
| DNL, both ranges, fixed-seed mismatch | at most 0.5 | 0.076828 | LSB | tt high_range=0 sample 5 | 0.0075787 | 0.076828 | met on the schematic |
| Full-scale current change, pin from 1.1 V to 3.0 V | at most 0.5 | 0.093083 | % | ff_hot high_range=1 | 0.020216 | 0.093083 | met on the schematic |
| Output current noise at 1 MHz, high-range full scale | at most 100 | 35.419 | pA/rtHz | ff_hot | 30.272 | 35.419 | met on the schematic |
| Enable to within 1% of the code-31 current, whole circuit | at most 10 | 7.2637 | us | ss_hot | 7.2403 | 7.2637 | met on the schematic |
| Overshoot after enable, whole circuit | at most 1 | 0.29475 | % | tt | 0.16493 | 0.29475 | met on the schematic |
| Current from both supplies at code 31, clock running, pin current excluded | at most 400 | 342.13 | uA | tt | 342.13 | 342.13 | met on the schematic |
| Model full-scale current against the transistors | at most 1 | 0.30351 | % | ss_hot | 0.12532 | 0.30351 | met on the schematic |
| Whole circuit, code-31 current into the laser load | at least 7.6224, at most 8.2576 | 7.9018 | mA | ss_hot | 7.9018 | 7.9237 | met on the schematic |
| Whole circuit, largest step error of the enable ramp | at most 0.5 | 0.090053 | LSB | tt | 0.090053 | 0.090053 | met on the schematic |
| Self-checking sequencer testbench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer layout, violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 29.408 | ns | tt | 29.408 | 29.408 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1034 | ns | tt | 0.1034 | 0.1034 | met |
| Output current noise at 10 kHz, high-range full scale | at most 1000 | 903.82 | pA/rtHz | ff_hot | 655.82 | 903.82 | met on the schematic (stretch) |
| Full-scale current change, pin from 1.1 V to 3.0 V | at most 0.1 | 0.093083 | % | ff_hot high_range=1 | 0.020216 | 0.093083 | met on the schematic (stretch) |
| Low-range full-scale current at the pin at 2.0 V | at least 1.90464, at most 2.06336 | 1.9812 | mA | ss_cold high_range=0 | 1.9812 | 1.9863 | met on the schematic |
| Steering output node vc at full scale | at least 0.7, at most 0.85 | 0.83683 | V | ss_hot high_range=0 | 0.72872 | 0.83683 | met on the schematic |
| High-range full-scale current at the pin at 2.0 V, fixed-seed mismatch | at least 7.6224, at most 8.2576 | 7.8026 | mA | ss_cold high_range=1 sample 22 | 7.8026 | 8.0133 | met on the schematic |
| Low-range full-scale current at the pin at 2.0 V, fixed-seed mismatch | at least 1.90464, at most 2.06336 | 2.0116 | mA | tt high_range=0 sample 13 | 1.9602 | 2.0116 | met on the schematic |
| A-SC over S-SC mirror output resistance, 64 uA, drain at 0.7 V | at least 4 | 5.1123 |  | ff_hot | 5.1123 | 9.6434 | met on the schematic |
| Core on the sequencer's ramp timing, high range, codes 0 to 31 and back to 0, largest excursion of the pin current outside the band between two successive code plateaus | at most 2 | 0.36186 | LSB | ss_cold high_range=1 | 0.17655 | 0.36186 | met on the schematic |
| Core on the sequencer's ramp timing, low range, codes 0 to 31 and back to 0, largest excursion outside the band between two successive code plateaus | at most 2 | 1.5095 | LSB | ff_hot high_range=0 | 0.56262 | 1.5095 | met on the schematic |
| Whole circuit, high-range ramp after enable, largest excursion outside the band between two successive code plateaus | at most 2 | 0.2248 | LSB | ff_hot | 0.070652 | 0.2248 | met on the schematic |
| Whole circuit, low-range ramp after the wake, largest excursion outside the band between two successive code plateaus | at most 2 | 0.66523 | LSB | ff_hot | 0.3443 | 0.66523 | met on the schematic |
| Unit drain over the finger's knee (99% of its current at 1.2 V), code 31, pin at 2.0 V | at least 20 | 82.172 | mV | ss_hot high_range=1 | 82.172 | 390.59 | met on the schematic |
| Whole circuit after the range is lowered while disabled and the sink enabled again, code-31 current into the laser load at the end of the run | at least 1.90464, at most 2.06336 | 1.9893 | mA | ff_hot | 1.983 | 1.9893 | met on the schematic |
| Whole circuit, from the range register's change to low to within 1% of the settled low-range code-31 current | at most 10 | 6.9306 | us | ss_hot | 6.915 | 6.9306 | met on the schematic |
| Core on the sequencer's timing at a target of 1, pin current averaged over the clock cycle that follows the rise of ready, against its settled value, after a range raise, a range lowering and a wake from idle, largest magnitude | at most 0.5 | 0.23678 | % | ff_hot | 0.068221 | 0.23678 | met on the schematic |
| Current from vdd and vddio while disabled with the clock running, reference excluded, analog core from a transient and the routed sequencer's estimate included | at most 20 | 9.7249 | uA | ff_hot high_range=1 | 6.499 | 9.7249 | met on the schematic |
| Core at code 31, every sequencer output changed as en falling changes it on one source edge, to the pin current under 1 % of its code-31 value | at most 10 | 6.5243 | ns | ss_hot high_range=0 | 2.2017 | 6.5243 | met on the schematic |
| Whole circuit, high range at code 31, from en falling to the pin current under 1 % of its code-31 value | at most 10 | 7.3069 | ns | ss_hot | 3.3855 | 7.3069 | met on the schematic |
| Largest voltage across any two terminals of an sg13_lv device, codes 0, 1 and 31, pin 1.1 to 3.6 V, vddio 3.6 V, vdd present or at 0 V | at most 1.32 | 1.32 | V | ff_hot | 1.08 | 1.32 | met on the schematic |
| Largest gate-source voltage of the output cascode, same cases | at most 3.3 | 1.0987 | V | ss_cold | 0.92119 | 1.0987 | met on the schematic |
| Largest gate-drain voltage of the output cascode, same cases | at most 3.6 | 3.6 | V | tt | 3.6 | 3.6 | met on the schematic |
| Largest drain-source voltage of the output cascode, same cases | at most 3.6 | 3.6 | V | ss_cold | 3.5999 | 3.6 | met on the schematic |
| Largest gate-source or gate-drain voltage of any sg13_hv device, same cases | at most 3.3 | 3.6 | V | tt | 3.6 | 3.6 | missed on the schematic |
| Largest drain-source voltage of any sg13_hv device, same cases | at most 3.6 | 3.6 | V | tt | 3.6 | 3.6 | met on the schematic |
| Largest vc at code 1, both ranges, pin 1.1 to 3.6 V | at most 1.25 | 1.0906 | V | ss_hot | 0.98564 | 1.0906 | met on the schematic |
| Current through the vdd pin held at 0 V, vddio 3.6 V | at most 0.1 | 0.00039466 | uA | ff_hot | 2.4137e-05 | 0.00039466 | met on the schematic |
| Pin current while disabled and while vdd is at 0 V, pin 1.1 to 3.6 V | at most 1 | 0.019488 | uA | ff_hot | 4.1348e-07 | 0.019488 | met on the schematic |
| Largest pin current while the supplies and the reference come up, sink disabled, both supply orders and a late reference | at most 1 | 0.099224 | uA | ss_cold sequence=1 | 0.069433 | 0.099224 | met on the schematic |
| Largest cascode gate voltage while the supplies and the reference come up, sink disabled | at most 0.2 | 0.13739 | V | ss_cold sequence=1 | 0.0041786 | 0.13739 | met on the schematic |

The drawn array, from `signoff run signoff/penrill_array.toml` in the same run (DRC, LVS and extraction with wire resistance passed, SIGNOFF PASS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range mirror ratio error of the drawn array beyond that of one schematic finger pair | at least -0.4, at most 0.4 | -0.023537 | % | ss_hot | -0.023537 | -0.010774 | met |
| High-range mirror ratio error of the drawn array, 124 unit fingers over 124 times the diode finger | at least -1, at most 1 | -0.55746 | % | ss_hot | -0.55746 | -0.25054 | met |

## Use

A fresh machine needs the tools of the image (ngspice, Magic, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the `klayout` module) and `signoff`, the sign-off command that judges this project. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A line of `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

```
make            # builds the array netlist, its layout, the ramp and transition decks' sources, the sequencer and its power estimate (about 2 minutes in the flow), then runs the whole circuit at tt
make test       # what CI runs: every configuration in signoff/ through signoff run, the own layout rules, the unit tests
make flow       # the sequencer through the stock OpenROAD flow, as CI's flow bench runs it
make power      # the routed sequencer's supply current from report_power at 10 MHz, the estimate that the supply row adds
make crossings  # each block's shortest bench at the crossings of the ranges, and the 30-sample DNL at every corner (outside CI)
make tail       # the code-31 current over 1 ms after the settle switch opens, at every corner (outside CI)
make linearity  # the model's DNL and INL over every code, both ranges, 30 mismatch samples at every corner (outside CI)
make spectrum   # the model's output spectrum over the enable ramp at every corner (outside CI)
make plots      # the datasheet's plots from the benches' tables, with matplotlib (outside CI)
make picture    # renders doc/penrill_array.png from the built layout
```

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `penrill`; `penrill_array.sp` is generated by `scripts/gen_array.py` from the layout's placement table |
| `layout/penrill_array.tcl` | the unit array and its diode fingers in Magic, built to `build/penrill_array.gds` |
| `rtl/penrill_seq.sv` | the sequencer |
| `model/` | the real-number model of the sink (`penrill_model.sv`) with its testbench, the `model` bench that takes its parameters from block simulations at each corner, and the records made from it |
| `tb/` | the sequencer's self-checking testbench around the model, the reset test of the gate netlist, the activity testbench of the power estimate (ramp, hold and idle windows), and the stimulus from which the transition deck's sources are typed out |
| `flow/` | the sequencer's configuration and script for the stock OpenROAD flow, and `power.sh`, its supply-current estimate |
| `benches/` | ngspice decks, bench models of the laser and the reference, and `measure.py`, which reads the figures off the waveforms; `ramp_sources.sp` is generated by `scripts/gen_ramp.py`, and `transition_sources.sp` by `scripts/gen_transition.py` from an Icarus run of the sequencer's RTL |
| `signoff/` | the sign-off configurations (the whole sink, kind models; the drawn array, kind analog), the locked limits and the pending list; `signoff/crossings/` holds the corners of `make crossings` |
| `scripts/` | netlist and layout generators, the sequencer's synthesis, the own rule scripts (LU.b, wide-line spacing), the crossing runs, the datasheet's plots and table |
| `tests/` | unit tests of `measure.py` and the rule scripts, and the planted faults |
| `doc/` | datasheet with its plots, design review, design notes and the layout picture |
