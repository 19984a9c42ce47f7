ikabb fullscale_fifth: 600 mVpp at out at one fifth of the corner, codes 0 and 3
.include ../board.inc
.include ../pins.inc
.param code=3 ftone=140k amplitude=40m
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1 sin(1.0 {amplitude} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames

* Same records and names as the fullscale bench, at 140 kHz and 560 kHz, so its figures
* code reads them. The tone is sized from the small-signal gain for 600 mVpp at out.
foreach gaincode 0 3
  alterparam code = $gaincode

  * narrow: 140 kHz, 24 periods, the last 8 taken
  alterparam wide = 0
  alterparam ftone = 140k
  reset
  save out vocm
  ac lin 5 130k 150k
  wrdata fullscale_ac_c{$gaincode}_r0.dat v(out)
  let amplitude = 0.3/abs(v(out)[2])
  set amplitude = $&amplitude
  alterparam amplitude = $amplitude
  reset
  save out vocm
  tran 20n 171.43u 0 20n
  wrdata fullscale_c{$gaincode}_r0.dat out vocm
  echo frequency amplitude > fullscale_c{$gaincode}_r0.txt
  echo 140e3 $amplitude >> fullscale_c{$gaincode}_r0.txt

  * wide: 560 kHz, 24 periods, the last 8 taken
  alterparam wide = 1
  alterparam ftone = 560k
  reset
  save out vocm
  ac lin 5 520k 600k
  wrdata fullscale_ac_c{$gaincode}_r1.dat v(out)
  let amplitude = 0.3/abs(v(out)[2])
  set amplitude = $&amplitude
  alterparam amplitude = $amplitude
  reset
  save out vocm
  tran 5n 42.86u 0 5n
  wrdata fullscale_c{$gaincode}_r1.dat out vocm
  echo frequency amplitude > fullscale_c{$gaincode}_r1.txt
  echo 560e3 $amplitude >> fullscale_c{$gaincode}_r1.txt
end
.endc
.end
