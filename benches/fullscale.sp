ikabb fullscale: 600 mVpp at out at 0.9 of the corner, codes 0 and 3, against the small-signal gain
.include board.inc
.include pins.inc
.param code=3 ftone=630k amplitude=40m
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1 sin(1.0 {amplitude} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames

* The tone is sized from the small-signal gain at its own frequency, so that out swings
* 600 mVpp at every corner and code, however far the corner has moved. Each record keeps
* 24 periods, of which the figures take the last 8.
foreach gaincode 0 3
  alterparam code = $gaincode

  * narrow: 630 kHz
  alterparam wide = 0
  alterparam ftone = 630k
  reset
  save out vocm
  ac lin 5 610k 650k
  wrdata fullscale_ac_c{$gaincode}_r0.dat v(out)
  let amplitude = 0.3/abs(v(out)[2])
  set amplitude = $&amplitude
  alterparam amplitude = $amplitude
  reset
  save out vocm
  tran 5n 38.1u 0 5n
  wrdata fullscale_c{$gaincode}_r0.dat out vocm
  echo frequency amplitude > fullscale_c{$gaincode}_r0.txt
  echo 630e3 $amplitude >> fullscale_c{$gaincode}_r0.txt

  * wide: 2.52 MHz
  alterparam wide = 1
  alterparam ftone = 2.52meg
  reset
  save out vocm
  ac lin 5 2.44meg 2.6meg
  wrdata fullscale_ac_c{$gaincode}_r1.dat v(out)
  let amplitude = 0.3/abs(v(out)[2])
  set amplitude = $&amplitude
  alterparam amplitude = $amplitude
  reset
  save out vocm
  tran 1.25n 9.53u 0 1.25n
  wrdata fullscale_c{$gaincode}_r1.dat out vocm
  echo frequency amplitude > fullscale_c{$gaincode}_r1.txt
  echo 2.52e6 $amplitude >> fullscale_c{$gaincode}_r1.txt
end
.endc
.end
