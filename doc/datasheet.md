# ikabb datasheet

ikabb is a receiver baseband channel for a DECT-class cordless transceiver on SKY130. It
takes the down-conversion mixer's single-ended output at a 1.0 V common mode, selects the
channel with a fourth-order 0.01 dB Chebyshev lowpass, scales it by 0, 6, 12 or 18 dB and
drives an ADC input with up to 600 mVpp. The corner is 700 kHz in the narrow range and
2.8 MHz in the wide range. It runs from one supply of 1.62 to 1.98 V and takes 0.84 mA.

The whole path between the input pin and the ADC load works in current mode. The first
stage is a Sallen-Key transadmittance biquad on a class-A second-generation current
conveyor (CCII1). Its gain is set outside the filter loop by switching equal unit mirrors
on the conveyor's z output, so the steps are decibel-linear and the poles do not move
with the gain. A current-mode biquad on a second conveyor (CCII2) follows, and its z
current develops the output across an on-chip res_high_po load.

## Using the channel

Connect the mixer to `in` with its common mode on `vcm`, the ADC to `out` with its common
mode on `vocm`, and feed 10 uA into `iref`. The gain and range pins are static CMOS
inputs, decoded by kit cells inside the channel. The settling after a gain or range change
has not been simulated, so allow at least the filter's own step response before the ADC
samples. The channel has no power-down, trim or calibration. Every figure here is untrimmed.

The gain from `in` to `out` is alpha times a resistor ratio, where alpha is the number
of z1 unit mirrors switched on over the four units of CCII1's x device. Apart from the
1 kohm source, both sides of the resistor ratio are res_high_po, so the gain error stays
within -0.47 to +0.02 dB over the five corners (see below).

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
| in | analog input | 1.0 V, 300 mVpp at most at 0 dB | mixer output, from a source of about 1 kohm |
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

Every transistor figure below is from `signoff run signoff/ikabb.toml` on 2026-12-24,
on the channel with the extracted core (CCII1 and its gain array, capacitance only) and
every other cell from its schematic, with junction areas and estimated wire loads. The
model row is the behavioural model against the same channel. Mismatch rows use 20
samples with the fixed seed.

| Figure | Specification | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|
| Gain step (dB) | 6.0 +/- 0.3 | 6.012 to 6.018 | 6.005 to 6.017 | 6.015 to 6.019 | 6.013 to 6.019 | 6.008 to 6.017 |
| Gain step under mismatch (dB) | 6.0 +/- 0.3 | 5.887 to 6.153 | 5.853 to 6.186 | 5.907 to 6.134 | 5.852 to 6.190 | 5.907 to 6.131 |
| -3 dB corner, narrow (kHz) | 490 to 910 | 656.5 to 658.7 | 530.7 to 531.9 | 835.2 to 838.8 | 900.1 to 903.7 | 493.4 to 494.3 |
| -3 dB corner, wide (kHz) | 1960 to 3640 | 2637 to 2645 | 2111 to 2120 | 3382 to 3392 | 3598 to 3606 | 1981 to 1990 |
| Range ratio | 3.8 to 4.2 | 4.006 to 4.028 | 3.977 to 3.995 | 4.032 to 4.061 | 3.982 to 4.004 | 4.014 to 4.034 |
| Attenuation at 3.5 MHz, narrow (dB) | 40 or more | 59.4 | 65.4 | 52.3 | 50.0 | 65.8 |
| Attenuation at 14 MHz, wide (dB) | 40 or more | 51.1 | 54.6 | 46.5 | 45.8 | 54.1 |
| THD, 300 mVpp at a fifth of the corner, 0 dB (dBc) | -46 or less | -52.0 | -55.1 | -48.2 | -53.3 | -50.2 |
| Follower phase margin (deg) | 55 or more | 64.8 | 58.2 | 65.6 | 63.4 | 65.0 |
| Start-up, then a full-scale tone beside a blocker, 18 dB (dB of gain error) | 1 or less | 0.21 | 0.18 | 0.33 | 0.46 | 0.07 |
| Model against transistors, -3 dB corner (%) | 5 or less | 0.60 | 0.42 | 0.77 | 0.62 | 0.44 |
| Passband ripple, stretch (dB) | 0.7 or less | 0.90 | 0.48 | 1.51 | 1.04 | 0.73 |
| THD, stretch (dBc) | -55 or less | -52.0 | -55.1 | -48.2 | -53.3 | -50.2 |

Attenuation and THD give the worse of the four codes or of the two ranges. The channel's
own rows hold more than the specification: the floating range switch stays under 300 ohm
(186 ohm at worst), every signal device keeps at least 0.05 V of Vds above Vdsat at the
largest swings (0.066 V at worst, 0.065 V under 20 mismatch samples), a full-scale tone near
0.9 of the corner keeps its gain within 1 dB of the small-signal gain (0.085 dB at worst),
and the sigma of the first gain step under mismatch stays under 0.1 dB (0.090 dB at worst).

Input-referred noise from 1 kHz to 700 kHz at 18 dB in the narrow range is 50.9 uVrms at
27 C and 57.3 uVrms at 85 C (tt, specification 60 uVrms or less). Supply current at 18 dB
in the wide range is 0.84 mA at tt (specification 2.2 mA or less).

The gain and range decode is a static block of sky130_fd_sc_hd cells. Its RTL passes a
self-checking testbench over every code with no failure and leaves no unknown output after
power-up in Icarus. The same RTL goes through the kit's stock OpenROAD flow, and the routed
block has no routing violation and 0.216 ns of slack at worst over setup and hold at the
slow and fast corners with a 5 % derate. doc/logic.md gives the details.

The sign-off run also plants four faults that a designer could make, each as a patch on a
copy of the project, and each is caught: the core's en2 pins swapped (by the gain step
row), zout drawn with seven units (by the typical function row, and the model reads the
slip as alpha2 = 3.5), en3 decoded from either gain bit (by the logic testbench), and one
slice's cascode gates drawn on the wrong enable tracks (by the core's LVS).

## Figures that no row holds

The figures below come from doc/datasheet_figures.md, which doc/datasheet_plots.py
generates from its own runs of the channel with the extracted core (`make datasheet`,
2026-12-24, on the design described here). That file names each run. The two rejection figures are read
from the `ac` runs of the sign-off run above.

| Figure | Narrow | Wide | Note |
|---|---|---|---|
| Full-scale THD (600 mVpp at out, 18 dB) at a fifth of the corner, tt | -54.5 dBc | -52.1 dBc | -46.8 and -45.4 dBc at ff_hot_high_rc |
| Full-scale THD near 0.9 of the corner, tt | -44.1 dBc | -35.6 dBc | -34.2 and -30.1 dBc at ff_hot |
| Rejection at 1.728 MHz (DECT's adjacent channel), every code | 37.0 dB at tt | | 26.0 dB at worst, ss_cold_low_rc |
| Rejection at 1.152 MHz (the adjacent channel's near edge), every code | 22.6 dB at tt | | 10.9 dB at worst, ss_cold_low_rc |
| Group delay at 10 kHz, tt | 0.69 us | 0.18 us | |
| Group delay variation up to the corner, tt | 0.48 us | 0.15 us | |
| Gain error against 0, 6, 12 and 18 dB, every code | -0.47 to +0.02 dB | -0.47 to +0.02 dB | worst at ss_cold_low_rc, code 0 |
| Corner's sigma under 20 mismatch samples | 0.3 to 0.5 kHz | 1.8 to 3.1 kHz | |
| Room to the corner window, in sigmas | 12 | 11 to 12 | at ss_cold_low_rc and ff_hot_high_rc |
| Source swing at 0 dB for THD of -46 dBc, tt | 506 mVpp | 403 mVpp | the gain moves less than 1 dB up to 600 mVpp |
| Swing at out at 18 dB for THD of -46 dBc, tt | 832 mVpp | 755 mVpp | |
| Start-up, supply ramp start to out within 1 % | 10.7 us at tt | | 13.7 us at ss_cold, with a 10 us ramp |
| Input noise over the range's band, 18 dB, tt | 51.0 and 57.3 uV | 99.6 and 112.5 uV | 27 and 85 C, 1 kHz to 700 kHz and to 2.8 MHz |

The input accepts the specified 300 mVpp with room, and the usable swing at out at 18 dB
is about 750 mVpp at a fifth of the corner. Near the corner the class-A conveyors run
close to full modulation at full scale, so THD there is much worse than in the passband,
and an AGC should keep the ADC below full scale for blockers near the band edge.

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

![Input noise density](datasheet_noise.png)

Input-referred noise density at 18 dB, tt, 27 and 85 C.

![Drawn core](ccii1_core_layout.png)

The drawn core, CCII1 with its gain array (generated by doc/ccii1_core_layout.py from the
Magic script's GDS).

## What is not met

Both stretch targets of the specification are missed and listed in signoff/pending. The
passband ripple is 0.48 dB at ss_cold and 0.73 to 1.51 dB at the other four corners
against 0.7 dB, mostly in the wide range, where CCII2's lag raises stage 2's Q against
poles four times higher (at ff_hot the narrow range peaks by 0.32 dB and the wide range by
1.51 dB). THD reaches -48.2 dBc at ff_hot against the stretch -55 dBc, from the follower
error of the class-A x stage at 59 % modulation. Three attempts at the ripple are recorded
in doc/failures.md.

No row holds the full-scale THD near the corner, which is -30 to -47 dBc over the corners,
nor out's DC offset under mismatch, which reaches about 50 mV (doc/conveyors.md). The
control logic's timing is taken with the flow's own extraction at nominal RC, not at
minimum and maximum RC.

## Design notes

The conveyors, the bias and the headroom budget are described in doc/conveyors.md, the
range switches in doc/range_switches.md, the behavioural model in doc/model.md and the
control logic in doc/logic.md. doc/failures.md lists the design failures met on the way,
each with its cause and fix, and doc/design_review.rst the review findings.
