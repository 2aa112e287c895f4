# Penrill

Penrill is a 5-bit VCSEL bias-current sink for IHP SG13G2. It sinks up to 7.94 mA from the laser cathode in 256 uA steps, or up to 1.98 mA in 64 uA steps, set by the `high_range` pin. The unit cell is an asymmetric self-cascode (A-SC): an sg13_hv nMOS on the source side sets the threshold, and a short sg13_lv nMOS on the drain side with the same gate holds it in saturation without a cascode bias line. A 64 uA reference enters a range-switched diode of the same fingers, an rppd and cap_cmim low-pass filters the shared gate, and 31 identical unit steering cells, each with its own make-before-break driver, send every unit's current to the output or, through a dump cascode that holds the dump node where the output node sits, to the core supply. An sg13_hv cascode carries the current to the pin in the 3.3 V domain. A synthesized sequencer ramps the code one LSB every two clock cycles on enable, so the laser never sees a step larger than one LSB. The unit array with its diode fingers is drawn common-centroid in Magic and simulated from its extraction.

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

Signoff's `spec/table.md` from `signoff run signoff/penrill.toml`, run by `.ci/run` with an empty HOME on a clean clone of commit ab8c8f4 on 2026-12-26, at tt, ss_cold, ss_hot and ff_hot. `time bash .ci/run` gave:

```
real    21m13.450s
user    122m39.844s
sys     1m9.800s
```

That is 123.8 CPU-minutes on 8 cores, against the 150 that a two-core machine can spend within CI's 120 minutes. The run of commit 4c54a7c, whose circuit and benches are the same, took 135.2 CPU-minutes and gave the same table. Its run folders put 51 CPU-minutes in the whole-circuit transients, 28 in the 240 dc solutions of DNL and the mismatch rows, 18 in the core's ramp for the glitch rows, and the rest in every other bench, the faults, the flow and the build. The unit array is simulated from its extraction (capacitance), and every other block from its schematic, which signoff's status column calls the schematic. Mismatch rows take 30 fixed-seed samples: DNL at tt, full scale at all four corners, both from one dc solution a sample. The whole-circuit rows come from one run a corner: enable in the high range, `en` low with the range lowered, and the wake with its low-range ramp. The glitch rows `glitch` and `low_glitch` read the analog core alone on the sequencer's ramp timing, up from code 0 to 31 and back down, and the whole circuit's two ramps have rows of their own. The supply row adds an estimate for the sequencer, whose co-simulation draws no supply current: 31.5 uA from `report_power` on the routed sequencer at 10 MHz with the typical Liberty over a ramp, on the safe side since OpenSTA counts the flip-flops' clock-pin energy twice; the `enable` bench prints the simulated part and the estimate beside their sum. The model row compares the real-number model with the transistors, the logic rows come from Icarus and the flow rows from the routed sequencer. That run ended SIGNOFF OPEN: the three rows that failed, the low-range glitch of the core (2.19 LSB at ff_hot), the low-range glitch of the whole circuit (2.03 LSB at ff_hot) and the thick-oxide gate row (3.59 V on the output cascode's gate-drain against 3.3 V), are listed in `signoff/pending`. The datasheet, `doc/datasheet.rst`, gives the same rows with their least, typical and greatest values.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range full-scale current at the pin at 2.0 V | at least 7.6224, at most 8.2576 | 7.8973 | mA | ss_hot high_range=1 | 7.8973 | 7.9142 | met on the schematic |
| DNL, both ranges, fixed-seed mismatch | at most 0.5 | 0.076841 | LSB | tt high_range=0 sample 5 | 0.0075915 | 0.076841 | met on the schematic |
| Full-scale current change, pin from 1.1 V to 3.0 V | at most 0.5 | 0.081925 | % | ff_hot high_range=0 | 0.018072 | 0.081925 | met on the schematic |
| Output current noise at 1 MHz, high-range full scale | at most 100 | 35.404 | pA/rtHz | ff_hot | 30.265 | 35.404 | met on the schematic |
| Enable to within 1% of the code-31 current, whole circuit | at most 10 | 7.0601 | us | ss_hot | 7.0425 | 7.0601 | met on the schematic |
| Overshoot after enable, whole circuit | at most 1 | 0.31404 | % | ff_hot | 0.10235 | 0.31404 | met on the schematic |
| Current from both supplies at code 31, clock running, pin current excluded | at most 400 | 307.85 | uA | tt | 307.85 | 307.85 | met on the schematic |
| Model full-scale current against the transistors | at most 1 | 0.29466 | % | ss_hot | 0.075546 | 0.29466 | met on the schematic |
| Whole circuit, code-31 current into the laser load | at least 7.6224, at most 8.2576 | 7.9027 | mA | ss_hot | 7.9027 | 7.9307 | met on the schematic |
| Whole circuit, largest step error of the enable ramp | at most 0.5 | 0.066573 | LSB | tt | 0.066573 | 0.066573 | met on the schematic |
| Self-checking sequencer testbench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer layout, violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 78.26 | ns | tt | 78.26 | 78.26 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1006 | ns | tt | 0.1006 | 0.1006 | met |
| Output current noise at 10 kHz, high-range full scale | at most 1000 | 906.62 | pA/rtHz | ff_hot | 655.16 | 906.62 | met on the schematic (stretch) |
| Full-scale current change, pin from 1.1 V to 3.0 V | at most 0.1 | 0.081925 | % | ff_hot high_range=0 | 0.018072 | 0.081925 | met on the schematic (stretch) |
| Low-range full-scale current at the pin at 2.0 V | at least 1.90464, at most 2.06336 | 1.987 | mA | ff_hot high_range=0 | 1.9812 | 1.987 | met on the schematic |
| Steering output node vc at full scale | at least 0.7, at most 0.85 | 0.83981 | V | ss_hot high_range=0 | 0.73475 | 0.83981 | met on the schematic |
| High-range full-scale current at the pin at 2.0 V, fixed-seed mismatch | at least 7.6224, at most 8.2576 | 7.8026 | mA | ss_cold high_range=1 sample 22 | 7.8026 | 8.016 | met on the schematic |
| Low-range full-scale current at the pin at 2.0 V, fixed-seed mismatch | at least 1.90464, at most 2.06336 | 2.0121 | mA | tt high_range=0 sample 13 | 1.9603 | 2.0121 | met on the schematic |
| A-SC over S-SC mirror output resistance, 64 uA, drain at 0.7 V | at least 4 | 5.1123 |  | ff_hot | 5.1123 | 9.6434 | met on the schematic |
| Core on the sequencer's ramp timing, high range, codes 0 to 31 and back to 0, largest excursion of the pin current outside the band between two successive code plateaus | at most 2 | 1.3148 | LSB | ff_hot high_range=1 | 0.1448 | 1.3148 | met on the schematic |
| Core on the sequencer's ramp timing, low range, codes 0 to 31 and back to 0, largest excursion outside the band between two successive code plateaus | at most 2 | 2.195 | LSB | ff_hot high_range=0 | 0.70991 | 2.195 | missed on the schematic |
| Whole circuit, high-range ramp after enable, largest excursion outside the band between two successive code plateaus | at most 2 | 1.3367 | LSB | ff_hot | 0.060387 | 1.3367 | met on the schematic |
| Whole circuit, low-range ramp after the wake, largest excursion outside the band between two successive code plateaus | at most 2 | 2.0337 | LSB | ff_hot | 0.3232 | 2.0337 | missed on the schematic |
| Unit drain over the finger's knee (99% of its current at 1.2 V), code 31, pin at 2.0 V | at least 20 | 86.285 | mV | ss_hot high_range=1 | 86.285 | 410.68 | met on the schematic |
| Whole circuit after the range is lowered while disabled and the sink enabled again, code-31 current into the laser load at the end of the run | at least 1.90464, at most 2.06336 | 1.9898 | mA | ff_hot | 1.983 | 1.9898 | met on the schematic |
| Whole circuit, from the range register's change to low to within 1% of the settled low-range code-31 current | at most 10 | 7.0283 | us | ss_hot | 7.0179 | 7.0283 | met on the schematic |
| Largest voltage across any two terminals of an sg13_lv device, codes 0, 1 and 31, pin 1.1 to 3.6 V, vddio 3.6 V, vdd present or at 0 V | at most 1.32 | 1.32 | V | ff_hot | 1.08 | 1.32 | met on the schematic |
| Largest gate-source voltage of the output cascode, same cases | at most 3.3 | 1.1007 | V | ss_hot | 0.9227 | 1.1007 | met on the schematic |
| Largest gate-drain voltage of the output cascode, same cases | at most 3.6 | 3.5928 | V | ss_cold | 3.5896 | 3.5928 | met on the schematic |
| Largest drain-source voltage of the output cascode, same cases | at most 3.6 | 3.6 | V | ss_cold | 3.5999 | 3.6 | met on the schematic |
| Largest gate-source or gate-drain voltage of any sg13_hv device, same cases | at most 3.3 | 3.5928 | V | ss_cold | 3.5896 | 3.5928 | missed on the schematic |
| Largest drain-source voltage of any sg13_hv device, same cases | at most 3.6 | 3.6 | V | ss_cold | 3.5999 | 3.6 | met on the schematic |
| Largest vc at code 1, both ranges, pin 1.1 to 3.6 V | at most 1.25 | 1.0985 | V | ss_hot | 0.99181 | 1.0985 | met on the schematic |
| Current through the vdd pin held at 0 V, vddio 3.6 V | at most 0.1 | 0.00039342 | uA | ff_hot | 2.4076e-05 | 0.00039342 | met on the schematic |
| Pin current while disabled and while vdd is at 0 V, pin 1.1 to 3.6 V | at most 1 | 0.023389 | uA | ff_hot | 4.6717e-07 | 0.023389 | met on the schematic |
| Largest pin current while the supplies and the reference come up, sink disabled, both supply orders and a late reference | at most 1 | 0.10094 | uA | ss_cold sequence=1 | 0.069436 | 0.10094 | met on the schematic |
| Largest cascode gate voltage while the supplies and the reference come up, sink disabled | at most 0.2 | 0.14125 | V | ss_cold sequence=1 | 0.00709 | 0.14125 | met on the schematic |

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
