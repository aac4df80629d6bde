.subckt xfmr TANKP TANKN CT VARP VARN VCT
* secondary as the coil: halves coupled at k = 0.5 make 2 nH, 3.07 ohm sets q = 10 at 2.44 ghz
ls1 TANKP losssp 0.6667n
ls2 losssn TANKN 0.6667n
ks ls1 ls2 0.5
rs1 losssp CT 1.535
rs2 CT losssn 1.535

* primary: halves coupled at k = 0.5 make 1 nH, 1.92 ohm sets q = 8 at 2.44 ghz
lp1 VARP lossvp 0.3333n
lp2 lossvn VARN 0.3333n
kp lp1 lp2 0.5
rp1 lossvp VCT 0.958
rp2 VCT lossvn 0.958

* every half of one winding couples equally to both halves of the other, which gives k = 0.7
* between the differential windings and leaves their common modes uncoupled
k11 ls1 lp1 0.5251
k12 ls1 lp2 0.5251
k21 ls2 lp1 0.5251
k22 ls2 lp2 0.5251
.ends xfmr
