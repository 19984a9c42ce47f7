# ikabb datasheet

ikabb is a receiver baseband channel for a DECT-class cordless transceiver on SKY130. It
takes the down-conversion mixer's single-ended output at a 1.0 V common mode, selects the
channel with a fourth-order 0.01 dB Chebyshev lowpass, scales it by 0, 6, 12 or 18 dB and
drives an ADC input with up to 600 mVpp. The corner is 700 kHz in the narrow range and
2.8 MHz in the wide range. It runs from one supply of 1.62 to 1.98 V and takes 0.90 mA.

The whole path between the input pin and the ADC load works in current mode. The first
stage is a Sallen-Key transadmittance biquad on a class-AB second-generation current
conveyor (CCII1). Its gain is set outside the filter loop by switching equal unit mirrors
on the conveyor's z output, so the steps are decibel-linear and the poles do not move
with the gain. A current-mode biquad on a second class-AB conveyor (CCII2) follows, and
its z current develops the output across an on-chip res_high_po load. Both conveyors idle
at about 5 uA a unit and let either the PMOS or the NMOS row carry the peak, so a
600 mVpp output is carried at 0 dB as well as at 18 dB.

## Using the channel

Connect the mixer to `in` with its common mode on `vcm`, the ADC to `out` with its common
mode on `vocm`, and feed 10 uA into `iref`. The gain and range pins are static CMOS
inputs, decoded by kit cells inside the channel. The settling after a gain or range change
has not been simulated, so allow at least the filter's own step response before the ADC
samples. The channel has no power-down, trim or calibration. Every figure here is untrimmed.

The gain from `in` to `out` is alpha times a resistor ratio, where alpha is the number
of z1 unit mirrors switched on over the four units of CCII1's x device. Apart from the
1 kohm source, both sides of the resistor ratio are res_high_po, so the gain error stays
within -0.41 to +0.09 dB over the five corners (see below).

| Gain code (gain1 gain0) | Units on z1 | Nominal gain |
|---|---|---|
| 00 | 1 | 0 dB |
| 01 | 2 | 6 dB |
| 10 | 4 | 12 dB |
| 11 | 8 | 18 dB |

### Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the decode |
| in | analog input | 1.0 V +/- 150 mV at the source (300 mVpp, the input range; 250 to 269 mVpp at the pin at a fifth of the corner) | mixer output, from a source of about 1 kohm |
| vcm | analog input | 1.0 V | the mixer's common mode, the filter's signal ground |
| vocm | analog input | vdd / 2 | the ADC's common mode, which returns the load |
| out | analog output | vocm, 600 mVpp full scale | ADC input |
| iref | current input | 10 uA into the pin | bias reference |
| gain1, gain0 | digital input | CMOS | gain code |
| range | digital input | CMOS | 0 narrow (700 kHz), 1 wide (2.8 MHz) |

### Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Source | 1 kohm with 1 pF at the pin |
| vcm, vocm | driven through 100 ohm or less |
| Reference | 10 uA with 1 pF at the pin |
| Load | the ADC input, modelled as 1 pF behind 200 ohm |
| Digital pins | through 1 kohm with 1 ns edges |

## Performance

The table holds the specification's rows at the five locked corners. The corners pair
the passives with the transistors both ways, because a slow process with low RC at a
high supply gives the highest corner frequency, and a fast process with high RC at a low
supply the lowest.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |
| ss_cold_low_rc | slow | 1.98 V | -40 C | low |
| ff_hot_high_rc | fast | 1.62 V | 85 C | high |

Every transistor figure below is from `signoff sim signoff/ikabb.toml BENCH --corner C` runs
of every bench at the five corners on 2026-12-25, on the channel with the extracted core
(CCII1 and its gain array, capacitance only) and every other cell from its schematic, with
junction areas and estimated wire loads. The model rows are the behavioural model against
the same channel. Mismatch rows use 20 samples with the fixed seed.

| Figure | Specification | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| Gain step (dB) | 6.0 +/- 0.3 | 6.017 to 6.019 | 6.015 to 6.019 | 6.018 to 6.019 | 6.018 to 6.019 | 6.015 to 6.019 |
| Gain step under mismatch (dB) | 6.0 +/- 0.3 | 5.942 to 6.095 | 5.895 to 6.140 | 5.968 to 6.072 | 5.911 to 6.126 | 5.958 to 6.078 |
| -3 dB corner, narrow (kHz) | 490 to 910 | 655.5 to 658.6 | 530.5 to 532.6 | 836.2 to 841.0 | 899.0 to 904.0 | 493.5 to 495.0 |
| -3 dB corner, wide (kHz) | 1960 to 3640 | 2627 to 2631 | 2121 to 2124 | 3372 to 3378 | 3594 to 3598 | 1978 to 1983 |
| Range ratio | 3.8 to 4.2 | 3.989 to 4.011 | 3.981 to 4.001 | 4.010 to 4.038 | 3.976 to 3.998 | 3.997 to 4.019 |
| Attenuation at 3.5 MHz, narrow (dB) | 40 or more | 59.6 | 65.8 | 52.1 | 50.1 | 66.0 |
| Attenuation at 14 MHz, wide (dB) | 40 or more | 52.4 | 56.4 | 46.5 | 46.8 | 54.7 |
| THD, 300 mVpp source at a fifth of the corner, 0 dB (dBc) | -46 or less | -50.2 | -47.8 | -51.7 | -51.8 | -49.4 |
| Follower phase margin at rest (deg) | 55 or more | 65.6 | 67.1 | 69.2 | 66.3 | 67.2 |
| Start-up, then a full-scale tone beside a blocker, 18 dB (dB of gain error) | 1 or less | 0.18 | 0.11 | 0.33 | 0.42 | 0.06 |
| Model against transistors, -3 dB corner (%) | 5 or less | 0.22 | 0.07 | 0.65 | 0.29 | 0.11 |
| Passband ripple, stretch (dB) | 0.7 or less | 0.47 | 0.28 | 0.80 | 0.67 | 0.31 |
| THD, stretch (dBc) | -55 or less | -50.2 | -47.8 | -51.7 | -51.8 | -49.4 |

Attenuation and THD give the worse of the four codes or of the two ranges. The input range
is the specification's 300 mVpp at the source, 1.0 V +/- 150 mV behind 1 kohm, which
leaves 260 mVpp at the in pin at a fifth of the corner at tt (250 to 269 mVpp over the
corners).

### Full scale and the class-AB conveyors

The channel's own rows hold more than the specification. At the largest signal that the
specification allows, the smaller of 600 mVpp at out and 300 mVpp at the source, with the
tone at 0.9 of the -3 dB corner measured in the same run (`fullscale_own`), the channel
reads:

| Corner | Narrow, code 1 | Narrow, code 3 | Wide, code 1 | Wide, code 3 |
|---|---|---|---|---|
| tt | 593 kHz, 300 / 513 mVpp, -57.2 dBc | 594 kHz, 87 / 599 mVpp, -55.4 dBc | 2371 kHz, 300 / 531 mVpp, -49.8 dBc | 2368 kHz, 85 / 599 mVpp, -48.9 dBc | gain 0.0141304 headroom 0.109982
| ss_cold | 479 kHz, 300 / 516 mVpp, -56.0 dBc | 479 kHz, 87 / 599 mVpp, -55.7 dBc | 1912 kHz, 300 / 530 mVpp, -49.1 dBc | 1909 kHz, 85 / 599 mVpp, -49.6 dBc | gain 0.0191355 headroom 0.105672
| ff_hot | 756 kHz, 300 / 508 mVpp, -55.4 dBc | 757 kHz, 88 / 600 mVpp, -52.8 dBc | 3041 kHz, 300 / 533 mVpp, -47.7 dBc | 3036 kHz, 84 / 599 mVpp, -46.2 dBc | gain 0.0100379 headroom 0.0700726
| ss_cold_low_rc | 812 kHz, 300 / 500 mVpp, -54.7 dBc | 814 kHz, 89 / 599 mVpp, -53.1 dBc | 3240 kHz, 300 / 520 mVpp, -46.8 dBc | 3238 kHz, 86 / 598 mVpp, -46.6 dBc | gain 0.025524 headroom 0.0973744
| ff_hot_high_rc | 446 kHz, 300 / 521 mVpp, -53.7 dBc | 446 kHz, 86 / 599 mVpp, -52.2 dBc | 1787 kHz, 300 / 537 mVpp, -51.5 dBc | 1782 kHz, 84 / 599 mVpp, -49.5 dBc | gain 0.0202967 headroom 0.0684032

Each cell gives the tone, the source and out levels and the THD. At code 1 the source
reaches its 300 mVpp and out 500 to 537 mVpp; at code 3 out reaches 600 mVpp with 84 to
89 mVpp at the source. THD is -46.2 dBc at worst against the row's -40 dBc (and the
-46 dBc stretch row), the gain stays within 0.03 dB of the small-signal gain, and every
signal stack keeps 0.068 V of Vds above Vdsat against 0.05 V.

| Row | Limit | Worst over the five corners |
|---|---|---|
| Follower margin with each conveyor's crest current forced through x, both signs, code 0, both ranges (deg) | 45 or more | 56.4 (CCII2 sourcing, ss_cold) |
| Overshoot of x after a 2 uA step with the crest current held (%) | 10 or less | 23.5 (CCII1 sinking, ss_cold), pending |
| Idle unit current over its 5 uA design value, 1.62 to 1.98 V | 0.5 to 2 | 0.73 to 1.34 |
| CCII1's weaker row over its own idle current with 46 uA through x | 0.2 or more | 0.34 |
| Room in the abp and abn replica stacks (V) | 0.1 or more | 0.142 (CCII2's abp stack, ss_cold) |
| Floating range switch, 0.8 to 1.2 V (ohm) | 300 or less | 186 |
| Vds above Vdsat of every signal device at the signal's peaks (V) | 0.05 or more | 0.072, and 0.062 under 20 mismatch samples |
| Sigma of the first gain step under mismatch (dB) | 0.1 or less | 0.058 (ss_cold) |
| Model's zout current ratio | 4 within 2 % | 4.000 to 4.006 |
| 600 mVpp at out at 0.9 of the nominal corner, codes 0 and 3, gain error (dB) | 1 or less | 0.91 (code 0, ff_hot_high_rc) |
| The same, THD (dBc) | -40 or less | -26.2 (code 0, ff_hot_high_rc), pending |
| The same, Vds above Vdsat (V) | 0.05 or more | -0.369 (x1's PMOS stack, ff_hot_high_rc), pending |

The rows at 0.9 of the nominal corner drive 600 mVpp at out whatever source that takes, so
at code 0 at ss_cold (2.52 MHz against a 2.12 MHz corner) and at ff_hot_high_rc the source
reaches 1.5 and 2 Vpp, past the input range; both rows are missed only there. The crest
figures are described in doc/conveyors.md ("CCII1 at its crests").

Input-referred noise from 1 kHz to 700 kHz at 18 dB in the narrow range is 48.2 uVrms at
27 C and 55.4 uVrms at 85 C (tt, specification 60 uVrms or less). The row is held at tt.
At ff_hot_high_rc, where the narrow corner falls to 494 kHz, the top of the band lies on
the filter's skirt and the input-referred noise exceeds 60 uVrms: 72.3 uVrms at 27 C and
85.7 uVrms at 85 C (`signoff sim signoff/ikabb.toml noise --corner ff_hot_high_rc`,
2026-12-25, with the extracted core). Supply current at 18 dB
in the wide range is 0.90 mA at tt (specification 2.2 mA or less).

The gain and range decode is a static block of sky130_fd_sc_hd cells. Its RTL passes a
self-checking testbench over every code with no failure and leaves no unknown output after
power-up in Icarus. The same RTL goes through the kit's stock OpenROAD flow, and the routed
block has no routing violation and 0.216 ns of slack at worst over setup and hold at the
slow and fast corners with a 5 % derate. doc/logic.md gives the details.

The sign-off run of 2026-12-24 routed the logic, which has not changed since. The sign-off
run also plants four faults that a designer could make, each as a patch on a
copy of the project, and each is caught: the core's en2 pins swapped (by the gain step
row), zout drawn with fifteen of its sixteen push-pull slices (by the model's row on zout's current ratio), en3
decoded from either gain bit (by the logic testbench), and one slice's cascode gates drawn
on the wrong enable tracks (by the core's LVS).

## Figures that no row holds

The figures below come from doc/datasheet_figures.md, which doc/datasheet_plots.py
generates from its own runs of the channel with the extracted core (`make datasheet`,
2026-12-25, at commit e9a2009, the design described here). That file names each run. The
two rejection figures are read from the same `ac` runs.

| Figure | Narrow | Wide | Note |
|---|---|---|---|
| Full-scale THD (600 mVpp at out) at a fifth of the corner, tt, codes 0 and 3 | -57.6 and -60.4 dBc | -45.9 and -63.5 dBc | -44.2 dBc wide at code 0 at ss_cold, where the source needs about 700 mVpp |
| Full-scale THD at 0.9 of the nominal corner, tt, codes 0 and 3 | -55.8 and -55.6 dBc | -51.8 and -49.1 dBc | -35.0 dBc wide at code 0 at ss_cold and -26.2 dBc narrow at code 0 at ff_hot_high_rc, where the tone lies above the corner |
| Rejection at 1.728 MHz (DECT's adjacent channel), every code | 36.9 dB at tt | | 26.0 dB at worst, ss_cold_low_rc |
| Rejection at 1.152 MHz (the adjacent channel's near edge), every code | 22.5 dB at tt | | 10.9 dB at worst, ss_cold_low_rc |
| Group delay at 10 kHz, tt | 0.69 us | 0.19 us | |
| Group delay variation up to the corner, tt | 0.46 us | 0.13 us | |
| Gain error against 0, 6, 12 and 18 dB, every code | -0.44 to +0.05 dB | -0.44 to +0.05 dB | lowest at ss_cold_low_rc, code 0 |
| Corner's sigma under 20 mismatch samples | 0.41 to 0.58 kHz | 1.5 to 3.1 kHz | |
| Room to the corner window, in sigmas | 8 and 10 | 12 and 14 | at ff_hot_high_rc and ss_cold_low_rc |
| Source swing at 0 dB for THD of -46 dBc, tt | above 600 mVpp | 598 mVpp | twice the input range; the sweep ends at 600 mVpp |
| Swing at out at 18 dB for THD of -46 dBc, tt | above 999 mVpp | above 1006 mVpp | the sweep's end |
| Start-up, supply ramp start to out within 1 % | 11.3 us at tt | | 14.5 us at ss_cold, with a 10 us ramp |
| Input noise over the range's band, 18 dB, tt | 48.2 and 55.5 uV | 95.6 and 110.0 uV | 27 and 85 C, 1 kHz to 700 kHz and to 2.8 MHz |

The input accepts the specified 300 mVpp with room, and at a fifth of the corner THD
stays under -46 dBc up to twice the input range. At the largest specified signal near the
corner THD is -46.2 dBc at worst (above). A 600 mVpp output at code 0 near the corner
needs a source of 1.5 to 2 Vpp at ss_cold and ff_hot_high_rc, far past the input range,
and there THD falls to -35 and -26 dBc. An AGC should keep the ADC below full scale for
blockers near the band edge. The corner window keeps eight sigma or more of the corner's
mismatch at its tightest end.

## Plots

Every plot is generated by doc/datasheet_plots.py (`make datasheet`, outside CI) and
names its run in a footer line.

![Response in both ranges at every code](datasheet_response_codes.png)

The response at tt in both ranges at every gain code. The steps are 6.0 dB and the poles
do not move with the gain.

![Response over the five corners](datasheet_response_corners.png)

Code 0 at the five locked corners against the specification's corner windows.

![THD against level](datasheet_thd_level.png)

THD at a fifth of each range's corner against the tone's level, at 0 and 18 dB, tt.

![Full-scale THD against frequency](datasheet_fullscale_thd.png)

THD of a 600 mVpp tone at out from 0.2 to 0.9 of each range's nominal corner, at 0 and
18 dB, tt. The -46 dBc line is the THD row's limit, which applies at 300 mVpp at the
source and a fifth of the corner. In the wide range at code 0 THD reaches -39.4 dBc at
1.12 MHz, where 600 mVpp at out takes about twice the specified 300 mVpp at the source.

![Input noise density](datasheet_noise.png)

Input-referred noise density at 18 dB, tt, 27 and 85 C.

![Drawn core](ccii1_core_layout.png)

The drawn core, CCII1 with its gain array (generated by doc/ccii1_core_layout.py from the
Magic script's GDS).

## What is not met

Both stretch targets of the specification are missed and listed in signoff/pending. The
passband ripple is 0.28 to 0.47 dB at ss_cold, tt and ff_hot_high_rc, 0.67 dB at
ss_cold_low_rc and 0.80 dB at ff_hot against 0.7 dB, in the wide range. THD at the row's
300 mVpp reaches -47.8 dBc at ss_cold against the stretch -55 dBc. Three attempts at the
ripple are recorded in doc/failures.md.

Three project rows are missed and pending. Full-scale THD at 0.9 of the nominal corner
misses -40 dBc at code 0 at ss_cold in the wide range (-35.0 dBc) and at ff_hot_high_rc
(-26.2 dBc), and the 0.05 V of headroom in the same runs at those two corners (x1's
PMOS stack at -0.127 and -0.369 V); in both cases the source is driven to 1.5 or 2 Vpp, past
the input range, and the rows at the largest specified signal are met. The ringing after
a 2 uA step into x with the crest current held reaches 23.5 % of the first peak for CCII1
with its crest sunk and 14.0 % for CCII2, against 10 %; more gp-gn capacitance in CCII1
would cure CCII1 but break the full-scale gain row at code 0 at ff_hot_high_rc. The
attempts are recorded in doc/failures.md. out's DC offset under mismatch, which reaches
38.6 mV over 20 samples at ss_cold and ff_hot_high_rc (`signoff sim signoff/ikabb.toml
headroom --samples 20 --at near_corner=0`, 2026-12-25), is held by no row. The
control logic's timing is taken with the flow's own extraction at nominal RC, not at
minimum and maximum RC.

## Design notes

The conveyors, the bias and the headroom budget are described in doc/conveyors.md, the
range switches in doc/range_switches.md, the behavioural model in doc/model.md and the
control logic in doc/logic.md. doc/failures.md lists the design failures met on the way,
each with its cause and fix, and doc/design_review.rst the review findings.
