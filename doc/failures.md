# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
`signoff sim` and `signoff run` of signoff/ikabb.toml on 2026-12-24, at tt unless a corner
is named. They are from the schematic up to the entry on the extracted core's phase
margin, and from the channel with the extracted core from there on.

## Input noise of 102 uV at 18 dB

The first cut read 102 uVrms against 60 uV. The x1 sink units (nfet_01v8 W = 2, L = 2)
were the largest source, and most of it was flicker noise, which the sinks copy into z1
like signal. Flicker current noise falls as 1/L^2 at a fixed current, so the NMOS unit went
to L = 8 and then L = 16 (64, then 57.5 uV), and stage 1 was scaled to 0.8 of the planned
impedance (R1 + R2 = 6.4 kohm, C1 = 95 pF), which lowers both the resistor noise and the
input-referred share of every noise current. That gave 49.7 uV at 27 C and 56.2 uV at 85 C.

## No headroom with pfet_01v8 loads

pfet_01v8 needs 1.3 V of Vsg at 10 uA in a W = 4, L = 1 device at ss, -40 C, which puts
the pair's drains below its tail node at a 1.0 V common mode. The mirror loads, the output
units and their copies moved to pfet_01v8_lvt (0.92 V there).

## Phase margin of 44 deg at ss_cold in CCII1

With Cc alone on gp, the x node and mirror poles sat near the unity crossing. A nulling
resistor in series with Cc (res_high_po_1p41, L = 0.8, about 450 ohm) puts a zero there.
That gave 76.9 deg or more at every corner of the first cut.

## Transmission gate of 12.6 kohm at ss_cold

The planned floating switch, nfet_01v8_lvt beside pfet_01v8, measured 12.6 kohm at 0.95 V at
ss_cold, because body effect holds both devices near threshold at mid-supply. 300 ohm
would have taken about 1.7 mm of pfet. A native nfet_03v3_nvt (W = 14, L = 0.5) gives 260
ohm worst there and 5.5 fF on b, and is off with its gate at 0 V.

## Range ratio of 4.41 with the planned wide capacitors

With the wide segments at 0.225 of the narrow values, as the architecture expected from the
conveyor delay, the ratio read 4.41 (in a run whose stage 1 banks still had the unscaled
narrow values). With every bank set at about 0.25 of its narrow value the ratio read 4.02
on the typical ac bench, so the fixed parasitics at the filter nodes weigh about as much in
the wide range as the conveyor delay does. The final setting gives 3.99.

## THD of -45 dBc, then -41.5 dBc at ff_hot

The first thd run gave -45 dBc at tt, mostly second harmonic. The NMOS cascodes of the z2
copies kept only 0.23 V across them when out swung down, so the sink units went to W = 8
(Vov 0.35 V), the cascodes were widened, and nc was lowered (bias Mnc W = 1.5, L = 8).
That gave -47.1 dBc at tt and -48.5 dBc at ss_cold, but -41.5 dBc at ff_hot in both
ranges.

A probe run at ff_hot (narrow, 140 kHz) split the second harmonic by node. The x1 current
already carries -45.7 dBc, from the follower error at x1 (0.44 mV of second harmonic
against a gp swing of 122 mV with -22 dBc of its own, as the class-A output device runs
at 59 % modulation with 23 uA of signal on 40 uA). The z1 copy adds nothing, and the z2
copy into out adds about 3 dB. Two more attempts were made and undone.

| Attempt | Change | ff_hot | tt | Side effect |
|---|---|---|---|---|
| 1 | output cascode headroom, as above | -41.5 dBc | -47.1 dBc | kept |
| 2 | pair at L = 1, W = 80 for more follower gain | -41.5 dBc | -47.3 dBc | margin down to 58 deg |
| 3 | PMOS units at W = 8 for more gm at x | -42.7 dBc | -45.3 dBc | worse at tt |

The row then stood on the pending list. More x1 bias would have cost input noise, so the
row was closed by the loop gain instead (THD of -42 dBc at ff_hot, below).

## Gain steps of 7.2 dB hot at 1.62 V

The crossing runs found the channel broken at ff and ss, 85 C, 1.62 V: gain steps up to
7.2 dB and a corner that moves with the gain code. The PMOS cascodes lose saturation
there. Raising their bias fixed it but cost 3 dB of THD at tt, so the case was listed
until the PMOS stack was redesigned (PMOS stack out of room hot at 1.62 V, below).

## Noise shares that missed the resistors

The first share report left out 28 uV of the 49.7 uV total, because the filter that drops
a MOS's own noise components (its body resistances rbdb, rbpb and so on) also dropped the
poly resistors' rbody. It now drops only the components under a MOS device's total, and a
share_unlisted_uv figure shows what the groups leave out (0.0002 uV at tt).

## Loop bench file names

ngspice control variables take in dots and dashes, so `$conveyor.r` read as one unknown
variable and the loop bench wrote no data. The deck now writes `{$conveyor}`.

## Off gain slices that stayed on z1

In the first cut an off slice kept its cascode gates at pc and nc while its dump devices
pulled pu to 0.71 V and nu to 0.78 V, below z1 at 1.0 V, so the off cascodes still
conducted to and from z1. At ss, 1.62 V, 85 C code 0 lost 1.35 dB. Each slice now has
two cascodes on each side. An off slice's z-side gates go to the rails and its dump
cascodes take pc and nc, so the unit sees the same drain voltage in both states. The steps
read 5.99 to 6.02 dB at every locked corner and crossing.

## PMOS stack out of room hot at 1.62 V

The W = 4, L = 1 units ran at 0.35 V of overdrive under a cascode biased from a lone
diode, and at ff, 1.62 V, 85 C the gain steps reached 7.52 dB. The units went to W/L 20,
and pc now comes from a triode replica of the unit under a diode copy of the cascode, so
the unit's drain sits at its Vdsat plus a margin at every corner. The headroom bench
holds it with a project row.

## NMOS cascode bias starved at the low supply

With nfet_01v8 cascodes, nc needed 1.5 V, so its push device had 0.12 V at 1.62 V and q
wandered from 0.71 V at 1.62 V to 0.86 V at 1.98 V. At ff_hot the x1 sink cascodes were
0.02 V short of saturation. The NMOS cascodes are now nfet_01v8_lvt and the triode replica
under them is wider, which puts nc 0.3 V lower and q at Vdsat plus about 0.1 V.

## Corner moved 3 % with the transistor corner

At -40 C with low RC the narrow corner read 923 kHz at ss, 1.98 V and 895 kHz at ff,
1.62 V. The kit moves res_high_po's width with the transistor corner, and a 0.69 um body
measured 2410 ohm at ss against 2486 ohm at ff. Stage 1's R1 and R2 and stage 2's R1 are
now 5.73 um wide, R3 and RL 2.85 um and stage 2's R2 1.41 um, whose substrate capacitance
lands on b. The same comparison now gives 1.1 %.

## Phase margin of 13 to 31 deg with long output units

Units of W = 32, L = 2 left CCII1 with 13 deg at ss_cold whatever Cc was. Their transit
frequency is near 40 MHz, and the gate charge that the drain current carries adds a zero
near the unity crossing. With L = 1 units the margin came back to 58 deg at a 190 MHz
crossing. CCII2, whose crossing is lower, keeps L = 2 units for the z2 copy below.

## z2 copy distorting as out swings

At tt the z2 unit current carried -50.5 dBc of second harmonic while the x2 unit beside it
carried -56.8 dBc. With RL shorted to 0.65 kohm the two agreed, so out's swing reached the
z2 units through their cascodes. CCII2's units are now L = 2 and its cascodes L = 1, with
their own bias pc2. Giving only the z2 copy the long cascode, under CCII1's bias, made it
worse (-47 dBc at tt) and was undone.

## THD of -42 dBc at ff_hot

Lower-overdrive units and their headroom fix left -42 dBc at ff_hot. The node split put
almost all of it in x1's current, from the follower error at a 59 % modulated class-A
output. The mirror at W = 270 gave about 1 dB, a longer pair nothing. NMOS cascodes on the
pair, whose gates ride on the tail node, raised the follower's loop gain by 5 to 8 dB and
gave -48.7 dBc. A Widlar tail current, which rises from cold to hot, then let Cc stay
smaller for the same margin at ss_cold: -48.5 dBc at ff_hot with 59 deg, where the fixed
tail needed Cc = 80 um for 60 deg and gave -47.0 dBc.

## Phase margin of 44 deg on the extracted core

The first extraction of the core left CCII1 with 44 deg at ss_cold against 59 deg on its
schematic, with the same gm, gds and gate capacitance in every device. The x device's
drain node p carried 167 um2 of diffusion against 60 um2 in the schematic, because the
unused halves of the x slots' cascodes were tied to p and Magic wrote the whole net's
diffusion once more on one of them. The layout now ties every dummy to its rail and puts
p, q and the pair's drains on inner columns. With Cc at 70 um a side and the Widlar tail,
the extracted core gives 58.2 deg.

## Gain step of 5.76 dB under mismatch

With W = 20, L = 1 units the step under mismatch read 5.76 dB at ss_cold with the locked
seed and 6.34 dB with another seed, a sigma of 0.09 to 0.11 dB, because the units matched
to 1.9 % in gm when cold. The units are now 40 / 2, four times the gate area at the same
W/L, and the sigma over all six steps is 0.04 to 0.06 dB. The longer units load gp more, which the retuned
compensation absorbs.

## 14 mV of offset from one split slice

Slice 1 is drawn in two halves to centre it in the array, and each half drew its NMOS
sink as one 3 um device where every other slot had one 6 um device. LVS merged them, but
the narrow devices carried about 6 % more current, and out moved by 14 mV whenever en1 was
on. The sink unit is now two 3 um fingers in the schematic and in every slot of the
layout, and the offset at tt is 1.8 mV.

## Rz too short to draw

A 0.3 um res_high_po_1p41 failed the poly rules. Rz is now res_high_po_2p85 at L = 1,
about 260 ohm, which is clean.

## Range switch of 361 ohm at ss, 1.62 V, 85 C

The native floating switch read 361 ohm there against the 300 ohm row. At W = 20 it reads
246 ohm, and b carries 7.8 fF in the wide range.

## Renumbered devices in the extracted core

With the drawn core in the channel, the noise shares put every core device under the gain
array and the headroom bench could not find its devices, because extraction renumbers
them. The noise shares now group the core's devices by the nets they connect to, and the
headroom bench reads each core device through a replica whose terminals copy the core's
nets.

## Noise of 65.1 uV at 85 C over the whole band

The noise bench swept `dec 20 1k 700k`, and ngspice stops a decade sweep at its last grid
point under the stop frequency, so the totals ran from 1 kHz to 631 kHz only. The
behavioural model showed the gap first (64.9 uV to 700 kHz against the bench's 57.6 uV).
Over the whole band the channel read 57.5 uV at 27 C and 65.1 uV at 85 C, against 60 uV.
The top tenth of the band carried a fifth of the noise power, because everything that
enters at CCII1's x and at z1 reaches the input through stage 1's denominator, which grows
as the low-Q pair rolls off. The bench now sweeps a linear grid that ends on 700 kHz and
prints the ends of its sweep, which the figures code checks.

The fix moved the filter from a 0.1 dB to a 0.01 dB Chebyshev response. Stage 1's pair
rises from 0.651 f3 (Q 0.619) to 0.777 f3 (Q 0.575), so its denominator at 700 kHz falls by
about a fifth, and stage 2's Q drops from 2.18 to 1.72. Stage 1 keeps R1 and R2, takes
C1 = 2 C2 and R3 = 20.9 kohm, and stage 2's R2 went to 35.1 kohm with 23.8 pF capacitors.
The wide segments were re-centred by 2 %, since the lower Q lets the conveyors' delay pull
the wide corner down less. Noise is now 50.9 uV at 27 C and 57.3 uV at 85 C. The ideal
attenuation at five times the corner falls from 64 to 61 dB, and the worst on transistors
is 45.8 dB (wide, ss_cold_low_rc). Ripple at ff_hot fell from 1.74 to 1.51 dB and THD there
rose from -47.3 to -48.2 dBc.

## Wide-range ripple of 1.5 dB at ff_hot

The stretch row asks for 0.7 dB of ripple. With the 0.01 dB response the narrow range
peaks by 0.21 to 0.32 dB at ff_hot, but the wide range peaks by 1.42 to 1.51 dB, because
CCII2 is slowest hot and its lag raises stage 2's Q against poles four times higher. Three
attempts, each re-centred and run at the five corners on scratch copies:

- Unequal wide capacitors in stage 2 (C1 to C2 of 3, same product) lowered Q in the wide
  range alone. Ripple fell to 0.53 dB with every other row met, but stage 2 then no longer
  has equal capacitors, which the specification asks for, so it was not taken.
- A lower stage 2 Q through R2 (Q times 0.87, equal capacitors) left the narrow range
  drooping, moved its corner 2 % between codes and put the range ratio at 4.55 to 4.76.
- A 3 pF MIM lead capacitor across stage 2's R1, against the rising x impedance, cut the
  ripple to 0.55 dB but took CCII2's phase margin to 24 to 36 deg and the wide attenuation
  to 41.5 dB.

The ripple therefore stays at 1.51 dB at ff_hot and the row is listed as missed.

## Class-AB CCII2 stuck at 38 MHz

The first class-AB cut of CCII2 kept the old unit sizes (PMOS 48 / 2 with 64 / 1 cascodes,
now at 5 uA) and added NMOS units of 16 / 2 on gn. The follower crossed at 37.8 MHz at tt
against 35.6 MHz before. The PMOS cascode of the x device, at half its old current, put a
pole near 30 MHz at its source, and the units' 960 um2 of gate on gp outweighed Cc. The
fix keeps the unit density (12 / 1 at 5 uA is the old 48 / 2 at 10 uA), so pc2 still fits,
with a quarter of the gate, and short cascodes (L = 0.5) on the x device. Cutting Cc alone
took the phase margin from 70 to 60 deg at tt, and Rz was lengthened to put its zero near
the new crossing instead.

## Class-AB z2 without NMOS cascodes

The NMOS units first went straight onto out, as the old sinks did. Their output
conductance, 0.83 uS a unit, loaded out with about 150 kohm against RL, and the passband
gain fell by 0.44 dB at tt (-0.64 dB at code 0). The NMOS row now has cascodes on nc2,
made inside CCII2. The first nc2 reference, a 6 / 1 triode device under a cascode copy,
held the unit drains at 0.16 V, and x2's NMOS stack read 0.040 V in `headroom` at tt. A
1 / 1.5 triode device holds them near 0.3 V.

## Class-AB control PMOS without room at ss_cold

With the control PMOS at W = 40, L = 1 in its own n-well, the replica stack (unit, control,
sink) left the sink 0.059 V at ss, 1.62 V, -40 C, under the 0.1 V that the architecture
asks. At W = 100, L = 0.5 the sink had 0.19 V, but Iq read 6.1 uA at tt: the control sits at
0.71 V of Vsd against its replica's 0.36 V, and at L = 0.5 that difference moved its
current. W = 200, L = 1 leaves the sink 0.14 V at ss_cold and sets Iq to 5.6 uA at tt.

## Class-AB CCII2 distorting through its follower error

The class-AB x stage needs a curved drive at gp, since the P and N rows each carry a
strongly distorted half (HD2 near -18 dBc each at 300 mVpp). With M1 and the 45 / 0.5
mirror directly on gp, the pair's gain there was about 25, and the curve came back as
follower error: THD at 300 mVpp was -48.0 dBc (wide) at tt and -45.6 dBc at ff_hot,
against -52.0 and -48.2 before. A short x cascode beside long z2 cascodes had also given
the two rows different delays into z2 (-46.6 dBc at tt, wide). These did not help: NMOS
units 8 / 1.5 or PMOS units 20 / 1 to match the rows' gm (0.3 dB), Cc back to 1.8 pF (no
change), Iq raised by 1.25 and 1.5 (0.2 and 1.3 dB, at a cost in noise), a 90 / 1 or
90 / 2 mirror (0.8 and 0.9 dB). The fix gives CCII2's pair cascodes, as CCII1 has, with
per-unit cascodes of the same size in x2 and z2. With the 90 / 1 mirror the cascodes cost
the margin (53 deg at ss_cold), so the mirror is 45 / 1.

## Stage 2 corners moving with CCII2's speed

CCII2's lag had lifted stage 2's Q, and the banks were centred on that. The first fast
cut moved the corners down by 1.2 % (narrow) and 2.6 % (wide), to 488.1 kHz and 1931 kHz at
ff_hot_high_rc, under both limits. The final conveyor (with pair cascodes) moved them up
again, to 915.2 kHz and 3671 kHz at ss_cold_low_rc. Stage 2's banks were rescaled each
time, both capacitors of a range by the same factor, so stage 2's Q is kept. They now
read 492.9 to 905.0 kHz and 1975.6 to 3613.4 kHz, 0.6 to 0.8 % inside the limits.

## z2 PMOS stack squeezed from one end or the other

The class-AB z2 units carry less current at out's high peak than the class-A units did,
but the room of the PMOS stack (unit and cascode, from vdd to out at 1.11 V) is still
about 0.3 V, and the cascode's length decides which device gets it. With 16 / 0.5
cascodes the cascode kept 0.036 V at ff_hot_high_rc. At 16 / 1 its higher threshold left
the unit 0.023 V there, and 32 / 1 had left the unit 0.072 V at tt. At 16 / 0.6 the stack
reads 0.070 V at ff_hot_high_rc (cascode) and 0.073 V at ss_cold_low_rc (unit), against
0.085 and 0.066 V before.

## z2 PMOS stack under mismatch at ff_hot_high_rc

With 16 / 0.6 PMOS cascodes, `headroom` under 20 mismatch samples reads 0.0455 V at
ff_hot_high_rc (3 samples under 0.05 V, sigma 0.019 V on z2's PMOS stack), against 0.065 V
before, while ss_cold reads 0.071 V. out's offset is no larger than before (36 mV at
worst), so the spread comes from the short cascodes themselves, whose threshold spread
moves the room at out's high peak. This row is still open. A longer cascode gives the
cascode more room at ff_hot_high_rc but takes it from the unit at ss_cold_low_rc (16 / 1
left the unit 0.023 V), so the likely fix is a longer cascode with a larger area and a
pc2 replica redrawn for the new unit and cascode, which the bias cell does not yet hold.

With the class-AB CCII1 in the channel as well, the same `headroom` run under 20 samples
on the extracted core reads 0.0577 V at worst at ff_hot_high_rc (z2's PMOS stack, sigma
0.014 V on that stack), and 0.057 V in the sign-off run, so the row is met there. out's
offset in that run spans 2.2 to 50.9 mV. We did not redraw the cascode, so the row's
margin is about 7 mV.

## nfet_01v8_lvt of 2 to 4 um length stops ngspice at ff, 85 C

The first NMOS unit for the class-AB x stage was nfet_01v8_lvt W = 8, L = 4, nf = 2. At
ff and 85 C ngspice stopped in the model check ("Vsat at current temperature is not
positive"), from the kit's bin for 2 to 4 um of length and 7 um or more of width
(model.2 of the ff file). Every other length we tried ran at ss, tt and ff from -40 to
85 C. The units went to W = 6, L = 8, nf = 1, which lands in another bin, and the control
sink to L = 1. New nfet_01v8_lvt sizes should keep out of 2 to 4 um of length.

## Full-scale THD at code 0 and ff_hot_high_rc stays at -26 dBc with class-AB

The class-AB x stage was meant to bring the full-scale tone at code 0 from -26 to
-40 dBc at ff_hot_high_rc. It did not: -26.0 dBc narrow and -27.0 dBc wide on the
schematic core, against -26.3 and -27.0 with the class-A one (`fullscale --at code=0`).
A probe of the same run at 630 kHz shows why. The corner there is 493 kHz, so the tone is
1.28 times above it, the source needs 1.9 Vpp for 600 mVpp at out, and stage 1's b node
swings from 0.38 to 1.61 V on a 1.62 V supply (1.62 V crest in the wide range at
2.52 MHz). x follows b, so the x stage's unit and cascode run out of Vds at the crest,
and the pair's cascodes too. z1 then carries -18 dBc against -33 dBc at x. The x current
is no longer the limit: the weaker row keeps 0.35 of Iq or more at 46 uA (classab_bias),
and the gain error there fell from 1.85 to 0.92 dB (narrow) and 3.05 to 1.40 dB (wide).
Only less swing at b at this test point can close the row, which is a question for the
test level or for stage 1's impedance and not for CCII1.

## Full-scale THD in the wide range held by neither conveyor's loop gain

With both conveyors class-AB, `fullscale` on the extracted core reads -43.3 / -42.9 dBc at
ff_hot in the narrow range (codes 0 / 3) but -38.1 / -38.5 dBc in the wide one, and
-38.6 / -40.1 dBc wide at ss_cold_low_rc. As a third attempt Cc went from 7.7 to 6 pF
(55 x 55), which raised CCII1's crossing at ff_hot to 33.8 MHz and took its phase margin to
57.9 deg on the extracted core. The wide full-scale THD at ff_hot read -38.1 dBc again,
so the distortion there does not come from CCII1's follower error, and Cc went back to
7.7 pF. The attempts recorded for the full-scale rows are the class-AB x stage in CCII1,
the class-AB CCII2 with its z output, and this one. Together with the swing of stage 1's
b node at ff_hot_high_rc (above), they leave `full_scale_thd` and, at that corner,
`full_scale_gain_code0` pending with their best figures.

## One-point AC result indexed as a vector

The datasheet's run of full-scale THD against frequency sizes each tone from a one-point
AC run. It first read the gain as `v(out)[0]`, and ngspice stops there with "indexing a
scalar", since a one-point result is a scalar, so the amplitude was never set. The bench
takes `abs(v(out))` instead.

## Class-AB idle current moving 10 to 12 % for each 0.18 V of supply

The first control had Mcp and Mcn at L = 0.5 (40 / 0.5 and 20 / 0.5). In the core they
sit between gp and gn, whose difference grows from 0.22 V at ss, 1.62 V to 0.9 V at ff,
1.98 V, while their replicas in bias sit at their own Vgs. Drain-induced lowering of the
threshold then lifted Iq from 3.8 to 7.3 uA over the corners and supplies (`classab_bias`),
and at ff, 1.98 V Mcn carried only 1.7 of the 10 uA of Ib. At L = 1 (80 / 1 and 40 / 1,
same W/L) Iq stays within 4.0 to 6.3 uA, the weaker row keeps 0.35 of Iq at 46 uA instead
of 0.27, and the abp stack's room at ss, 1.62 V, -40 C falls from 0.23 to 0.18 V, still
over the 0.1 V row.

## CCII1's crossing halved by the class-AB x stage

With the class-A Cc (9.8 pF) the class-AB core's follower crossed at 25 to 37 MHz against
40 to 82 MHz before, and its phase margin rose to 72 to 82 deg. The lower crossing cost
loop gain at the tone: THD in the wide range fell from -48.1 to -48.4 dBc at worst and
from -55.3 to -49.3 dBc at ss_cold, and the wide range's ripple grew by 0.1 dB. A 6 pF Cc
(55 x 55) gave back 3 dB of THD but took the margin to 60.4 deg at ff_hot on the
schematic. Cc is now 7.7 pF (62 x 62), which keeps 66.7 deg or more at every corner.

## Planted faults and a model block left on the class-A netlists

The en2 fault patched the core instance's old 18-pin line, and the zout fault removed
class-A devices that the class-AB zout no longer holds, so neither patch applied and
both faults counted as not caught. The model's CCII2 block also still instanced bias
with its class-A ports, so every model run stopped in ngspice ("Too few parameters for
subcircuit type bias"). Both patches were made again on the class-AB netlists (the zout
fault now removes a whole push-pull unit), and the block takes bias's abp, abn and nl.

## NMOS unit simulated as one finger and drawn as two

The layout draws each NMOS unit as two 3 / 8 fingers, while the schematic unit, its two
copies in the abn replica stack and the headroom replicas were one 6 / 8 device. LVS merges
the fingers and passed, but the kit bins the two widths apart, so the drawn unit carried
0.89 (ss, -40 C) to 0.95 (ff, 85 C) of the replica's current and extracted Iq read 3.68 uA
against 4.05 uA on the schematic at ss, 1.62 V. The schematic unit and every copy of it are
now 6 / 8 with two fingers, and `classab_bias` reads 4.03 uA there.

## Datasheet run at a fifth of the corner on the old record names

The figures code reads full-scale records by code (`fullscale_c0_r0.txt` and so on) since
the full-scale rows cover codes 0 and 3, but the datasheet's run at a fifth of the corner
still wrote the 18 dB records alone under the old names, and `make datasheet` stopped at its
first corner. That bench now runs codes 0 and 3 under the same names.

## Wide-range second harmonic made in CCII2's follower error

The wide range missed the full-scale row at 0.9 of the nominal corner by up to 2 dB at
ff_hot (-38.0 / -38.4 dBc at codes 0 / 3), almost all of it second harmonic. To find
where it is made, stage 2 was run alone on scratch copies: stage 2 with bias, vcm and
vocm through 100 ohm, RL with the ADC model at out, the wide range, and node a (z1, with
its 50 fF) driven by an ideal sine current at 2.52 MHz sized from an AC run for 300 mV of
peak at out. The harmonics were read over the last 8 of 24 periods at each node and in
one x unit and one z unit of each row (`@m...[id]`). At ff_hot on the schematic CCII2:

| Node or current | Before (2 + 8 units) | Four units a row, sixteen in zout |
|---|---|---|
| out, H2 | -39.1 dBc | -46.5 dBc |
| node a, H2 | -42.9 dBc | -51.3 dBc |
| x2 - b (follower error), fundamental and H2 | 1.82 mV, -18.5 dBc | 1.22 mV, -24.1 dBc |
| gp, fundamental and H2 | 39.0 mV, -14.9 dBc | 19.6 mV, -19.3 dBc |
| one x unit, push less pull, H2 | -40.5 dBc | -49.8 dBc |
| one z unit, push less pull, H2 | -39.4 dBc | -47.5 dBc |
| x push unit current over a period | 5.06 to 10.38 uA | 5.62 to 8.15 uA |
| x pull unit current over a period | 3.82 to 11.78 uA | 4.82 to 8.98 uA |
| z2 PMOS unit room at out's crest | 0.076 V | 0.113 V |

Before the change, out's H2 in this probe was -42.2, -43.7, -39.1, -41.5 and -41.8 dBc at
tt, ss_cold, ff_hot, ss_cold_low_rc and ff_hot_high_rc. Each half of the x stage carries
an H2 of -13 to -16 dBc of its own, and only the difference is linear. gp must carry the
curve that makes the difference follow the filter's current, and what the pair cannot
supply shows as follower error, whose 0.22 mV of H2 across R1 gives the x current its
H2. The z copy then adds 1 to 2 dB: with RL cut to a tenth the z unit's H2 equals the x
unit's, so that part comes from out's swing on the z units.

The fix spreads the current over more units at the same density and Iq: four push and
four pull units in x2 and sixteen slices in zout, so the ratio stays four. Each unit then
swings half as far, the curve at gp falls by about four and the H2 of the follower error
by about 10 dB. The gate load on gp and gn doubled and took CCII2's margin at ss_cold from
58.6 to 40.6 deg (crossing 94 to 117 MHz). Compensation tried on scratch copies, ss_cold,
code 0, narrow range, with four units a row:

| Change | Margin (deg) | Crossing (MHz) | Loop gain at 2.52 MHz, wide (dB) |
|---|---|---|---|
| none (Cc 20 x 20, Rz L = 6, Cg 30 x 30) | 40.6 | 117.3 | 26.7 |
| Cc 25 x 25 / 30 x 30 | 43.7 / 44.7 | 118.3 / 120.3 | 25.6 / 24.5 |
| Cg 42 x 42 / 52 x 52 | 38.0 / 36.8 | 116.8 / 116.5 | 26.7 |
| Rz L = 4 / 3 | 43.0 / 43.6 | 111.1 / 107.9 | 26.7 |
| Cc 25 x 25 with Rz L = 2 / 4 | 52.9 / 49.4 | 96.9 / 108.9 | 25.7 / 25.6 |
| Cc 30 x 30 with Rz L = 2 / 1 | 61.5 / 61.9 | 91.1 / 82.7 | 24.5 |
| Cg 24, 18, 12 um square | 43.0, 46.5, 51.4 | 117.6, 117.5, 116.7 | 26.7 |
| Cg 5 x 5 with Rz L = 4 | 59.5 | 104.1 | 26.7 |
| no Cg, Rz L = 4 (kept) | 61.2 | 102.8 | 26.7 |
| mirror 30 / 1 | 41.2 | 118.5 | 26.7 |

A larger Cc buys margin with loop gain at the tone (Cc 30 x 30 with Rz L = 2 gave -44.8 dBc
in the probe against -46.5), while Cg only loaded gp: gn now carries twenty unit gates, and
Cg in series with them added to gp's load without keeping gn in step. Without Cg, the
crest cases that force 0.3 V / (4 RL) through x2 (10.6 uA at ss_cold) keep 51.3 deg
sourcing and 64.9 deg sinking, against 52.5 and 52.0 deg before.

Six units a row with 24 slices (Cg 5 x 5, Rz L = 4) gave -50.0 dBc in the probe, but 46.2 deg
at rest and 40.0 deg at the sourcing crest at ss_cold, and the z copy then added 4.6 dB
over the x unit's H2, so more units buy less from here. It was not taken.

In the channel (`signoff sim signoff/ikabb.toml fullscale --corner ff_hot`, 2026-12-25,
extracted CCII1 core) the wide range at 0.9 of the nominal corner went from -38.0 / -38.4
to -42.4 / -45.1 dBc at codes 0 / 3, and the new full-scale bench at 0.9 of ff_hot's own
wide corner (3.05 MHz, code 3, 600 mVpp at out) reads -45.8 dBc, against -38.8 dBc before.
That misses the -46 dBc stretch row by 0.2 dB.

## Full-scale rows at 0.9 of the nominal corner still missed at code 0

With four units a row in CCII2, `fullscale` (2026-12-25) misses -40 dBc in two places,
both at code 0 with the tone above the corner's own corner: -38.2 dBc in the wide range at
ss_cold (2.52 MHz is 1.19 times that corner, and the source is about 1.5 Vpp) and -27.9 /
-28.9 dBc at ff_hot_high_rc (1.28 times, about 2 Vpp). The wide range at code 3 reads
-45.1 dBc or better at every corner. Stage 1 is what fails there, since its b node must
swing past its rails, and no change in stage 2 moves it. The rows at the largest specified
signal (`fullscale_own`) are met at every corner.

## Stacks near the corner at ff_hot with the largest specified signal

The new `headroom_own` row reads 0.017 V at ff_hot and 0.034 V at ff_hot_high_rc against
0.05 V, on CCII1's z1 stacks at code 3 (stage 2's node a swings most near the corner):
the NMOS stack at both corners, and the PMOS stack too at ff_hot_high_rc (0.038 V). x1's
NMOS stack reads 0.030 V at ff_hot at code 1, where x follows b at 300 mVpp from the source.
The same cases read 0.017 V at ff_hot with the old CCII2, so it is not a stage 2 change.
nc comes from a replica at twice the units' idle density (`cascode_replicas` in the pending
list), which leaves these stacks least room hot. CCII2's own stacks keep 0.064 V or more
in the same runs (x2's PMOS stack at ff_hot_high_rc). The row stands pending until nc is rebuilt.

## Class-AB bias bench on the extracted core

`classab_bias` read the core's units and control devices by their schematic names
(`@m.xcore.xmo0...`), and with the drawn core in place the deck stopped at its first
`let` ("quiet_p equals what?"), so it ran only with `--schematic` and no row could hold
its figures. The bench now reads CCII1 through replicas of the PMOS unit, the NMOS unit
and the two control devices whose terminals copy the core's nets (p, q, gp, gn, abp and
abn), as `headroom` does, and CCII2 and the stacks in bias by name. The replicas read
4.024 uA at ss, 1.62 V, -40 C where the schematic core's own device reads 4.033 uA. The
enables' complements sit on vdd itself, since a source at the corner's {vdd} did not
follow the bench's supply sweep.

## Cascode replicas at twice the unit's density

pc and nc came from one cascode copy at 10 uA over one triode device (a 7 / 2 PMOS and a
2.5 / 16 nfet_01v8), and pc2 still copied the class-A CCII2 unit (48 / 2) and cascode
(64 / 1). x1's NMOS stack read 0.085 V at ff_hot_high_rc and 0.329 V at ss_cold_low_rc in
`headroom`, held by its cascode at the hot corners, while its unit kept 0.34 to 0.45 V.
Each bias is now two strings at 5 uA, a copy of the cascode over unit copies in series
(xschem/bias.py). Bias-point runs of the channel at the five corners with 1, 2, 3, 4, 6, 8,
10, 12 and 16 copies in series were set against the `headroom` figures of the old
replicas, and predicted the new figures within 6 mV at the fifth of the corner. Eight
copies for pc and nc even out CCII1's stacks (0.116 to 0.142 V for PMOS and 0.192 to
0.260 V for NMOS, against 0.092 to 0.173 and 0.085 to 0.329 V). Ten copies for pc gave the
old PMOS figures back, and 16 copies on nc left x1's NMOS cascode 0.003 V at ff_hot at rest.

## Mismatch row at ff_hot_high_rc missed after the bias cell grew

With pc2 from two strings of seven push unit copies, `headroom_mismatch` read 0.0452 V at
ff_hot_high_rc in one of 20 samples (z2's PMOS cascode, with out 32 mV off vocm), under the
0.05 V row. The old bias run the same way read 0.0574 V. The draws differ because each
sample's mismatch is drawn device by device in netlist order, and bias stands before
CCII2 and zout, so the 48 new devices gave every later device another draw: out's offsets
sample by sample share nothing between the two runs. The two distributions agree (z2's PMOS
margin 0.0827 V mean and 0.0142 V sigma before, 0.0791 and 0.0140 V after), and both sit
about 2.3 sigma over the row. At ff_hot_high_rc the cascode limits (the unit kept 0.080 V in
the failing sample), while at the other corners the unit does. pc2's strings now hold two
columns of 13 copies in parallel, half a step between six and seven in series, which gives
about 10 mV of the unit's room to the cascode. The same row then reads 0.0642 V at ff_hot_high_rc
(mean 0.0822 V, sigma 0.0103 V) and 0.0653 V at ss_cold. Six copies would have moved 18 mV
and, by the bias-point prediction, left z2's PMOS stack 0.054 V at ff_hot and
ss_cold_low_rc without mismatch.

## CCII1 ringing at the sinking crest

The `loop` crest cases and the `crest_step` bench were first run on the core as it stood
(extracted, 2026-12-24 runs of `signoff sim signoff/ikabb.toml loop` and `crest_step` at the
five corners). At code 0 every crest margin was 46.6 deg or more, but a 2 uA step into x with
x1's crest current held rang: 34.4 % against the first peak at ss_cold with the crest sunk
(9.1 to 25.4 % at the other corners), and 9.6 % at ss_cold_low_rc with it sourced. At
46 uA the margin fell to 28.8 deg sunk and 39.9 deg sourced at ss_cold, as the class-AB
review had found.

The cause is the path to gn. At rest gn follows gp through the control at 0.45 of its
swing, with a pole near 10 MHz. At the sinking crest Mcn carries 0.9 of the 10 uA of Ib
(ss_cold, schematic op), so gn moves 6.2 times as far as gp at DC but its pole falls to
about 1.4 MHz, and the NMOS row then integrates a second time beside gp's own pole. At the
sourcing crest the PMOS row's gm rises to 1.5 times its rest value, and above Rz's zero
the crossing follows that gm (65 to 79 MHz), where the long output units' gate charge
and the x node's pole cost phase.

Attempts, each on a copy of the schematic core (attempt 5 also on a copy of the extracted
one) in scratch runs of the loop and step cases at ss_cold and ss_cold_low_rc, code 0,
narrow, with THD from copies of the `thd` deck at ss_cold:

| Attempt | Change | Crest margin, sunk / sourced (deg) | Ringing, sunk / sourced (%) | Side effect |
|---|---|---|---|---|
| 1 | Cascode compensation, 0.5 to 2 pF from x to g1 | 48.5 to 40.3 / 43.4 to 31.0 | 34 to 69 / 17 to 36 | idle margin 65 to 40 deg; the x stage's own gain (1.3 to 4) is too low for the local loop |
| 2 | Miller from xo to gp (1 pF), bare or with 2 or 5 kohm, and a second one to gn | 2 to 24 / 15 to 67 | 72 to 94 / 4 to 59 | idle margin 16 to 52 deg |
| 3 | Control and Ib doubled at the same density | 36.0 / 58.4 | 42 / 3.5 | the gn path's DC gain grows with it |
| 4 | Cn, 3 to 20 pF from gn to vss, which slows the gn path below the crossing | 66 to 85 / 58 | 0.2 to 16 / 3 | THD at 560 kHz at ss_cold -42.6 dBc with 10 pF against -49.8 (schematic), since the NMOS half loses its loop gain in band |
| 5 | Cg, 1 to 6 pF from gp to gn, with Cc at 62 to 86 um and Rz at 0.5 to 1.3 um | 64 to 85 / 44 to 68 | 1 to 16 / 0.1 to 23 | each pF of Cg costs 3 to 4 deg at the sourcing crest, from the NMOS units' gate charge that Cg brings into the loop at 75 MHz; each um of Cc costs about 0.16 dB of THD at 560 kHz |

Cg leaves the THD alone (-49.9 dBc with 4 pF at Cc 62), Cc moves the sourcing crossing
only below Rz's zero, and Rz sets it above, so the first mend was attempt 5 with Cc at
74 um (about 11 pF), Rz at 0.7 um (about 220 ohm) and Cg at 45 um (about 4 pF). Rz at
0.5 um fails the poly resistor's width rule (P+ poly.1a) in Magic. That core was drawn,
and on its extraction CCII1 kept 55.0 deg at its crests and rang 7.5 % at worst, but
`fullscale` at ff_hot_high_rc read a gain error of 1.185 dB at code 0 in the wide range
against the 1 dB of `full_scale_gain_code0`, which had read 0.95 dB. There the 2.52 MHz
tone lies above the corner, the source is driven to about 2 Vpp and x1's stacks leave
saturation, and Cg drags the idle row's gate with the clipped one. On copies of the
extracted core with Cc at 74 um and Rz at 0.7 um (ff_hot_high_rc for the gain error,
ss_cold for the crest sunk):

| Cg (pF) | Gain error, code 0, wide (dB) | Margin, crest sunk (deg) | Ringing, crest sunk (%) |
|---|---|---|---|
| none | 0.896 | 46.4 | 34.0 |
| 0.5 | 0.931 | 55.6 | 24.8 |
| 0.7 | 0.946 | 58.4 | 22.2 |
| 1 | 0.970 | 61.9 | 19.0 |
| 1.5 | 1.006 | 65.9 | 15.1 |
| 2 | 1.039 | 68.4 | 12.4 |
| 3 | 1.099 | 70.9 | 8.8 |
| 4 | 1.149 | 71.9 | 6.6 |

The core before any change read 0.947 dB and 34.4 %. Doubling the control and Ib as well
(schematic core, Cg 4 pF) brought the gain error from 1.41 to 1.21 dB but the ringing from
5.0 to 9.8 %. The core now takes Cg at 0.5 pF (16 um a side), which leaves the gain error
under its old value and lifts the sinking crest's margin by about 9 deg, and the sinking
crest's ringing is left open. The results are in "CCII1 at its crests" under the
conveyor notes.

## CCII2 rings at rest and at its crests

The same step into x2 reads 4.7 to 13.5 % at rest and 3.0 to 18.7 % at the crests of x2
(10 to 14 uA) over the five corners, on the channel with the extracted core, against the
crest row's 10 %. CCII2's margin is 58.6 deg at rest and 52.0 deg at its crest at ss_cold.
The CCII2 schematic is not changed here, so `crest_ringing` stands in signoff/pending.

## CCII2 at 54 deg at a fast, cold crossing

With four units a row, CCII2's Cc at 20 x 20 um (0.81 pF) kept 60 deg or more at the five
locked corners, but `make crossings` (2026-12-25) read 54.3 deg at ff, 1.98 V, -40 C with
high RC, under the 55 deg that the phase margin row asks. There the pair's gm is highest
and the output load largest, so the crossing rose to 120 MHz. On copies of the channel at
that crossing (`signoff sim signoff/crossings/crossings.toml loop`) Rz at L = 3 or 5 read
54.7 and 52.7 deg, and Cc at 22 and 24 um 58.4 and 62.0 deg. Cc is now 22 x 22 um (0.98 pF):
`loop` at the five corners reads 65.6 deg or more at rest and 56.4 deg or more at the
crests, and full-scale THD at the largest specified signal at ff_hot moves from -46.7 to
-46.2 dBc (`signoff sim signoff/ikabb.toml fullscale_own --corner ff_hot`, schematic CCII2,
extracted core).

## Wide corner past 3640 kHz at ss, 1.62 V, -40 C with low RC

CCII2's faster class-AB crossing lifted the wide corner at this crossing of the specified
ranges to 3634.7 to 3639.5 kHz, and CCII1's larger Cc and CCII2's four units a row took it
to 3629.1 to 3634.4 kHz (`signoff sim signoff/crossings/crossings.toml ac`, 2026-12-25),
with 3641 kHz reached under mismatch before that. The narrow corner at ss_cold_low_rc read
907.8 kHz against 910. The banks had been centred between the two locked extremes, but
the top of the wide range is this crossing. Every wide segment was raised by 0.8 % and
every narrow total by 0.5 % (xschem/cbank_*.sch), which centres both ranges between
ff_hot_high_rc and this crossing: the wide corner spans 1975 to 3618 kHz under 10 mismatch
samples at the two ends, and `make crossings` records the runs in doc/crossings.md.

## P+ tap 0.075 um from the control PMOS's n-well

The p-tap strip right of the class-AB control devices ran up to 0.075 um below the n-well
of the control PMOS, against the kit's 0.13 um from a P+ tap to an n-well (difftap.11).
`signoff run` passed it, with Magic's full rules and the kit's sky130A_mr.drc, which has
no such rule; the kit's KLayout deck sky130A.lydrc, run with its front-end rules on, finds
it at (96.6, 12.0). The strip now lies 0.8 um right of the control devices, 0.175 um clear
of the well sideways, and that deck finds no P+ tap within 0.13 um of an n-well (KLayout,
2026-12-26, on build/layout/ccii1_core.gds from `make layout`).
