kinvo pd, idle current with EN low
.param vtune=0.9 tpush=1 dpush=0 b0=0 b1=0 b2=1
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/spice/kinvo.sp
.include $ROOT/benches/fixture.sp

xdut vdda 0 vddd en clk_ref ibias vvarb vtune code0 code1 code2 tankp tankn ckp ckn ready timeout kinvo
.include $ROOT/benches/pd_runs.sp
.end
