v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=narrow}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
T {grounded range capacitor, Cs switched in for the narrow range} -120 -300 0 0 0.2 0.2 {}
T {c0 is the top plate (capm, via3 to metal4) and c1 the metal3 bottom plate, as Magic extracts the kit's cell} -120 -270 0 0 0.2 0.2 {}
T {wide segment} -20 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=21.61 L=29.85 MF=14 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {Cw 18.28 pF = 2 fF/um2 x (W + 0.15)(L + 0.15) x MF at tt} 20 50 0 0 0.2 0.2 {}
T {sized net of the 0.43 pF that Cs, its bottom plate and M1 add in the wide range} 20 75 0 0 0.2 0.2 {}
T {narrow segment} -20 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C2 model=cap_mim_m3_1 W=21.80 L=29.85 MF=42 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l3 lab=a}
C {lab_pin.sym} 0 280 0 0 {name=l4 lab=bottom}
T {range switch} 280 170 0 0 0.2 0.2 {}
T {Cs 55.31 pF, same formula, narrow total 73.60 pF} 20 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M1 L=0.15 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l5 lab=bottom}
C {lab_pin.sym} 320 280 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l7 lab=narrow}
C {lab_pin.sym} 320 250 0 1 {name=l8 lab=vss}
T {W 120 nf 8: 8.1 ohm at ff_hot, Ron Cs 0.38 ns against 2.3 ns for 0.01 rad at 700 kHz} 340 300 0 0 0.2 0.2 {}
T {estimated wire load} -20 420 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C3 m=1 value=0.40p}
C {lab_pin.sym} 0 470 0 0 {name=l9 lab=bottom}
C {lab_pin.sym} 0 530 0 0 {name=l10 lab=vss}
T {bottom-plate load, an estimate and not an extraction: metal3 to substrate 12.37 aF/um2} 20 520 0 0 0.2 0.2 {}
T {over 1.1 x the MIM area, plus 40.99 aF/um on an 801 um array edge (Magic's typical style)} 20 545 0 0 0.2 0.2 {}
