* Range bank capacitance in both ranges

* supplies and bias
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

* load at b to ground: a and b driven together, so the capacitors between them carry nothing
xs1c2bn drive b2bn supply 0 cbank_s1c2
xs1c2bw drive b2bw 0 0 cbank_s1c2
xs2c2bn drive b4bn supply 0 cbank_s2c2
xs2c2bw drive b4bw 0 0 cbank_s2c2
vb2bn drive b2bn 0
vb2bw drive b2bw 0
vb4bn drive b4bn 0
vb4bw drive b4bw 0

.control
ac lin 1 700k 700k
let w = 2*pi*700e3
let c_s1c1_narrow_pf = imag(i(va1n))/w*1e12
let c_s1c1_wide_pf = imag(i(va1w))/w*1e12
let c_s2c1_narrow_pf = imag(i(va3n))/w*1e12
let c_s2c1_wide_pf = imag(i(va3w))/w*1e12
let c_s1c2_narrow_pf = imag(i(vb2n))/w*1e12
let c_s1c2_wide_pf = imag(i(vb2w))/w*1e12
let c_s2c2_narrow_pf = imag(i(vb4n))/w*1e12
let c_s2c2_wide_pf = imag(i(vb4w))/w*1e12
let c_s1c2_a_load_narrow_pf = imag(i(va2n) - i(vb2n))/w*1e12
let c_s1c2_a_load_wide_pf = imag(i(va2w) - i(vb2w))/w*1e12
let c_s2c2_a_load_narrow_pf = imag(i(va4n) - i(vb4n))/w*1e12
let c_s2c2_a_load_wide_pf = imag(i(va4w) - i(vb4w))/w*1e12
let c_s1c2_b_load_narrow_ff = imag(i(vb2bn))/w*1e15
let c_s1c2_b_load_wide_ff = imag(i(vb2bw))/w*1e15
let c_s2c2_b_load_narrow_ff = imag(i(vb4bn))/w*1e15
let c_s2c2_b_load_wide_ff = imag(i(vb4bw))/w*1e15
echo "c_s1c1_narrow_pf = $&c_s1c1_narrow_pf"
echo "c_s1c1_wide_pf = $&c_s1c1_wide_pf"
echo "c_s1c2_narrow_pf = $&c_s1c2_narrow_pf"
echo "c_s1c2_wide_pf = $&c_s1c2_wide_pf"
echo "c_s2c1_narrow_pf = $&c_s2c1_narrow_pf"
echo "c_s2c1_wide_pf = $&c_s2c1_wide_pf"
echo "c_s2c2_narrow_pf = $&c_s2c2_narrow_pf"
echo "c_s2c2_wide_pf = $&c_s2c2_wide_pf"
echo "c_s1c2_a_load_narrow_pf = $&c_s1c2_a_load_narrow_pf"
echo "c_s1c2_a_load_wide_pf = $&c_s1c2_a_load_wide_pf"
echo "c_s2c2_a_load_narrow_pf = $&c_s2c2_a_load_narrow_pf"
echo "c_s2c2_a_load_wide_pf = $&c_s2c2_a_load_wide_pf"
echo "c_s1c2_b_load_narrow_ff = $&c_s1c2_b_load_narrow_ff"
echo "c_s1c2_b_load_wide_ff = $&c_s1c2_b_load_wide_ff"
echo "c_s2c2_b_load_narrow_ff = $&c_s2c2_b_load_narrow_ff"
echo "c_s2c2_b_load_wide_ff = $&c_s2c2_b_load_wide_ff"
.endc
.end
