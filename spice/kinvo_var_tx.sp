* kinvo_var_tx: inversion-mode varactor pair across the transformer's primary
* mos junctions: ad = as = 0.29*w and pd = ps = 2*(w + 0.29*nf), fingers sharing diffusion

.subckt kinvo_var_tx VARP VARN VTUNE VSSA
xmp VTUNE VARP VTUNE VSSA sky130_fd_pr__nfet_01v8 w=1260 l=0.5 nf=504 ad=365.4 as=365.4 pd=2812.32 ps=2812.32 $ three times the base varactor, 2.5 um fingers
xmn VTUNE VARN VTUNE VSSA sky130_fd_pr__nfet_01v8 w=1260 l=0.5 nf=504 ad=365.4 as=365.4 pd=2812.32 ps=2812.32 $ three times the base varactor, 2.5 um fingers
.ends kinvo_var_tx
