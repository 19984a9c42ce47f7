# ikabb

ikabb is a current-mode receiver baseband channel for a DECT-class cordless transceiver
on SKY130. It sits between the down-conversion mixer and the ADC, and gives fourth-order
0.01 dB Chebyshev channel selection with a 700 kHz corner (or 2.8 MHz in its wide range)
and 0 to 18 dB of gain in 6 dB steps, from a 1.8 V supply. The first stage is a
Sallen-Key transadmittance biquad built on a class-AB second-generation current conveyor
(CCII1), whose gain is set by switching equal unit mirrors on its z output, outside the
filter loop. A single-CCII current-mode biquad follows, and its z current drives a
res_high_po load that forms the ADC input.

```
           vcm                                   vcm                         vocm
            |                                     |                            |
in --1k-- [ stage1: R1 R2 R3, C1 C2 banks ]  z1  [ stage2: R1 R2, C1 = C2 ]  z2  RL 6.4k
(mixer)   [ ccii1_core: CCII1 + 8 slices  ]----->[ ccii2 + zout (16 units)]---+--- out --> ADC
                 ^ en1..en3                              ^
gain[1:0], range-+---- ctrl (sky130_fd_sc_hd) -----------+---- narrow -> four capacitor banks
iref (10 uA) --------- bias -------------------------> both conveyors and the unit arrays
```

CCII1 and its gain array form one drawn cell, `ccii1_core`, whose layout is a Magic
script with the unit mirrors in one common-centroid row. Every channel bench simulates
its extraction. doc/conveyors.md describes the conveyors and the bias, and
doc/ccii1_core_layout.png shows the drawn core.

## Results

doc/datasheet.md is the channel's datasheet: how it is used, its pins and operating
conditions, every figure at the five locked corners with its source and run, the figures
that no row holds, and plots. The short version comes from `signoff sim signoff/ikabb.toml
BENCH --corner C` runs of every bench at the five corners on 2026-12-25, on the channel with
the extracted core (every other cell from its schematic); the mismatch figures are 20
samples with the fixed seed, and the logic figures are from the sign-off run of 2026-12-24,
since the logic did not change.

| Figure | Specification | Worst over the five corners |
|---|---|---|
| Gain step, and under 20 mismatch samples (dB) | 6.0 +/- 0.3 | 6.015 to 6.019, and 5.895 to 6.140 |
| -3 dB corner, narrow and wide (kHz) | 490 to 910, 1960 to 3640 | 493.5 to 904.0, 1978 to 3598 |
| Range ratio | 3.8 to 4.2 | 3.976 to 4.038 |
| Attenuation at five times the corner, narrow and wide (dB) | 40 or more | 50.1, 46.5 |
| THD, 300 mVpp at the source at a fifth of the corner, 0 dB (dBc) | -46 or less | -47.8 |
| Input noise at 18 dB, narrow, tt at 27 and 85 C (uVrms) | 60 or less | 48.2, 55.4 |
| Supply current at 18 dB, wide, tt (mA) | 2.2 or less | 0.90 |
| Follower phase margin at rest (deg) | 55 or more | 65.6 |
| Full-scale tone after start-up, 18 dB (dB of gain error) | 1 or less | 0.42 |
| Model against transistors, -3 dB corner (%) | 5 or less | 0.65 |
| Logic testbench failures, unknown outputs after power-up | 0 | 0, 0 |
| Routed logic: worst slack (ns), routing violations | 0 or more, 0 | 0.216, 0 |

The channel's own rows hold more. With each conveyor's crest current of the same run
forced through x, sunk or sourced, the follower keeps 56.4 deg at worst against the 45 deg
row. At the largest signal the specification allows (the smaller of 600 mVpp at out and
300 mVpp at the source, at 0.9 of the corner measured in the same run, codes 1 and 3), THD
is -46.2 dBc at worst against -40 dBc (stretch -46), the gain stays within 0.03 dB of the
small-signal gain and every stack keeps 0.068 V above Vdsat. Both conveyors' class-AB bias
holds over 1.62 to 1.98 V at every corner: Iq at 0.73 to 1.34 of its 5 uA design value, the
weaker row at 0.34 of its Iq with 46 uA through x1, and 0.142 V of room in the replica
stacks against 0.1 V. Every signal stack keeps 0.072 V above Vdsat at the signal's peaks
(0.062 V under 20 mismatch samples at ss_cold and ff_hot_high_rc), the first gain step's sigma under mismatch is 0.058 dB at worst
against 0.1 dB, the model's passband gain stays within 0.44 dB of 0 dB and 6.02 dB a step,
and a 600 mVpp tone at out at 0.9 of the nominal corner keeps its gain within 1 dB at codes
0 and 3 (0.91 dB at worst, at code 0 at ff_hot_high_rc).

`signoff run signoff/ikabb.toml` ends `SIGNOFF OPEN`, because three project rows are missed
and stand in `signoff/pending`. Two ask for more than the specified input: full-scale THD
at 0.9 of the nominal corner misses -40 dBc at code 0 at ss_cold in the wide range
(-35.0 dBc) and at ff_hot_high_rc (-26.2 dBc), and x1's stacks leave saturation in the same
near-corner runs at those two corners, where the tone lies 1.19 and 1.28 times above the
corner and the source is driven to 1.5 and 2 Vpp. The third is the ringing after a small
current step with the crest current held: CCII1 reads up to 23.5 % of its first peak with
its crest sunk and CCII2 up to 14.0 %, against 10 %. The attempts are recorded in
doc/failures.md. `signoff/ccii1_core.toml` (the drawn core: zero DRC errors, an LVS
match, and the core's current step under 20 mismatch samples at every corner) and
`signoff/hot_low_supply.toml` (the crossings at 1.62 V and 85 C that broke the first cut)
and `signoff/fast_cold.toml` (CCII2's margin at ff, 1.98 V, -40 C with high RC, 58.4 deg
against 55) end `SIGNOFF PASS`. Four planted faults, each a patch applied to a copy, are caught: the
core instance's en2 pins swapped (by the gain step row), zout with fifteen push-pull slices
where sixteen are meant (by the model's row on zout's current ratio, 3.75 against 4 within 2 %), en3 decoded from either gain bit
(by the logic testbench) and one slice's cascode gates drawn on the wrong enable tracks
(by the core's LVS).

`signoff/pending`, which CI prints whole, also lists the stretch rows (ripple 0.80 dB
against 0.7 dB at ff_hot, THD -47.8 dBc against -55 dBc at ss_cold) and the power-down and
AGC modes, which are not built yet.

## Using it

The project needs the sign-off command `signoff` installed on the machine, with ngspice,
xschem, Magic, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest for the
tests. The datasheet's plots also need matplotlib, which CI does not install because it
does not draw them.
`signoff` judges what the project builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make            # netlists from the xschem cells, then every bench once at tt
make layout     # the drawn core's GDS from its Magic script
make test       # unit tests of the figures code, then signoff run on each configuration
make crossings  # the shortest benches at the crossings of the specified ranges, outside CI
make logic      # the control logic's testbench and power-up test, on the RTL and on spice/ctrl.spice
make flow       # the control logic through the stock OpenROAD flow, then its timing at slow and fast
make model-sweep  # the behavioural model at every code, range and corner, into doc/model_sweep.md
make datasheet  # the datasheet's runs and plots, into doc/, outside CI
```

`.ci/run` installs what the project uses and runs `make test`, which runs the channel's
configuration last, so its last line is the channel's verdict, `SIGNOFF OPEN ikabb` while
rows stand in `signoff/pending`. The configurations are
`signoff/ikabb.toml` (the channel, on the locked limits), `signoff/ccii1_core.toml` (the
drawn core alone), and `signoff/hot_low_supply.toml` and `signoff/fast_cold.toml` (the
mended crossings). While
designing, one bench runs at one corner with `signoff sim signoff/ikabb.toml BENCH
--corner tt`, and `--schematic` runs the core's schematic in place of its extraction.

## Layout of the project

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells: bias, ccii1_core and zout (each typed out by the script of its name), ccii2 and the four capacitor banks |
| layout/ | ccii1_core.tcl, the Magic script that draws the core |
| spice/ | hand-written levels: stage1, stage2, ctrl (kit cells) and the top ikabb |
| rtl/ | ctrl.sv, the same decode as spice/ctrl.spice |
| tb/ | the control logic's testbench and power-up test, and their scripts |
| flow/ | the control logic's OpenROAD configuration, constraints and timing script |
| benches/ | plain ngspice decks, one for each figure group, the bench board, the model's block decks (model/) and the datasheet's runs (datasheet/) |
| ikabb/ | the figures code that the benches' post scripts run, the behavioural model and the datasheet's measurements |
| tests/ | unit tests of the figures, model and flow code, their inputs in cases/, and the planted faults in faults/ |
| signoff/ | the configurations, the cells and benches they share (channel/), the crossing runs (crossings/), the datasheet's runs (datasheet/), the copied locked limits and the pending list |
| doc/ | the datasheet, design notes, the model, the logic, the design review table and the failures met |
