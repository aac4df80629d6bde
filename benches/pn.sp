kinvo pn, phase noise estimate from .noise with the measured amplitude
.param vtune=0.9 ton=1n tpush=1 dpush=0 b0=0 b1=0 b2=1
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/analog_on.sp

* differential probe current for the small-signal runs
iac tankp tankn dc 0 ac 1
.include $ROOT/benches/seed.sp

.control
set num_threads=1
* ngspice runs no noise analysis with KLU, the solver that the configuration selects
option sparse
set wr_singlescale
set wr_vecnames
ac lin 1401 1.8g 3.2g
let zdiff = mag(v(tankp) - v(tankn))
wrdata pn_ac.dat zdiff
noise v(tankp, tankn) iac lin 1401 1.8g 3.2g
setplot noise1
wrdata pn_noise.dat inoise_spectrum
setplot
save v(tankp) v(tankn)
tran 1p 120n 0 4p
let vdiff = v(tankp) - v(tankn)
wrdata pn_tran.dat vdiff
.endc
.end
