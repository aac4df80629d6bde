* tank amplitude detector with clocked comparator
* junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt kinvo_det TANKP TANKN CLK CLKEN VBN DET VDDA VSSA

* rectifying followers
xfp VDDA TANKP rectified VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 fF on the tank, long for matching
xfn VDDA TANKN rectified VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 fF on the tank, long for matching
xhold rectified VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, droop near 2 mV per reference cycle

* threshold offset, the sink current across a resistor lowers the rectified level
xoffset rectified level VSSA sky130_fd_pr__res_high_po w=0.69 l=27 $ about 12.7 kohm, 0.13 V at 10 uA
xlevel level VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters ripple, matches the reference side
xsink level VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the tail diode, 10 uA

* replica at the dc level
xrp VDDA VDDA reference VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as one follower
xrn VDDA VDDA reference VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as one follower
xreference reference VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same kickback load as the level side
xsinkr reference VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the tail diode, 10 uA

* Clock. CLK arrives gated by a kit clock gate in the digital wrapper, in whole pulses. It is
* not gated again with CLKEN here, because CLKEN falls just after the edge of READY and would
* cut that last pulse into a runt.
xgp1 clockb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xgn1 clockb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xcp clock clockb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long, off in power-down and leaky at ff, 85 C
xcn clock clockb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the comparator tail and precharge

* strongarm comparator
xtail tail clock VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long, the short device leaked 0.4 uA at ff, 85 C
xip sidep level tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 um2 for a few mV offset
xin siden reference tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 um2 for a few mV offset
xlnp outn outp sidep VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xlnn outp outn siden VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xlpp outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xlpn outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xrop outp clock VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
xron outn clock VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
xrsp sidep clock VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
xrsn siden clock VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset

* decisions, high for one half cycle
xsp set outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage, equal load on both outputs
xsn set outn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal load on both latch outputs
xcp2 clear outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage, equal load on both outputs
xcn2 clear outp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal load on both latch outputs
xep enableb CLKEN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xen enableb CLKEN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* reset-dominant latch, state = nor(clear, enableb, hold), hold = nor(set, state)
xq1 qa clear VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xq2 qb enableb qa VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xq3 state hold qb VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xq4 state clear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq5 state enableb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xq6 state hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xh1 ha set VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xh2 hold state ha VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xh3 hold set VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xh4 hold state VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* output driver
xop1 stateb state VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ isolates the latch
xon1 stateb state VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ isolates the latch
xop2 DET stateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long against leakage, DET is low in power-down
xon2 DET stateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the wire to the sequencer
cwire DET VSSA 20f $ wire-load estimate to the sequencer

.ends kinvo_det
