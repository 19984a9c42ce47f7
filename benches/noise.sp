ikabb noise: input-referred noise from 1 kHz to 700 kHz at 18 dB gain, narrow range
.include board.inc
.include pins.inc
.param code=3 wide=0
.options sparse
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
* a linear grid, because a dec sweep stops at its last point under 700 kHz (631 kHz at 20 a decade)
noise v(out) vsource lin 700 1k 700k 1
setplot noise1
let lowest = real(frequency[0])
let highest = real(frequency[length(frequency)-1])
print lowest highest > noise_band.txt
setplot noise2
print all > noise_all.txt
.endc
.end
