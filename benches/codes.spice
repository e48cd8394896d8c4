* static codes and power-down, each from a source through 1 kohm
.param bias=8 tank=4 pdon=0
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vpd pd_s 0 {vdd*pdon}
rpd pd_s pd 1k
vb3 b3_s 0 {vdd*bit(bias, 3)}
rb3 b3_s b3 1k
vb2 b2_s 0 {vdd*bit(bias, 2)}
rb2 b2_s b2 1k
vb1 b1_s 0 {vdd*bit(bias, 1)}
rb1 b1_s b1 1k
vb0 b0_s 0 {vdd*bit(bias, 0)}
rb0 b0_s b0 1k
vt2 t2_s 0 {vdd*bit(tank, 2)}
rt2 t2_s t2 1k
vt1 t1_s 0 {vdd*bit(tank, 1)}
rt1 t1_s t1 1k
vt0 t0_s 0 {vdd*bit(tank, 0)}
rt0 t0_s t0 1k
