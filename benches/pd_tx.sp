kinvo pd of the transformer variant, idle current with EN low
.param vtune=0.9 tpush=1 dpush=0 b0=0 b1=0 b2=1
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog_tx.sp
.include $ROOT/spice/kinvo_tx.sp
.include $ROOT/benches/fixture_tx.sp

xdut vdda 0 vddd en clk_ref ibias vtune code0 code1 code2 tankp tankn varp varn ckp ckn ready timeout kinvo_tx
.include $ROOT/benches/pd_runs.sp
.end
