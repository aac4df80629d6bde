kinvo rewake, a second enable after one cut short with DET set
.param vtune=0.9 tpush=1 dpush=0 b0=0 b1=0 b2=1
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/spice/kinvo.sp
.include $ROOT/benches/fixture.sp

* first enable is cut at 200 ns with DET set and READY not yet asserted
vddd vddd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd} 200n {vdd} 200.1n 0 260n 0 260.1n {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rclk clk_src clk_ref 50
cready ready 0 10f
ctimeout timeout 0 10f
xdut vdda 0 vddd en clk_ref ibias vvarb vtune code0 code1 code2 tankp tankn ckp ckn ready timeout kinvo

.include $ROOT/benches/seed.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(en) v(ready) v(xdut.det)
* a 4 ps step stopped at 34 ns with a timestep too small on the extracted core; no frequency is
* judged here, so the step is 9.7 ps
* the run stops 10 ns after READY rises, and at 620 ns if it never does
stop when v(ready) > 0.9
stop when time > 620n
tran 1p 620n 0 9.7p
let tready = time[length(time) - 1]
if tready < 619n
  delete all
  let tend = tready + 10n
  stop when time > $&tend
  resume
end
let vdiff = v(tankp) - v(tankn)
wrdata rewake.dat vdiff v(en) v(ready) v(xdut.det)
.endc
.end
