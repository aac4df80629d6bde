* kinvo_var: inversion-mode varactor pair
* mos junctions: ad = as = 0.29*w and pd = ps = 2*(w + 0.29*nf), fingers sharing diffusion

.subckt kinvo_var TANKP TANKN VTUNE VVARB VSSA

* coupling caps
* the top plate faces the gate to keep substrate noise off the high-impedance bias node
xcp gatep TANKP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, sets the tuning ratio with the varactor
xcn gaten TANKN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, sets the tuning ratio with the varactor

* gate bias
xrp VVARB gatep VSSA sky130_fd_pr__res_high_po w=0.69 l=8 $ 4.3 kohm, 13 ns against the gate node and still light on the tank
xrn VVARB gaten VSSA sky130_fd_pr__res_high_po w=0.69 l=8 $ 4.3 kohm, 13 ns against the gate node and still light on the tank

* varactors
xmp VTUNE gatep VTUNE VSSA sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=168 ad=121.8 as=121.8 pd=937.44 ps=937.44 $ 0.71 pf per side at 0.9 v, l=0.5 keeps the channel loss low, 2.5 um fingers the gate loss
xmn VTUNE gaten VTUNE VSSA sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=168 ad=121.8 as=121.8 pd=937.44 ps=937.44 $ 0.71 pf per side at 0.9 v, l=0.5 keeps the channel loss low, 2.5 um fingers the gate loss


.ends kinvo_var
