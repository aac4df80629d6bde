.include supplies.sp

* bias current and varactor bias
* The variant's tank has the higher impedance, so 85 uA gives about the base design's swing and
* stress, and VVARB 0.3 V lower keeps the varactor's gate to source and drain under the base
* design's. 500 ohm is 2.9 nV/rtHz, inside the 3.5 nV/rtHz asked of the VVARB source.
xibias vdda_bus ibias_out ibias_src current=85u
vmeas_ibias ibias_out ibias 0
* track is the part of the supply step that reaches VVARB, 0 for an ideal bias source, and
* dvarb a static offset of VVARB
.param track=0 dvarb=0
vvarb vvarb_base 0 {1.35 + dvarb}
evarb vvarb_src vvarb_base vdda_bus vdda_src {track}
vmeas_vvarb vvarb_src vvarb_in 0
rvarb vvarb_in vvarb 500

.include controls.sp

* transformer, the varactor's primary centre-tapped to VVARB
xxfmr tankp tankn vdda varp varn vvarb xfmr

* prescaler inputs
xpscp ckp qp vpsc 0 psc_in
xpscn ckn qn vpsc 0 psc_in
