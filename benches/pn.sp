kinvo pn, phase noise estimate from .noise with the measured amplitude
.param vtune=0.9 ton=1n tpush=1 dpush=0 b0=0 b1=0 b2=1
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/analog_on.sp

* differential probe current for the small-signal runs
iac tankp tankn dc 0 ac 1
.include $ROOT/benches/seed.sp

.include $ROOT/benches/pn_runs.sp
.end
