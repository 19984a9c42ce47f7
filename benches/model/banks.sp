ikabb model block: complex admittance of the four range banks in both ranges
vsupply supply 0 {vdd}
vcm cm 0 1.0
vdrive drive cm dc 0 ac 1

* grounded banks, current into a
xs1c1n a1n supply 0 cbank_s1c1
xs1c1w a1w 0 0 cbank_s1c1
xs2c1n a3n supply 0 cbank_s2c1
xs2c1w a3w 0 0 cbank_s2c1
va1n drive a1n 0
va1w drive a1w 0
va3n drive a3n 0
va3w drive a3w 0

* floating banks, current into a and out of b at AC ground
xs1c2n a2n b2n supply 0 cbank_s1c2
xs1c2w a2w b2w 0 0 cbank_s1c2
xs2c2n a4n b4n supply 0 cbank_s2c2
xs2c2w a4w b4w 0 0 cbank_s2c2
va2n drive a2n 0
va2w drive a2w 0
va4n drive a4n 0
va4w drive a4w 0
vb2n b2n cm 0
vb2w b2w cm 0
vb4n b4n cm 0
vb4w b4w cm 0

* load at b alone: a and b driven together, so the capacitors between them carry nothing
xs1c2bn drive b2bn supply 0 cbank_s1c2
xs1c2bw drive b2bw 0 0 cbank_s1c2
xs2c2bn drive b4bn supply 0 cbank_s2c2
xs2c2bw drive b4bw 0 0 cbank_s2c2
vb2bn drive b2bn 0
vb2bw drive b2bw 0
vb4bn drive b4bn 0
vb4bw drive b4bw 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 10meg
wrdata banks.dat i(va1n) i(va1w) i(va3n) i(va3w) i(va2n) i(va2w) i(va4n) i(va4w) i(vb2n) i(vb2w) i(vb4n) i(vb4w) i(vb2bn) i(vb2bw) i(vb4bn) i(vb4bw)
.endc
.end
