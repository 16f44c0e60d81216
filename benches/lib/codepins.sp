* GAIN CODE
* Static pins from the parameter code, through 1 kOhm, g2 the most significant bit
vg2 g2s 0 {vdd*floor(code/4)}
vg1 g1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg0 g0s 0 {vdd*(code-2*floor(code/2))}
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k
