* Stage 1: transadmittance Sallen-Key biquad on CCII1 with the gain array
.subckt stage1 vdd vss in vcm z1 xo x nb nc pc pb tb narrow en1 en1_b en2 en2_b en3 en3_b abp abn nl

* filter resistors, R1 2.58 kohm, R2 2.93 kohm, R3 20.9 kohm at tt, for the low-Q pair of a 0.01 dB Chebyshev response
* Scaled to 0.8 of the first-cut impedance for input noise, so R1 + R2 is about 6.4 kohm with the 1 kohm source.
* Wide bodies, because the kit moves a poly resistor's width with the transistor corner:
* 0.69 um bodies moved the channel's corner by 3 % between ss and ff, 5.73 um ones by 0.4 %.
XR1 in a vss sky130_fd_pr__res_high_po_5p73 L=44.33
XR2 x a vss sky130_fd_pr__res_high_po_5p73 L=50.49
XR3 b vcm vss sky130_fd_pr__res_high_po_2p85 L=181.83

* range banks
XC1 a narrow vss cbank_s1c1
XC2 a b narrow vss cbank_s1c2

* conveyor with its gain array
Xcore vdd vss b x xo gp z1 nb nc pc pb tb en1 en1_b en2 en2_b en3 en3_b gn abp abn nl ccii1_core

* estimated wire loads of the routes outside the drawn core, from its x and b pins to R2, R3 and C2
Cwx x vss 10f
Cwb b vss 15f
.ends
