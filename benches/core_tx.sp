kinvo transformer core, oscillation with the lumped transformer at the bottom of the band
.param vtune=0.2 ton=1n tpush=1 dpush=0 b0=1 b1=1 b2=1
.include $ROOT/spice/xfmr.sp
.include $ROOT/spice/psc_in.sp
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_det.sp
.include $ROOT/spice/kinvo_buf.sp
.include $ROOT/spice/kinvo_analog_tx.sp
.include $ROOT/benches/fixture_tx.sp
.include $ROOT/benches/analog_on_tx.sp

.include $ROOT/benches/seed.sp

.control
set num_threads=1
save v(tankp) v(tankn)
tran 1p 120n 0 4p

* code 7 at VTUNE 0.2 V has the lowest frequency and so the least tank resistance
let vdiff = v(tankp) - v(tankn)
let vtop = -1
let vbottom = 99
let z1 = -1
let z2 = -1
meas tran vtop max v(tankp) from=100n to=120n
meas tran vbottom min v(tankp) from=100n to=120n
meas tran z1 when vdiff=0 rise=1 td=100n
meas tran z2 when vdiff=0 rise=33 td=100n
let amp = (vtop - vbottom) / 2
let freq = 32 / (z2 - z1) / 1e6
if (vtop > 0) & (vbottom < 98)
  echo "amp_v = $&amp"
else
  echo "amp_v = failed"
end
if z2 > z1
  echo "freq_mhz = $&freq"
else
  echo "freq_mhz = failed"
end
.endc
.end
