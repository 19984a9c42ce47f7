ikabb noise_spectrum: input-referred noise density from 1 kHz to 10 MHz at 18 dB gain, both ranges
.include ../board.inc
.include ../pins.inc
.param code=3 wide=0
.options sparse
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames

* Each noise run makes two plots, the density first, so the second range's density is noise3
* and the third run's integral is noise6.
noise v(out) vsource dec 20 1k 10meg
setplot noise1
wrdata noise_spectrum_r0.dat inoise_spectrum onoise_spectrum
alterparam wide = 1
reset
noise v(out) vsource dec 20 1k 10meg
setplot noise3
wrdata noise_spectrum_r1.dat inoise_spectrum onoise_spectrum

* ngspice's own integral over the specification's band, on a linear grid that ends at 700 kHz exactly
alterparam wide = 0
reset
noise v(out) vsource lin 1400 1k 700k 1
setplot noise6
print inoise_total > noise_integral.txt
.endc
.end
