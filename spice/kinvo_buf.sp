* self-biased clock buffer from one tank node
* junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt kinvo_buf IN OUT EN ENB VDDA VSSA

* input coupling
xcc gate IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, twice the inverter gate
cbottom IN VSSA 4f $ estimated bottom-plate load, kept on the tank side

* self-biased inverter
xp1 stage gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ twice the nfet, trip point near mid-supply
xn1 stage gate foot VSSA sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ about 0.8 mA at the trip point, input load near 60 fF
xn2 foot EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=78.96 ps=78.96 $ series switch, wide to keep gm

* feedback path
xtn stage EN feed VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stays well under the resistor at ss, 1.62 V, -40 C
xtp stage ENB feed VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, it leaks into the clamp in power-down
xrf feed gate VSSA sky130_fd_pr__res_high_po w=0.35 l=22 $ about 23 kohm, high-pass corner near 25 MHz

* power-down clamp
xnc gate ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the input low, stage goes high

* squaring inverter
xph head ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ header, stacks the off pull-up in power-down
xp3 OUT stage head VDDA sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16 $ strong side matches the first stage trip point
xn3 OUT stage VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weaker, the first stage nfet has a series switch
cwire OUT VSSA 10f $ wire-load estimate to the prescaler

.ends kinvo_buf
