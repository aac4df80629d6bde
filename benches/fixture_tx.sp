.include supplies.sp

* bias current and varactor bias
* The variant's tank has the higher impedance at the top of the band, so 70 uA keeps the pair's
* drain to gate under the base design's at ff_hot. VVARB 1.2 V puts VTUNE 0.9 V where the
* varactor's C-V curve is flatter, which keeps the pushing with VVARB following VDDA under
* 40 MHz/V, and keeps the varactor's gate to source and drain under the base design's.
* 500 ohm is 2.9 nV/rtHz, inside the 3.5 nV/rtHz asked of the VVARB source.
xibias vdda_bus ibias_out ibias_src current=70u
vmeas_ibias ibias_out ibias 0
* track is the part of the supply step that reaches VVARB, 0 for an ideal bias source, and
* dvarb a static offset of VVARB
.param track=0 dvarb=0
vvarb vvarb_base 0 {1.2 + dvarb}
evarb vvarb_src vvarb_base vdda_bus vdda_src {track}
vmeas_vvarb vvarb_src vvarb_in 0
rvarb vvarb_in vvarb 500

.include controls.sp

* transformer, the varactor's primary centre-tapped to VVARB
xxfmr tankp tankn vdda varp varn vvarb xfmr

* prescaler inputs
xpscp ckp qp vpsc 0 psc_in
xpscn ckn qn vpsc 0 psc_in
