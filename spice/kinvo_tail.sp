.subckt kinvo_tail VDDA VSSA IBIAS EN ENB TAIL VGB VBN
* diffusion rule: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

* ibias series switch
* low-vt at l = 0.5 keeps the drop small at ss_cold and the leakage near 10 nA at ff_hot
xswitch IBIAS EN cascode VSSA sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* self-biased cascode input
* the resistor drop sets the mirror drain near 0.15 V, so the tail can fall to about 0.3 V
xrcas cascode mirror VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5
xmcin mirror cascode inputmid VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin inputmid mirror VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ low overdrive for headroom

* tail output, 72 unit fingers
xmcout TAIL cascode outputmid VSSA sky130_fd_pr__nfet_01v8_lvt w=720 l=0.15 nf=72 ad=208.8 as=208.8 pd=1481.8 ps=1481.8
xmout outputmid tailgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=1008 l=0.25 nf=72 ad=292.3 as=292.3 pd=2057.8 ps=2057.8 $ two spare fingers make up for the lower drain voltage

* dummy gates closing the outer end of each output half
xdummyc1 outputmid VSSA outputmid VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummyc2 outputmid VSSA outputmid VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummym1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdummym2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* dummy gates at both ends of the single-finger reference devices, each shorted to the strip it shares
xdummyr1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdummyr2 inputmid VSSA inputmid VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdummyr3 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdummyr4 auxmid VSSA auxmid VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdummyr5 inputmid VSSA inputmid VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummyr6 mirror VSSA mirror VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummyr7 auxmid VSSA auxmid VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummyr8 pgate VSSA pgate VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* the output gate is fed through a resistor so that the tail current rises after the pair gates at enable
* a tail current ahead of the gates holds the source near 0.1 V while the swing grows, and the swing then overshoots
xrtail mirror tailgate VSSA sky130_fd_pr__res_high_po w=0.35 l=6 $ about 6 kohm against the output gate

* pmos reference branch
xmcaux pgate cascode auxmid VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmaux auxmid mirror VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpd pgate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ low density, the replica leaves it 0.3 V at ss_cold

* gate bias replica
xmpr VGB pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2 $ 200 uA, twice the reference, to charge the pair gates quickly
* two single-finger instances, because the kit's nf=2 device at this width reads about 0.13 V higher than one finger
xmrep1 VGB VGB replica VSSA sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 nf=1 ad=0.967 as=0.967 pd=7.246 ps=7.246 $ two pair fingers at 100 uA each
xmrep2 VGB VGB replica VSSA sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 nf=1 ad=0.967 as=0.967 pd=7.246 ps=7.246
xrrep replica VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=5.36 $ 1.5 kohm lifts vgb by the 0.3 V tail headroom

* detector bias
xmpv VBN pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA
xmvbn VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xoffc cascode ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffm mirror ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofft tailgate ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp pgate EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg VGB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffv VBN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kinvo_tail
