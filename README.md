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
that no row holds, and plots. The short version, from `signoff run signoff/ikabb.toml` on
2026-12-24 on the channel with the extracted core (every other cell from its schematic).
Rows marked * were run again on 2026-12-25 with CCII1's crest compensation, one bench at
a time at each corner (`signoff sim signoff/ikabb.toml BENCH --corner C --samples 0`,
extracted core); the mismatch rows were not run again.

| Figure | Specification | Worst over the five corners |
|---|---|---|
| Gain step, and under 20 mismatch samples (dB) | 6.0 +/- 0.3 | 6.014 to 6.020, and 5.887 to 6.149 |
| -3 dB corner, narrow and wide (kHz) * | 490 to 910, 1960 to 3640 | 493.0 to 906.6, 1986 to 3627 |
| Range ratio * | 3.8 to 4.2 | 3.997 to 4.060 |
| Attenuation at five times the corner, narrow and wide (dB) * | 40 or more | 50.1, 46.9 |
| THD, 300 mVpp at a fifth of the corner, 0 dB (dBc) * | -46 or less | -47.2 |
| Input noise at 18 dB, narrow, 27 and 85 C (uVrms) * | 60 or less | 47.2, 54.3 |
| Supply current at 18 dB, wide, tt (mA) * | 2.2 or less | 0.85 |
| Follower phase margin (deg) * | 55 or more | 58.6 |
| Full-scale tone after start-up, 18 dB (dB of gain error) | 1 or less | 0.40 |
| Model against transistors, -3 dB corner (%) | 5 or less | 0.59 |
| Logic testbench failures, unknown outputs after power-up | 0 | 0, 0 |
| Routed logic: worst slack (ns), routing violations | 0 or more, 0 | 0.216, 0 |

The channel's own rows hold more: every signal stack keeps 0.05 V above Vdsat at the
signal's peaks (0.063 V at worst, and 0.057 V under 20 mismatch samples at ss_cold and
ff_hot_high_rc), the first gain step's sigma under mismatch stays under 0.1 dB (0.075 dB),
the model's passband gain stays within 0.75 dB of 0 dB and 6.02 dB a step (0.41 dB at worst),
and a 600 mVpp tone at out at 0.9 of the nominal corner keeps its gain within 1 dB of the
small-signal gain at codes 0 and 3 (0.95 dB at worst, at code 0 at ff_hot_high_rc). The
class-AB bias of both conveyors is held over 1.62 to 1.98 V at every corner: Iq within 0.5
to 2 times its 5 uA design value (0.72 to 1.37), CCII1's weaker row at 0.2 of its Iq or more
with 46 uA through x (0.34), and 0.1 V or more of room in the abp and abn replica stacks
(0.142 V), from `signoff sim` runs of `classab_bias` on 2026-12-25.
With each conveyor's crest current forced through x, sunk or sourced, the follower keeps
52.0 deg at worst (CCII2 at ss_cold; CCII1 57.0 deg), over the 45 deg of the crest row.

That configuration ends `SIGNOFF OPEN`, because two project rows are missed and stand in
`signoff/pending` (the third, on ringing at the crests, is below): full-scale THD at 0.9 of the nominal corner is -42.2 dBc at worst at tt
but misses -40 dBc in the wide range at ss_cold, ff_hot and ss_cold_low_rc (-36.5 dBc at
worst) and at code 0 at ff_hot_high_rc (-25.9 dBc), and x1's stacks leave saturation in
the same near-corner runs at four corners (at ss_cold and ff_hot_high_rc only since the
cascode bias replicas were rebuilt, in `signoff sim` runs of 2026-12-25). At ff_hot_high_rc that tone lies above the
corner and its source is 2.06 Vpp, well past the specified input. Three attempts are
recorded in doc/failures.md. `signoff/ccii1_core.toml` (the drawn core: zero DRC errors, an
LVS match, and the core's current step under 20 mismatch samples at every corner) and
`signoff/hot_low_supply.toml` (the crossings at 1.62 V and 85 C that broke the first cut)
end `SIGNOFF PASS`. Four planted faults, each a patch applied to a copy, are caught: the
core instance's en2 pins swapped (by the gain step row), zout with fifteen push-pull slices
where sixteen are meant (by the model's passband gain row), en3 decoded from either gain bit
(by the logic testbench) and one slice's cascode gates drawn on the wrong enable tracks
(by the core's LVS).

A 2 uA step into x with the crest current held must not overshoot by more than 10 % of its
first peak. CCII1 keeps 0.1 % with its crest sourced but reads up to 23.2 % with it sunk
(34.4 % before its compensation was changed), and CCII2 reads up to 18.7 % at its crests
and 13.5 % at rest, so `crest_ringing` also stands in `signoff/pending` (doc/conveyors.md,
"CCII1 at its crests").

`signoff/pending`, which CI prints whole, also lists the stretch rows (ripple 0.91 dB
against 0.7 dB at ff_hot, THD -47.2 dBc against -55 dBc at ss_cold), the power-down and
AGC modes, which are not built yet, and the open finds of the class-AB channel's review:
the wide corner at one crossing of the specified ranges.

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
drawn core alone) and `signoff/hot_low_supply.toml` (the mended crossings). While
designing, one bench runs at one corner with `signoff sim signoff/ikabb.toml BENCH
--corner tt`, and `--schematic` runs the core's schematic in place of its extraction.

## Layout of the project

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells: bias, ccii1_core (typed out by ccii1_core.py), ccii2, zout and the four capacitor banks |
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
