ikabb function: start-up from a supply ramp, then a full-scale in-band tone beside a blocker at 18 dB gain
.include board.inc
.param tone=140k amplitude=37.5m blocker=3.5meg blocker_amplitude=100m ramp=10u

* supply ramp from 0 V, then the pins with 1 ns edges
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vgain1 gain1_source 0 pwl(0 0 {ramp} 0 {ramp+1n} {vdd})
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 pwl(0 0 {ramp} 0 {ramp+1n} {vdd})
rgain0 gain0_source gain0 1k
vrange range_source 0 0
rrange range_source range 1k

* tone for 600 mVpp at out, and a blocker at five times the corner
vsource source blocked dc 0 sin(0 {amplitude} {tone})
vblocker blocked 0 dc 1.0 sin(1.0 {blocker_amplitude} {blocker})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
tran 10n 100u 0 10n
wrdata function.dat v(out)
echo 140e3 37.5e-3 18.0618 > stimulus.txt
.endc
.end
