ikabb noise: input-referred noise from 1 kHz to 700 kHz at 18 dB gain, narrow range
.include board.inc
.include pins.inc
.param code=3 wide=0
.options sparse
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
noise v(out) vsource dec 20 1k 700k 1
setplot noise2
print all > noise_all.txt
.endc
.end
