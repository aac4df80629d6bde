* kinvo_var_tx: inversion-mode varactor pair across the transformer's primary
* mos junctions: ad = as = 0.29*w and pd = ps = 2*(w + 0.29*nf), fingers sharing diffusion

.subckt kinvo_var_tx VARP VARN VTUNE VSSA
xmp VTUNE VARP VTUNE VSSA sky130_fd_pr__nfet_01v8 w=925 l=0.8 nf=370 ad=268.25 as=268.25 pd=2064.6 ps=2064.6 $ l=0.8 for the largest C-V ratio beside the drawn wiring's capacitance, 370 fingers for the range and band at the extraction
xmn VTUNE VARN VTUNE VSSA sky130_fd_pr__nfet_01v8 w=925 l=0.8 nf=370 ad=268.25 as=268.25 pd=2064.6 ps=2064.6 $ l=0.8 for the largest C-V ratio beside the drawn wiring's capacitance, 370 fingers for the range and band at the extraction
.ends kinvo_var_tx
