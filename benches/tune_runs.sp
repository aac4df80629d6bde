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
        tran 1p 30n 0 4p
        let vdiff = v(tankp) - v(tankn)
        wrdata tune_v{$vt}_c{$b2v}{$b1v}{$b0v}.dat vdiff
      end
    end
  end
end
.endc
