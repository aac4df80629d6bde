.subckt ibias_src VDDA IBIAS current=100u
iref nref 0 {current}

* reference branch cascoded like the output so both mirror devices see the same drain voltage
xmref nrs nref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xmrc nref ncasc nrs VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xmsrc nsrc nref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xmcas IBIAS ncasc nsrc VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* cascode gate 0.3 V under the mirror gate leaves the mirror just saturated
vcasc nref ncasc 0.3
.ends ibias_src
