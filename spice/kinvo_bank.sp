* kinvo_bank: fixed centring caps and 3-bit switched mim bank
* mos junctions: ad = as = 0.29*w and pd = ps = 2*(w + 0.29*nf), fingers sharing diffusion
* bank mims are 11.43 um squares (0.268 pf), repeated per bit so every step keeps the same edge ratio

.subckt kinvo_bank TANKP TANKN CODE0 CODE1 CODE2 EN ENB VDDA VSSA

* fixed centring cap
* floating across the tank, so no tank current returns through vssa; the two halves are
* antiparallel, so both nodes carry one top and one bottom plate
xf1 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45 $ half of 0.86 pf across the tank, sized so ss_cold and ss_hot keep equal margins to the band edges
xf2 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45 $ the antiparallel half

* code drivers
xna0 CODE0 EN VSSA VSSA VDDA VDDA onb0 sky130_fd_sc_hd__nand2_1
xna1 CODE1 EN VSSA VSSA VDDA VDDA onb1 sky130_fd_sc_hd__nand2_1
xna2 CODE2 EN VSSA VSSA VDDA VDDA onb2 sky130_fd_sc_hd__nand2_1
xin0 onb0 VSSA VSSA VDDA VDDA on0 sky130_fd_sc_hd__inv_2
xin1 onb1 VSSA VSSA VDDA VDDA on1 sky130_fd_sc_hd__inv_2
xin2 onb2 VSSA VSSA VDDA VDDA on2 sky130_fd_sc_hd__inv_4
xor0 CODE0 ENB VSSA VSSA VDDA VDDA offb0 sky130_fd_sc_hd__or2_1
xor1 CODE1 ENB VSSA VSSA VDDA VDDA offb1 sky130_fd_sc_hd__or2_1
xor2 CODE2 ENB VSSA VSSA VDDA VDDA offb2 sky130_fd_sc_hd__or2_1

* off-plate bias dividers
* each divider runs only while its bit is off and the bank is enabled, and holds vdda/2
* the plates must reach their bias before the swing grows at enable, or the tank pulls them below
* ground and forward-biases the off switches, so the dividers are stiff (about 17 ns with the plate resistors)
* headers use l=0.35 because l=0.15 pfets leak about 50 na/um when off at ff and 85 c
xh0 top0 offb0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ about 1% of the divider
xh1 top1 offb1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ twice xh0
xh2 top2 offb2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ four times xh0
xrt0 top0 bias0 VSSA sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 45 ua per off unit
xrb0 bias0 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xrt0
xrt1 top1 bias1 VSSA sky130_fd_pr__res_high_po w=0.35 l=10 $ half of bit 0, two units
xrb1 bias1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=10 $ matches xrt1
xrt2 top2 bias2 VSSA sky130_fd_pr__res_high_po w=0.35 l=5 $ quarter of bit 0, four units
xrb2 bias2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=5 $ matches xrt2

* bit 0, one unit
xc0p TANKP b0p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc0n TANKN b0n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xs0 b0p on0 b0n VSSA sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7 $ wide enough for a tank q above 50 with the drawn wiring; off, the unit keeps 0.09 pf
xg0p b0p on0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ holds the plate at ground, a fifth of xs0
xg0n b0n on0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ holds the plate at ground, a fifth of xs0
xr0p bias0 b0p VSSA sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm, costs little q when off
xr0n bias0 b0n VSSA sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm, costs little q when off

* bit 1, two units
xc1p1 TANKP b1p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc1p2 TANKP b1p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc1n1 TANKN b1n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc1n2 TANKN b1n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xs1 b1p on1 b1n VSSA sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=617.4 ps=617.4 $ twice xs0
xg1p b1p on1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ twice xg0p
xg1n b1n on1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ twice xg0n
xr1p bias1 b1p VSSA sky130_fd_pr__res_high_po w=0.35 l=15 $ half of xr0p
xr1n bias1 b1n VSSA sky130_fd_pr__res_high_po w=0.35 l=15 $ half of xr0n

* bit 2, four units
xc2p1 TANKP b2p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2p2 TANKP b2p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2p3 TANKP b2p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2p4 TANKP b2p sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2n1 TANKN b2n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2n2 TANKN b2n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2n3 TANKN b2n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xc2n4 TANKN b2n sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ unit mim
xs2 b2p on2 b2n VSSA sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8 $ four times xs0
xg2p b2p on2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ four times xg0p
xg2n b2n on2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ four times xg0n
xr2p bias2 b2p VSSA sky130_fd_pr__res_high_po w=0.35 l=7.5 $ quarter of xr0p
xr2n bias2 b2n VSSA sky130_fd_pr__res_high_po w=0.35 l=7.5 $ quarter of xr0n

.ends kinvo_bank
