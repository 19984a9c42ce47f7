ikabb core_step: current step at z of the CCII1 core for each gain code, x driven through its filter resistor
.param code=0
.param on1={min(code, 1)} on2={min(max(code - 1, 0), 1)} on3={max(code - 2, 0)}
vdd vdd 0 {vdd}

* bias from the reference current, which flows into nb as in the channel. The bias
* netlist is included here, since listing the undrawn cell in the configuration would
* hold the row to its layout.
.include ../build/netlist/bias.spice
iiref vdd iref 10u
ciref iref 0 1p
xbias vdd 0 iref nc pc tb nb2 pc2 pb abp abn nl bias

* static enables and their complements
ven1 en1 0 {on1*vdd}
ven1b en1_b 0 {(1 - on1)*vdd}
ven2 en2 0 {on2*vdd}
ven2b en2_b 0 {(1 - on2)*vdd}
ven3 en3 0 {on3*vdd}
ven3b en3_b 0 {(1 - on3)*vdd}

* x driven through stage 1's R2, y and z held at the 1.0 V common mode
vsource source 0 dc 1.0 ac 1
xr2 x source 0 sky130_fd_pr__res_high_po_5p73 L=50.49
vy y 0 1.0
vz z 0 1.0
xcore vdd 0 y x x gp z iref nc pc pb tb en1 en1_b en2 en2_b en3 en3_b gn abp abn nl ccii1_core

.control
foreach gaincode 0 1 2 3
  alterparam code = $gaincode
  reset
  ac lin 1 1k 1k
  set run{$gaincode} = $curplot
end
let step_db = 20*log10(mag({$run1}.i(vz))/mag({$run0}.i(vz)))
print step_db
let step_db = 20*log10(mag({$run2}.i(vz))/mag({$run1}.i(vz)))
print step_db
let step_db = 20*log10(mag({$run3}.i(vz))/mag({$run2}.i(vz)))
print step_db
.endc
.end
