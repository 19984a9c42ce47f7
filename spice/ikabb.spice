* ikabb channel: bias, control, two filter stages and the ADC-side load
.subckt channel vdd vss in vcm vocm out iref gain1 gain0 range xo1 x1 xo2 x2

Xbias vdd vss iref nc pc tb nb2 pc2 pb abp abn nl bias
Xctrl vdd vss gain1 gain0 range en1 en1_b en2 en2_b en3 en3_b narrow ctrl

Xs1 vdd vss in vcm z1 xo1 x1 iref nc pc pb tb narrow en1 en1_b en2 en2_b en3 en3_b abp abn nl stage1
Xs2 vdd vss z1 vcm out xo2 x2 nb2 pc2 tb narrow stage2

* output load, 6.36 kohm to vocm: close to stage 1's R1 + R2 with the source, so about 0 dB at code 0
XRL out vocm vss sky130_fd_pr__res_high_po_2p85 L=54.59

* estimated wire loads: z1 runs from the gain array to stage 2, out to the pin
Cwz1 z1 vss 50f
Cwout out vss 50f
.ends

* The conveyor outputs xo join x here. The loop bench instantiates channel itself, with its probe between them.
.subckt ikabb vdd vss in vcm vocm out iref gain1 gain0 range
Xch vdd vss in vcm vocm out iref gain1 gain0 range x1 x1 x2 x2 channel
.ends
