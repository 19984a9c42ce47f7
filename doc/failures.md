# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
the schematic at tt unless a corner is named, from `signoff sim` and `signoff run` of
signoff/ikabb.toml on 2026-12-24.

## Input noise of 102 uV at 18 dB

The first cut read 102 uVrms against 60 uV. The x1 sink units (nfet_01v8 W = 2, L = 2)
were the largest source, and most of it was flicker noise, which the sinks copy into z1
like signal. Flicker current noise falls as 1/L^2 at a fixed current, so the NMOS unit went
to L = 8 and then L = 16 (64, then 57.5 uV), and stage 1 was scaled to 0.8 of the planned
impedance (R1 + R2 = 6.4 kohm, C1 = 95 pF), which lowers both the resistor noise and the
input-referred share of every noise current. Now 49.7 uV at 27 C and 56.2 uV at 85 C.

## No headroom with pfet_01v8 loads

pfet_01v8 needs 1.3 V of Vsg at 10 uA in a W = 4, L = 1 device at ss, -40 C, which puts
the pair's drains below its tail node at a 1.0 V common mode. The mirror loads, the output
units and their copies moved to pfet_01v8_lvt (0.92 V there).

## Phase margin of 44 deg at ss_cold in CCII1

With Cc alone on gp, the x node and mirror poles sat near the unity crossing. A nulling
resistor in series with Cc (res_high_po_1p41, L = 0.8, about 450 ohm) puts a zero there.
The margin is now 76.9 deg or more at every corner.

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

The row stays on the pending list. The next step is more x1 bias against the signal
current, which costs input noise, so it needs the noise budget reopened with it.

## Gain steps of 7.2 dB hot at 1.62 V

The crossing runs found the channel broken at ff and ss, 85 C, 1.62 V: gain steps up to
7.2 dB and a corner that moves with the gain code. The PMOS cascodes lose saturation
there. Raising their bias fixes it but costs 3 dB of THD at tt, so the setting was kept
and the case is listed (doc/crossings.md).

## Noise shares that missed the resistors

The first share report left out 28 uV of the 49.7 uV total, because the filter that drops
a MOS's own noise components (its body resistances rbdb, rbpb and so on) also dropped the
poly resistors' rbody. It now drops only the components under a MOS device's total, and a
share_unlisted_uv figure shows what the groups leave out (0.0002 uV at tt).

## Loop bench file names

ngspice control variables take in dots and dashes, so `$conveyor.r` read as one unknown
variable and the loop bench wrote no data. The deck now writes `{$conveyor}`.
