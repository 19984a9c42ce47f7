ikabb startup: out from the supply ramp until it settles, 18 dB gain, narrow range, no tone
.include ../board.inc
.param ramp=10u

* supply ramp from 0 V, then the gain pins with 1 ns edges, as in the function bench
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vgain1 gain1_source 0 pwl(0 0 {ramp} 0 {ramp+1n} {vdd})
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 pwl(0 0 {ramp} 0 {ramp+1n} {vdd})
rgain0 gain0_source gain0 1k
vrange range_source 0 0
rrange range_source range 1k

vsource source 0 1.0
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames
save out vocm vdd
tran 20n 200u 0 50n
wrdata startup.dat out vocm vdd
echo ramp > startup.txt
echo 10e-6 >> startup.txt
.endc
.end
