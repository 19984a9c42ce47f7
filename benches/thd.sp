ikabb thd: 300 mVpp at one fifth of the corner, 0 dB gain, in both ranges
.include board.inc
.include pins.inc
.param ftone=140k
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 sin(1.0 0.15 {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
alterparam wide = 0
alterparam ftone = 140k
reset
tran 20n 71.43u 0 20n
wrdata thd_r0.dat v(out) v(in)
alterparam wide = 1
alterparam ftone = 560k
reset
tran 5n 17.86u 0 5n
wrdata thd_r1.dat v(out) v(in)
.endc
.end
