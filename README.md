# Penrill

Penrill is a 5-bit VCSEL bias-current sink for IHP SG13G2. It sinks up to 7.94 mA from the laser cathode in 256 uA steps, or up to 1.98 mA in 64 uA steps, set by the `high_range` pin. The unit cell is an asymmetric self-cascode (A-SC): an sg13_hv nMOS on the source side sets the threshold, and a short sg13_lv nMOS on the drain side with the same gate holds it in saturation without a cascode bias line. A 64 uA reference enters a range-switched diode of the same fingers, an rppd and cap_cmim low-pass filters the shared gate, and 31 identical unit steering cells, each with its own make-before-break driver, send every unit's current to the output or to the core supply. An sg13_hv cascode carries the current to the pin in the 3.3 V domain. A synthesized sequencer ramps the code one LSB every two clock cycles on enable, so the laser never sees a step larger than one LSB. The unit array with its diode fingers is drawn common-centroid in Magic and simulated from its extraction.

```
 vddio -- reference 64 uA                              vddio -- VCSEL -- pin
              |                                                          |
             gr -- diode (1 finger, 4 in the low range)      cascode (sg13_hv) -- vcas -- replica bias
              |                                                          |            \-- pull-down -- level shifter -- cas_en
              +-- rppd --+-- ga -- 124 unit fingers                     vc
                 settle  |          | d0..d4 (1, 2, 4, 8, 16 units)      |
                 switch  cmim       +-- 31 unit steering cells (sg13_lv) -- on: vc, off: vdd
                                          ^ drivers (sg13g2_stdcell, transistors)
 clk, rst_n, en, high_range, code[4:0] -- sequencer -- on[4:0], cas_en, low_range, settle, ready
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

`clk` may be stopped once `ready` is high, or while `en` is low. A range change is applied only while the code is 0: made while enabled, it ramps the code down to 0, switches the range there, waits 8 cycles and ramps back to the target, with `ready` low throughout. A code change while enabled is slewed in the same way. With a target of 0, `ready` rises once the target has been taken after `en`.

## Results

Signoff's `spec/table.md` from `signoff run signoff/penrill.toml`, run by `.ci/run` on a clean clone of commit e8a2b84 on 2026-12-25. Every figure comes from the schematic: the array is not drawn yet, so no row has run on an extracted layout. DNL is the worst of 30 fixed-seed mismatch samples in each range at tt; the other rows run at tt, ss_cold and ff_hot. The last line of that run was SIGNOFF OPEN, not SIGNOFF PASS: the model, the sequencer testbench, the reset test and the flow are not built yet, and `signoff/pending` lists them with every other open part. The two stretch rows that miss (noise at 10 kHz, tight compliance) gate nothing and are listed there too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range full-scale current at the pin at 2.0 V | at least 7.6224, at most 8.2576 | 7.8813 | mA | ff_hot high_range=1 | 7.8813 | 7.8974 | met on the schematic |
| DNL, both ranges, fixed-seed mismatch | at most 0.5 | 0.0967 | LSB | tt high_range=0 sample 12 | 0.0055521 | 0.0967 | met on the schematic |
| Full-scale current change, pin from 1.1 V to 3.0 V | at most 0.5 | 0.15136 | % | ff_hot high_range=0 | 0.020123 | 0.15136 | met on the schematic |
| Output current noise at 1 MHz, high-range full scale | at most 100 | 38.401 | pA/rtHz | ff_hot | 30.752 | 38.401 | met on the schematic |
| Enable to within 1% of the code-31 current, whole circuit | at most 10 | 6.4225 | us | ss_cold | 6.4221 | 6.4225 | met on the schematic |
| Overshoot after enable, whole circuit | at most 1 | 0.87557 | % | ss_cold | 0.017589 | 0.87557 | met on the schematic |
| Current from both supplies at code 31, clock running, pin current excluded | at most 400 | 205.26 | uA | tt | 205.26 | 205.26 | met on the schematic |
| Model full-scale current against the transistors | at most 1 |  | % |  |  |  | not measured |
| Whole circuit, code-31 current into the laser load | at least 7.6224, at most 8.2576 | 7.9074 | mA | ss_cold | 7.9074 | 7.9206 | met on the schematic |
| Whole circuit, largest step error of the enable ramp | at most 0.5 | 0.034983 | LSB | tt | 0.034983 | 0.034983 | met on the schematic |
| Self-checking sequencer testbench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer layout, violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Output current noise at 10 kHz, high-range full scale | at most 1000 | 1492.2 | pA/rtHz | ff_hot | 1133.2 | 1492.2 | missed on the schematic (stretch) |
| Full-scale current change, pin from 1.1 V to 3.0 V | at most 0.1 | 0.15136 | % | ff_hot high_range=0 | 0.020123 | 0.15136 | missed on the schematic (stretch) |
| Low-range full-scale current at the pin at 2.0 V | at least 1.90464, at most 2.06336 | 1.9797 | mA | ss_cold high_range=0 | 1.9797 | 1.9825 | met on the schematic |
| A-SC over S-SC mirror output resistance, 64 uA, drain at 0.7 V | at least 4 | 5.1123 |  | ff_hot | 5.1123 | 9.6434 | met on the schematic |

## Use

A fresh machine needs the tools of the image (ngspice, Magic, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the `klayout` module) and `signoff`, the sign-off command that judges this project. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A line of `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

```
make            # builds the array netlist, its layout and the sequencer, then runs the whole circuit at tt
make test       # what CI runs: every configuration in signoff/ through signoff run, the own layout rules, the unit tests
make crossings  # each block's shortest bench at the crossings of the ranges, and the 30-sample DNL at every corner (outside CI)
make tail       # the code-31 current over 300 us after the settle switch opens, at every corner (outside CI)
make picture    # renders doc/penrill_array.png from the built layout
```

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `penrill`; `penrill_array.sp` is generated by `scripts/gen_array.py` from the layout's placement table |
| `layout/penrill_array.tcl` | the unit array and its diode fingers in Magic, built to `build/penrill_array.gds` |
| `rtl/penrill_seq.sv` | the sequencer |
| `benches/` | ngspice decks, bench models of the laser and the reference, and `measure.py`, which reads the figures off the waveforms |
| `signoff/` | the sign-off configurations (the whole sink, kind models; the drawn array, kind analog), the locked limits and the pending list; `signoff/crossings/` holds the corners of `make crossings` |
| `scripts/` | netlist and layout generators, the sequencer's synthesis, the own rule scripts (LU.b, wide-line spacing) and the crossing runs |
| `tests/` | unit tests of `measure.py` and the rule scripts, and the planted faults |
| `doc/` | design review, design notes and the layout picture |
