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
(mixer)   [ ccii1 + gain_array (8 units)  ]----->[ ccii2 + zout (8 units) ]---+--- out --> ADC
                 ^ en1..en3                              ^
gain[1:0], range-+---- ctrl (sky130_fd_sc_hd) -----------+---- narrow -> four capacitor banks
iref (10 uA) --------- bias -------------------------> both conveyors and the unit arrays
```

## Results at the typical corner

Every figure below is from the schematic (xschem leaf cells with junction areas and
estimated wire loads, SPICE levels above them), from `signoff run signoff/ikabb.toml` at
tt (1.8 V, 27 C) on 2026-12-24. The worst corner is given where it is the binding one.

| Figure | Specification | tt | Worst corner |
|---|---|---|---|
| Gain step, every step and range | 6.0 +/- 0.3 dB | 6.003 to 6.016 dB | 5.830 to 6.178 dB, 20 mismatch samples |
| -3 dB corner, narrow | 490 to 910 kHz | 659 to 662 kHz | 536 kHz ss_cold, 829 kHz ff_hot |
| -3 dB corner, wide | 1.96 to 3.64 MHz | 2.629 to 2.639 MHz | 2.133 MHz ss_cold, 3.322 MHz ff_hot |
| Range ratio | 3.8 to 4.2 | 3.986 to 3.989 | 3.978 ss_cold |
| Attenuation at 3.5 MHz, narrow | 40 dB or more | 63.5 dB | 56.1 dB ff_hot |
| Attenuation at 14 MHz, wide | 40 dB or more | 57.8 dB | 52.8 dB ff_hot |
| THD, 300 mVpp at a fifth of the corner, 0 dB | -46 dBc or less | -47.1 dBc | -41.5 dBc ff_hot, not met |
| Input noise, 1 kHz to 700 kHz, 18 dB, narrow | 60 uVrms or less | 49.7 uV (27 C) | 56.2 uV at 85 C |
| Supply current, 18 dB, wide | 2.2 mA or less | 0.75 mA | |
| Follower phase margin, both conveyors | 55 deg or more | 78.2 deg | 76.9 deg ss_cold |
| Full-scale tone beside a blocker, 18 dB | gain within 1 dB | 0.27 dB | 0.44 dB ff_hot |
| Passband ripple (stretch) | 0.7 dB or less | 0.40 dB | 0.76 dB ff_hot |
| Floating range switch, 0.8 to 1.2 V | 300 ohm or less | | 260 ohm ss_cold |

What is still open, with its reason, is listed in `signoff/pending`, which the sign-off
run prints. That list holds the THD row at ff_hot, the behavioural model, the control
logic's bench and flow, the drawn core, the planted faults and the datasheet. It also
holds a failure that the locked corners do not see: hot at 1.62 V the gain steps reach
7.2 dB, because the PMOS cascodes run out of headroom (doc/crossings.md, from
`make crossings`).

## Using it

The project needs the sign-off command `signoff` installed on the machine, with ngspice,
xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest for the tests.
`signoff` judges what the project builds. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make            # netlists from the xschem cells, then every bench once at tt
make test       # unit tests of the figures code, then signoff run on each configuration
make crossings  # the shortest benches at the crossings of the specified ranges, outside CI
```

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench
runs at one corner with `signoff sim signoff/ikabb.toml BENCH --corner tt`.

## Layout of the project

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells: bias, ccii1, ccii2, gain_array, zout and the four capacitor banks |
| spice/ | hand-written levels: stage1, stage2, ctrl (kit cells) and the top ikabb |
| rtl/ | ctrl.sv, the same decode as spice/ctrl.spice |
| benches/ | plain ngspice decks, one for each figure group, and the bench board |
| ikabb/ | the figures code that the benches' post scripts run |
| tests/ | unit tests of the figures code |
| signoff/ | the configuration, the cells and benches it shares with the crossing runs (channel/, crossings/), the copied locked limits and the pending list |
| doc/ | design notes, the design review table and the failures met |
