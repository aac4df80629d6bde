.control
set num_threads=1
* ngspice runs no noise analysis with KLU, the solver that the configuration selects
option sparse
set wr_singlescale
set wr_vecnames
ac lin 1401 1.8g 3.2g
let z = v(tankp) - v(tankn)
let zdiff = mag(z)
wrdata pn_ac.dat zdiff real(z) imag(z)
noise v(tankp, tankn) iac lin 1401 1.8g 3.2g
setplot noise1
wrdata pn_noise.dat inoise_spectrum
setplot
save v(tankp) v(tankn)
tran 1p 120n 0 4p
let vdiff = v(tankp) - v(tankn)
wrdata pn_tran.dat vdiff
.endc
