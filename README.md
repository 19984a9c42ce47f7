# ikabb

ikabb is a current-mode receiver baseband channel for a DECT-class cordless transceiver
on SKY130. It sits between the down-conversion mixer and the ADC, and gives fourth-order
0.1 dB Chebyshev channel selection with a 700 kHz corner (or 2.8 MHz in its wide range)
and 0 to 18 dB of gain in 6 dB steps, from a 1.8 V supply. The first stage is a
Sallen-Key transadmittance biquad built on a class-A second-generation current conveyor
(CCII1), whose gain is set by switching equal unit mirrors on its z output, outside the
filter loop. A single-CCII current-mode biquad follows, and its z current drives a
res_high_po load that forms the ADC input.

```
           vcm                                   vcm                         vocm
            |                                     |                            |
in --1k-- [ stage1: R1 R2 R3, C1 C2 banks ]  z1  [ stage2: R1 R2, C1 = C2 ]  z2  RL 6.4k
(mixer)   [ ccii1_core: CCII1 + 8 slices  ]----->[ ccii2 + zout (8 units) ]---+--- out --> ADC
                 ^ en1..en3                              ^
gain[1:0], range-+---- ctrl (sky130_fd_sc_hd) -----------+---- narrow -> four capacitor banks
iref (10 uA) --------- bias -------------------------> both conveyors and the unit arrays
```

CCII1 and its gain array form one drawn cell, `ccii1_core`, whose layout is a Magic
script with the unit mirrors in one common-centroid row. Every channel bench simulates
its extraction. doc/conveyors.md describes the conveyors and the bias, and
doc/ccii1_core_layout.png shows the drawn core.

## Results

Every figure below is from `signoff run signoff/ikabb.toml` on 2026-12-24: the channel
with the extracted core (`ccii1_core`, capacitance only) and every other cell from its
schematic, with junction areas and estimated wire loads. Mismatch rows use 20 samples with
the fixed seed.

| Figure | Specification | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| Gain step (dB) | 6.0 +/- 0.3 | 6.012 to 6.018 | 6.005 to 6.017 | 6.015 to 6.019 | 6.013 to 6.019 | 6.008 to 6.017 |
| Gain step under mismatch (dB) | 6.0 +/- 0.3 | 5.887 to 6.153 | 5.853 to 6.186 | 5.907 to 6.134 | 5.852 to 6.190 | 5.907 to 6.131 |
| Sigma of the first step under mismatch (dB) | (project row, 0.1 or less) | 0.071 | 0.089 | 0.060 | 0.090 | 0.060 |
| -3 dB corner, narrow (kHz) | 490 to 910 | 658 to 660 | 531 to 534 | 838 to 839 | 901 to 902 | 494.5 to 497 |
| -3 dB corner, wide (kHz) | 1960 to 3640 | 2633 to 2649 | 2111 to 2127 | 3372 to 3390 | 3585 to 3602 | 1982 to 1999 |
| Range ratio | 3.8 to 4.2 | 4.001 to 4.020 | 3.975 to 3.988 | 4.024 to 4.047 | 3.978 to 3.998 | 4.008 to 4.027 |
| Attenuation at 3.5 MHz, narrow (dB) | 40 or more | 61.8 | 67.1 | 54.8 | 52.6 | 67.3 |
| Attenuation at 14 MHz, wide (dB) | 40 or more | 52.5 | 56.0 | 48.0 | 47.2 | 55.6 |
| THD, 300 mVpp at a fifth of the corner, 0 dB (dBc) | -46 or less | -50.9 | -53.8 | -47.3 | -52.5 | -48.7 |
| Follower phase margin (deg) | 55 or more | 64.7 | 58.2 | 65.5 | 63.3 | 65.0 |
| Full-scale tone beside a blocker, 18 dB (dB) | within 1 | 0.15 | 0.10 | 0.29 | 0.42 | 0.00 |
| Passband ripple, stretch (dB) | 0.7 or less | 1.04 | 0.59 | 1.74 | 1.12 | 0.93 |

Input noise from 1 kHz to 700 kHz at 18 dB in the narrow range is 50.6 uVrms at 27 C and
57.6 uVrms at 85 C (tt, limit 60 uV). Supply current at 18 dB in the wide range is 0.84 mA
at tt (limit 2.2 mA). The project's own rows hold the floating range switch under 300 ohm
(186 ohm at worst), the smallest Vds less Vdsat of any signal device at 0.05 V (0.065 V at
worst, and 0.063 V under 20 mismatch samples at ss_cold and ff_hot_high_rc), the
full-scale gain near 0.9 of the corner within 1 dB (0.13 dB at worst) and the switched-out
segment's load on stage 2's b under 30 fF (7.9 fF).

The drawn core passes `signoff run signoff/ccii1_core.toml`: zero DRC errors, an LVS
match, and a current step at z of 5.93 to 6.11 dB for each code under 20 mismatch
samples at all five corners. `signoff run signoff/hot_low_supply.toml` keeps the crossings
at 1.62 V and 85 C that broke the first cut: steps 6.008 to 6.018 dB, narrow corner 500 to
848 kHz, THD -47.6 dBc at worst and the floating switch at 246 ohm. Two planted faults,
each a patch applied to a copy, are caught: the core instance's en2 pins swapped in
spice/stage1.spice (by the channel's gain step row) and one slice's cascode gates drawn on
the wrong enable tracks (by the core's LVS).

What is still open, with its reason, is listed in `signoff/pending`, which CI prints
whole. It holds the behavioural model with its agreement row, the control logic's bench,
reset test and flow, the last two planted faults, the datasheet, and the two stretch rows
that are missed (ripple up to 1.74 dB, THD -47.3 dBc against -55 dBc). Only
`SIGNOFF PASS` is signed off, so the channel's configuration, which CI runs last, ends
`SIGNOFF OPEN` until those parts are built, while the core's and the crossings'
configurations end `SIGNOFF PASS`.

## Using it

The project needs the sign-off command `signoff` installed on the machine, with ngspice,
xschem, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest for the
tests.
`signoff` judges what the project builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make            # netlists from the xschem cells, then every bench once at tt
make layout     # the drawn core's GDS from its Magic script
make test       # unit tests of the figures code, then signoff run on each configuration
make crossings  # the shortest benches at the crossings of the specified ranges, outside CI
```

`.ci/run` installs what the project uses and runs `make test`. The configurations are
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
| benches/ | plain ngspice decks, one for each figure group, and the bench board |
| ikabb/ | the figures code that the benches' post scripts run |
| tests/ | unit tests of the figures code, their inputs in cases/, and the planted faults in faults/ |
| signoff/ | the configurations, the cells and benches they share (channel/), the crossing runs (crossings/), the copied locked limits and the pending list |
| doc/ | design notes, the design review table and the failures met |
