.subckt kinvo_pair TANKP TANKN VGB TAIL VSSA
* diffusion rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

* cross-coupled pair
xm1 TANKP gatep TAIL VSSA sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=35 ad=34.8 as=34.8 pd=260.3 ps=260.3 $ 29 uA/um at 3.5 mA, one finger is the replica
xm2 TANKN gaten TAIL VSSA sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=35 ad=34.8 as=34.8 pd=260.3 ps=260.3

* gate coupling
xccp gatep TANKN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ n near 0.7 against the gate load
xccn gaten TANKP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
cbottomp TANKN VSSA 6.8f $ estimated bottom-plate load
cbottomn TANKP VSSA 6.8f $ estimated bottom-plate load

* gate bias
xrbp VGB gatep VSSA sky130_fd_pr__res_high_po w=0.35 l=14.1 $ 15 kohm settles the gate in about 7 ns
xrbn VGB gaten VSSA sky130_fd_pr__res_high_po w=0.35 l=14.1

* tail capacitor, bottom plate on vssa
xctail1 TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the source through the current pulses
xctail2 TAIL VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends kinvo_pair
