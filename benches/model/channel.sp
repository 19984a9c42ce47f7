ikabb model: the channel's own ac at code 0 in both ranges, the transistor side of the agreement
.include ../board.inc
.include ../pins.inc
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames
foreach span 0 1
  alterparam wide = $span
  alterparam code = 0
  reset
  ac dec 40 1k 30meg
  wrdata channel_r{$span}.dat v(out)
end
.endc
.end
