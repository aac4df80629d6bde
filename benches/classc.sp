kinvo classc, amplitude with and without the tail capacitor at equal tail current
.param vtune=0.9 ton=1n tpush=1 dpush=0 b0=0 b1=0 b2=1
.include $ROOT/spice/ibias_src.sp
.include $ROOT/spice/kinvo_core.sp
.include $ROOT/spice/kinvo_analog.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/analog_on.sp

.include $ROOT/benches/seed.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) i(vmeas_vdda)
tran 1p 120n 0 4p
let vdiff = v(tankp) - v(tankn)
wrdata classc_with.dat vdiff i(vmeas_vdda)

* the class-B reference is the same core with both tail capacitors cut to 1 aF
alter @c.xdut.xcore.xpair.xctail1.c1[capacitance] = 1e-18
alter @c.xdut.xcore.xpair.xctail2.c1[capacitance] = 1e-18
tran 1p 120n 0 4p
let vdiff = v(tankp) - v(tankn)
wrdata classc_without.dat vdiff i(vmeas_vdda)
.endc
.end
