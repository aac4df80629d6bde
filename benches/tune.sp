kinvo tune, eight codes at both ends of the tuning range
.param vtune=0.2 tpush=1 dpush=0 b0=0 b1=0 b2=0
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/kicked_on.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)
foreach vt 0.2 1.6
  foreach b2v 0 1
    foreach b1v 0 1
      foreach b0v 0 1
        alterparam vtune = $vt
        alterparam b0 = $b0v
        alterparam b1 = $b1v
        alterparam b2 = $b2v
        reset
        tran 1p 40n 0 4p
        let vdiff = v(tankp) - v(tankn)
        wrdata tune_v{$vt}_c{$b2v}{$b1v}{$b0v}.dat vdiff
      end
    end
  end
end
.endc
.end
