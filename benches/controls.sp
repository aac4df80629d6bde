* tuning voltage
vtune vtune_src 0 {vtune}
vmeas_vtune vtune_src vtune_in 0
rtune vtune_in vtune 1k
ctune vtune 0 10p

* coarse code
vcode0 code0_src 0 {b0 * vdd}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {b1 * vdd}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {b2 * vdd}
rcode2 code2_src code2 1k
