kinvo transformer core varactor path, impedance between VARP and VARN
* The varactor's gates sit at VVARB through 1 uH chokes, and a differential AC current of 1 A
* drives VARP against VARN, so the port voltage reads the path's impedance. The same devices alone,
* 370 fingers of 2.5 um a side as the extraction has them, are driven the same way, and the post
* takes their own loss off as the core's extra capacitance dilutes it (kinvo/benches.py varpath).
.param vtune=0.9
.include $ROOT/spice/ibias_src.sp

* supplies and bias, the pair unbiased and the tank nodes at VDDA through chokes
vdda vdda 0 {vdd}
xibias vdda ibias_out ibias_src current=70u
rfeed ibias_out ibias 1e12
vvarb vvarb_src 0 1.2
rvarb vvarb_src vvarb 500
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 1k
ctune vtune 0 10p
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
cvbn vbn 0 20f

xdut tankp tankn varp varn vdda 0 ibias en enb vtune 0 0 0 vbn kinvo_core_tx
lchokep tankp vdda 1u
lchoken tankn vdda 1u
lvarp varp vvarb 1u
lvarn varn vvarb 1u
idrive varn varp dc 0 ac 1

* the devices alone
xdevp vtune devp vtune 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=370
xdevn vtune devn vtune 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=370
ldevp devp vvarb 1u
ldevn devn vvarb 1u
idev devn devp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(varp) v(varn) v(devp) v(devn)
ac lin 3 2.42g 2.46g
let zcore = v(varp) - v(varn)
let zdevices = v(devp) - v(devn)
wrdata varpath.dat real(zcore) imag(zcore) real(zdevices) imag(zdevices)
.endc
.end
