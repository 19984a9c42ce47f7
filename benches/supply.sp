ikabb supply: idle supply current at 18 dB gain, wide range, from a transient
.include board.inc
.include pins.inc
.param code=3 wide=1
vdd vdd 0 {vdd}
vsource source 0 1.0
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
tran 10n 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
let idd_ma = -idd_avg*1e3
print idd_ma
.endc
.end
