* kinvo_var_tx: inversion-mode varactor pair across the transformer's primary
* mos junctions: ad = as = 0.29*w and pd = ps = 2*(w + 0.29*nf), fingers sharing diffusion

.subckt kinvo_var_tx VARP VARN VTUNE VSSA
xmp VTUNE VARP VTUNE VSSA sky130_fd_pr__nfet_01v8 w=1134 l=0.5 nf=454 ad=328.86 as=328.86 pd=2531.32 ps=2531.32 $ 2.7 times the base varactor for 1.4 times its range, 2.5 um fingers
xmn VTUNE VARN VTUNE VSSA sky130_fd_pr__nfet_01v8 w=1134 l=0.5 nf=454 ad=328.86 as=328.86 pd=2531.32 ps=2531.32 $ 2.7 times the base varactor for 1.4 times its range, 2.5 um fingers
.ends kinvo_var_tx
