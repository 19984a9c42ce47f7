* Stage 2: current-mode lowpass biquad on CCII2, equal capacitors
.subckt stage2 vdd vss a vcm z2 xo x nb2 pc2 tb narrow

* filter resistors, R1 2.95 kohm, R2 35.1 kohm at tt, Q = sqrt(R2/R1)/2 = 1.72
* R2 stays 1.41 um wide, since its substrate capacitance lands on b, which must stay small.
XR1 a x vss sky130_fd_pr__res_high_po_5p73 L=50.82
XR2 b vcm vss sky130_fd_pr__res_high_po_1p41 L=151.49

* range banks
XC1 a narrow vss cbank_s2c1
XC2 a b narrow vss cbank_s2c2

* conveyor and its z output, four copies of the x device (four units a row, sixteen in zout)
Xconv vdd vss b x xo gp gn nc2 nb2 pc2 tb ccii2
Xz vdd vss gp gn pc2 nc2 z2 zout

* estimated wire loads, with b kept short because it may carry 30 fF at most besides C2.
* gp and gn each run along twenty unit gates.
Cwx x vss 30f
Cwb b vss 10f
Cwgp gp vss 40f
Cwgn gn vss 40f
.ends
