.include supplies.sp

* bias current and varactor bias
xibias vdda_bus ibias_out ibias_src
vmeas_ibias ibias_out ibias 0
* track is the part of the supply step that reaches VVARB, 0 for an ideal bias source, and
* dvarb a static offset of VVARB
.param track=0 dvarb=0
vvarb vvarb_base 0 {1.65 + dvarb}
evarb vvarb_src vvarb_base vdda_bus vdda_src {track}
vmeas_vvarb vvarb_src vvarb_in 0
rvarb vvarb_in vvarb 1k

.include controls.sp

* coil
xcoil tankp tankn vdda coil

* prescaler inputs
xpscp ckp qp vpsc 0 psc_in
xpscn ckn qn vpsc 0 psc_in
