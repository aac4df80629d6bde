kinvo amp, codes 0 and 7 (all bits 0 or 1) at both ends of the tuning range
.param vtune=0.2 ton=1n tpush=1 dpush=0 b0=0 b1=0 b2=0
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/analog_on.sp

.include $ROOT/benches/seed.sp

* threshold probe, one pair-like finger at 100 nA x W/L with its source grounded; without the
* tail's body effect it reads low, so the saturation margin built on it is pessimistic
xvth vth_probe vth_probe 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ivth 0 vth_probe dc 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* inner nets of the extracted core by their flat names (xpair/gatep becomes xpair_gatep)
save v(tankp) v(tankn) v(xdut.xcore.xpair_gatep) v(xdut.xcore.tail) v(xdut.xcore.xvar_gatep) v(vtune)
+ v(xdut.xcore.xbank_b0p) v(xdut.xcore.xbank_b0n) i(vmeas_vdda) i(vmeas_ibias) v(vth_probe)
* no frequency is judged here, so a maximum step of 9.7 ps (43 points a cycle, off the 4 ps grid)
* holds the amplitude and start-up time in about half the time of a 4 ps step
foreach vt 0.2 1.6
  foreach bit 0 1
    alterparam vtune = $vt
    alterparam b0 = $bit
    alterparam b1 = $bit
    alterparam b2 = $bit
    reset
    tran 1p 120n 0 9.7p
    let isupply = i(vmeas_vdda) + i(vmeas_ibias)
    wrdata amp_b{$bit}_v{$vt}.dat v(tankp) v(tankn) v(xdut.xcore.xpair_gatep) v(xdut.xcore.tail)
    + v(xdut.xcore.xvar_gatep) v(vtune) v(xdut.xcore.xbank_b0p) v(xdut.xcore.xbank_b0n) isupply v(vth_probe)
  end
end
.endc
.end
