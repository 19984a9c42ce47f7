* Gain and range decode in sky130_fd_sc_hd cells; rtl/ctrl.sv is the same logic
.subckt ctrl vdd vss gain1 gain0 range en1 en1_b en2 en2_b en3 en3_b narrow

* en1 = gain1 | gain0
Xen1b gain1 gain0 vss vss vdd vdd en1_b sky130_fd_sc_hd__nor2_2
Xen1 en1_b vss vss vdd vdd en1 sky130_fd_sc_hd__inv_2

* en2 = gain1
Xen2b gain1 vss vss vdd vdd en2_b sky130_fd_sc_hd__inv_2
Xen2 en2_b vss vss vdd vdd en2 sky130_fd_sc_hd__inv_2

* en3 = gain1 & gain0
Xen3b gain1 gain0 vss vss vdd vdd en3_b sky130_fd_sc_hd__nand2_2
Xen3 en3_b vss vss vdd vdd en3 sky130_fd_sc_hd__inv_2

* narrow = !range, drives the bank switches
Xnarrow range vss vss vdd vdd narrow sky130_fd_sc_hd__inv_4
.ends
