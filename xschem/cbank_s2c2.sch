v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=narrow}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
T {floating range capacitor, Cs switched in for the narrow range} -120 -300 0 0 0.2 0.2 {}
T {c0 is the top plate (capm, via3 to metal4) and c1 the metal3 bottom plate, as Magic extracts the kit's cell} -120 -270 0 0 0.2 0.2 {}
T {Both bottom plates sit on a, so b sees only top plates and the switch drains.} -120 -240 0 0 0.2 0.2 {}
T {wide segment} -20 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=33.04 L=29.85 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=b}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a}
T {Cw 5.98 pF = 2 fF/um2 x (W + 0.15)(L + 0.15) x MF at tt} 20 50 0 0 0.2 0.2 {}
T {narrow segment} -20 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C2 model=cap_mim_m3_1 W=33.30 L=29.85 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l3 lab=plate}
C {lab_pin.sym} 0 280 0 0 {name=l4 lab=a}
T {Cs 18.07 pF, same formula, narrow total 24.04 pF} 20 300 0 0 0.2 0.2 {}
T {range switch, native NMOS, drain on b} 300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 250 0 0 {name=M1 L=0.5 W=20 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l5 lab=b}
C {lab_pin.sym} 320 280 0 1 {name=l6 lab=plate}
C {lab_pin.sym} 280 250 0 0 {name=l7 lab=narrow}
C {lab_pin.sym} 320 250 0 1 {name=l8 lab=vss}
T {Native threshold near zero, so the gate at vdd keeps 0.4 V of overdrive at 1.2 V and ss_cold, where body effect left a transmission gate of nfet_01v8_lvt and pfet_01v8 at 12.6 kohm.} 300 330 0 0 0.2 0.2 {}
T {W 20 nf 2 L 0.5: 246 ohm worst at ss, 1.62 V, 85 C from 0.8 to 1.2 V, 7.8 fF on b in the wide range, off with its gate at 0 V in the wide range} 300 355 0 0 0.2 0.2 {}
T {estimated wire loads} -20 420 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 0 470 0 0 {name=l13 lab=plate}
C {lab_pin.sym} 0 530 0 0 {name=l14 lab=vss}
T {floating-plate load, an estimate: metal4 strap and via stack to the gate, about 3 fF} 20 520 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C4 m=1 value=0.198p}
C {lab_pin.sym} 0 670 0 0 {name=l15 lab=a}
C {lab_pin.sym} 0 730 0 0 {name=l16 lab=vss}
T {bottom-plate load of both capacitors on a, an estimate: metal3 to substrate 12.37 aF/um2} 20 720 0 0 0.2 0.2 {}
T {over 1.1 x the MIM area, plus 40.99 aF/um on each array edge (Magic's typical style)} 20 745 0 0 0.2 0.2 {}
