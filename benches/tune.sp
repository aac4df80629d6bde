kinvo tune, eight codes at both ends of the tuning range
.param vtune=0.2 tpush=1 dpush=0 b0=0 b1=0 b2=0
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/kicked_on.sp

.include $ROOT/benches/tune_runs.sp
.end
