.subckt kinvo_pair TANKP TANKN VGB TAIL VSSA
* diffusion rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

* cross-coupled pair
xm1 TANKP gatep TAIL VSSA sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=36 ad=34.8 as=34.8 pd=260.88 ps=260.88 $ 29 uA/um at 3.5 mA, two rows of A A B B fingers, common-centroid, two fingers are the replica
xm2 TANKN gaten TAIL VSSA sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=36 ad=34.8 as=34.8 pd=260.88 ps=260.88

* dummy gates closing both ends of the two rows
xdummy1 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 nf=1 ad=0.967 as=0.967 pd=7.246 ps=7.246
xdummy2 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 nf=1 ad=0.967 as=0.967 pd=7.246 ps=7.246
xdummy3 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 nf=1 ad=0.967 as=0.967 pd=7.246 ps=7.246
xdummy4 TAIL VSSA TAIL VSSA sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 nf=1 ad=0.967 as=0.967 pd=7.246 ps=7.246

* gate coupling
xccp gatep TANKN sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ n near 0.74, the wider gate swing narrows the conduction angle
xccn gaten TANKP sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* gate bias
xrbp VGB gatep VSSA sky130_fd_pr__res_high_po w=0.35 l=4.7 $ 5 kohm, the gates must be up before the tail current arrives
xrbn VGB gaten VSSA sky130_fd_pr__res_high_po w=0.35 l=4.7

* tail capacitor, bottom plate on vssa
xctail1 TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 7 pf in all, about 5 ohm at twice the tank frequency
xctail2 TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=42 l=42
.ends kinvo_pair
