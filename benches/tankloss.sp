kinvo tank loss, admittance of the core across the tank with no coil
* The tank nodes sit at VDDA through 1 uH chokes, and a differential AC current of 1 A drives
* TANKP against TANKN, so the tank voltage reads the core's impedance. The coil is driven on its
* own, so the post finds each case's resonance with it.
.param vtune=0.9 b0=0 b1=0 b2=0 biased=0
.include $ROOT/spice/coil.sp
.include $ROOT/spice/ibias_src.sp

* supplies and bias
vdda vdda 0 {vdd}
xibias vdda ibias_out ibias_src
* the pair is unbiased with its bias source cut off
rfeed ibias_out ibias {1 + (1 - biased) * 1e12}
vvarb vvarb_src 0 1.65
rvarb vvarb_src vvarb 1k
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 1k
ctune vtune 0 10p

* enabled, with a static code
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
vcode0 code0_src 0 {b0 * vdd}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {b1 * vdd}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {b2 * vdd}
rcode2 code2_src code2 1k
cvbn vbn 0 20f

xdut tankp tankn vdda 0 ibias en enb vtune vvarb code0 code1 code2 vbn kinvo_core
lchokep tankp vdda 1u
lchoken tankn vdda 1u
idrive tankn tankp dc 0 ac 1

* the coil alone
xcoil coilp coiln vdda coil
icoil coiln coilp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(coilp) v(coiln)

* Q at 2.44 GHz, codes 0 and 7 at VTUNE 0.9 V; start-up at code 7, 0.2 V and code 0, 1.6 V
alterparam vtune = 0.9
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam biased = 0
reset
ac lin 141 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
let zcoil = v(coilp) - v(coiln)
wrdata tankloss_coil.dat real(zcoil) imag(zcoil)
wrdata tankloss_c0_v0.9_off.dat real(zcore) imag(zcore)

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
ac lin 141 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tankloss_c7_v0.9_off.dat real(zcore) imag(zcore)

alterparam vtune = 0.2
reset
ac lin 141 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tankloss_c7_v0.2_off.dat real(zcore) imag(zcore)

alterparam biased = 1
reset
ac lin 141 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tankloss_c7_v0.2_on.dat real(zcore) imag(zcore)

alterparam vtune = 1.6
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
reset
ac lin 141 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tankloss_c0_v1.6_on.dat real(zcore) imag(zcore)

alterparam biased = 0
reset
ac lin 141 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tankloss_c0_v1.6_off.dat real(zcore) imag(zcore)
.endc
.end
