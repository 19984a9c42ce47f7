* Stage 1: transadmittance Sallen-Key biquad on CCII1 with the gain array
.subckt stage1 vdd vss in vcm z1 xo x nb nc pc pb tb narrow en1 en1_b en2 en2_b en3 en3_b

* filter resistors, res_high_po 0.69 um: R = 483.4 ohm/um x L + 409 ohm
* Scaled to 0.8 of the first-cut impedance for input noise, so R1 + R2 = 6.4 kohm with the 1 kohm source.
XR1 in a vss sky130_fd_pr__res_high_po_5p73 L=44.33
XR2 x a vss sky130_fd_pr__res_high_po_5p73 L=50.49
XR3 b vcm vss sky130_fd_pr__res_high_po_2p85 L=218.83
* R1 2.52 kohm, R2 2.88 kohm, R3 25.6 kohm

* range banks
XC1 a narrow vss cbank_s1c1
XC2 a b narrow vss cbank_s1c2

* conveyor with its gain array
Xcore vdd vss b x xo gp z1 nb nc pc pb tb en1 en1_b en2 en2_b en3 en3_b ccii1_core

* estimated wire loads, for x (cascode drains, fb, R2), b (R3, C2, y) and gp (across the gain array)
Cwx x vss 30f
Cwb b vss 20f
Cwgp gp vss 20f
.ends
