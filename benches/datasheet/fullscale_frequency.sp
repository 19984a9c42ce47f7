ikabb fullscale_frequency: THD of 600 mVpp at out from a fifth of the corner to 0.9 of it, codes 0 and 3, both ranges
.include ../board.inc
.include ../pins.inc
.param ftone=140k amplitude=40m
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1 sin(1.0 {amplitude} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames
echo range code share frequency amplitude > fullscale_frequency.txt

* Each tone is sized from the small-signal gain at its own frequency for 600 mVpp at out,
* as in the fullscale bench. Tones are shares of the nominal corner (700 kHz, 2.8 MHz).
* 24 periods are run at 320 steps a period and the figures code takes the last 8.
foreach span 0 1
  alterparam wide = $span
  if $span = 0
    set corner = 700e3
  else
    set corner = 2.8e6
  end
  foreach code 0 3
    alterparam code = $code
    foreach share 0.2 0.4 0.6 0.9
      let tone = $share * $corner
      set tone = $&tone
      alterparam ftone = $tone
      reset
      save out
      ac lin 1 $tone $tone
      let amplitude = 0.3/abs(v(out))
      set amplitude = $&amplitude
      alterparam amplitude = $amplitude
      reset
      save out vocm
      let step = 1/(320*$tone)
      let stop = 24/$tone
      set step = $&step
      set stop = $&stop
      tran $step $stop 0 $step
      wrdata fullscale_frequency_r{$span}_c{$code}_{$share}.dat out vocm
      echo $span $code $share $tone $amplitude >> fullscale_frequency.txt
    end
  end
end
.endc
.end
