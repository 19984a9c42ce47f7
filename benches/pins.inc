* static gain and range pins through 1 kohm
.param code=0 wide=0
.param code1={floor(code/2)} code0={code-2*floor(code/2)}
vgain1 gain1_source 0 {code1*vdd}
rgain1 gain1_source gain1 1k
vgain0 gain0_source 0 {code0*vdd}
rgain0 gain0_source gain0 1k
vrange range_source 0 {wide*vdd}
rrange range_source range 1k
