kinvo transformer core tank loss and varactor path, admittance across the tank and the primary
* A differential AC current of 1 A drives TANKP against TANKN, so the tank voltage reads the
* admittance across it. For the Q cases the core stands alone, its tank nodes at VDDA and its
* varactor ports at VVARB through 1 uH chokes, and the sweep spans 2.42 to 2.46 GHz. For the
* start-up cases the transformer takes the chokes' place, so the tank's conductance holds the
* primary's and the varactor's loss, and the sweep spans 1.8 to 3.2 GHz in 40 MHz steps for the
* resonance. The part not in use is cut off by 1 Tohm, the part in use joined by 1 mohm.
* For the varactor path the same current drives VARP against VARN of the core alone instead
* (varac = 1), and the same devices alone, 370 fingers of 2.5 um a side as the extraction has
* them, are driven the same way, so the post can take their own loss off.
.param vtune=0.9 b0=0 b1=0 b2=0 biased=0 coupled=0 varac=0
.include $ROOT/spice/xfmr.sp
.include $ROOT/spice/ibias_src.sp

* supplies and bias
vdda vdda 0 {vdd}
xibias vdda ibias_out ibias_src current=70u
* the pair is unbiased with its bias source cut off
rfeed ibias_out ibias {1 + (1 - biased) * 1e12}
vvarb vvarb_src 0 1.2
rvarb vvarb_src vvarb 500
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

xdut tankp tankn varp varn vdda 0 ibias en enb vtune code0 code1 code2 vbn kinvo_core_tx
idrive tankn tankp dc 0 ac {1 - varac}
idrivevar varn varp dc 0 ac {varac}

* chokes of the core alone
lchokep tankp chokep 1u
rchokep chokep vdda {1e-3 + coupled * 1e12}
lchoken tankn choken 1u
rchoken choken vdda {1e-3 + coupled * 1e12}
lchokevp varp chokevp 1u
rchokevp chokevp vvarb {1e-3 + coupled * 1e12}
lchokevn varn chokevn 1u
rchokevn chokevn vvarb {1e-3 + coupled * 1e12}

* the transformer, secondary on the tank and primary on the varactor
xxfmr secp secn vdda primp primn vvarb xfmr
rsecp tankp secp {1e-3 + (1 - coupled) * 1e12}
rsecn tankn secn {1e-3 + (1 - coupled) * 1e12}
rprimp varp primp {1e-3 + (1 - coupled) * 1e12}
rprimn varn primn {1e-3 + (1 - coupled) * 1e12}

* the varactor's devices alone
xdevp vtune devp vtune 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=370
xdevn vtune devn vtune 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=370
ldevp devp vvarb 1u
ldevn devn vvarb 1u
idev devn devp dc 0 ac {varac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(varp) v(varn) v(devp) v(devn)

* Q at 2.44 GHz, codes 0 and 7 at VTUNE 0.9 V, the core alone
alterparam vtune = 0.9
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam biased = 0
alterparam coupled = 0
reset
ac lin 3 2.42g 2.46g
let zcore = v(tankp) - v(tankn)
wrdata tanklosstx_c0_v0.9_off.dat real(zcore) imag(zcore)

* the varactor path at code 0 and VTUNE 0.9 V, the core alone
alterparam varac = 1
reset
ac lin 3 2.42g 2.46g
let zcore = v(varp) - v(varn)
let zdevices = v(devp) - v(devn)
wrdata varpath.dat real(zcore) imag(zcore) real(zdevices) imag(zdevices)
alterparam varac = 0

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
ac lin 3 2.42g 2.46g
let zcore = v(tankp) - v(tankn)
wrdata tanklosstx_c7_v0.9_off.dat real(zcore) imag(zcore)

* start-up at code 7, 0.2 V and code 0, 1.6 V with the transformer
alterparam vtune = 0.2
alterparam coupled = 1
reset
ac lin 36 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tanklosstx_c7_v0.2_off_xfmr.dat real(zcore) imag(zcore)

alterparam biased = 1
reset
ac lin 36 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tanklosstx_c7_v0.2_on_xfmr.dat real(zcore) imag(zcore)

alterparam vtune = 1.6
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
reset
ac lin 36 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tanklosstx_c0_v1.6_on_xfmr.dat real(zcore) imag(zcore)

alterparam biased = 0
reset
ac lin 36 1.8g 3.2g
let zcore = v(tankp) - v(tankn)
wrdata tanklosstx_c0_v1.6_off_xfmr.dat real(zcore) imag(zcore)
.endc
.end
