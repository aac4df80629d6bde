* tspc divide-by-2 input stage of the prescaler
* junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29*nf)

.subckt psc_in CK Q VPSC VSS

* precharged input stage, data is the fed-back output
xm1 pre data VPSC VPSC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kept small, it only precharges
xm2 first CK pre VPSC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock load kept low
xm3 first data VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak pull-down, precharge wins

* evaluate stage
xm4 second CK VPSC VPSC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in one half period
xm5 second first foot VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked, sized up
xm6 foot CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked, sized up

* output stage
xm7 data second VPSC VPSC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-up against two stacked nfets
xm8 data CK tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
xm9 tail second VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down

* output buffer
xm10 Q data VPSC VPSC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the wire off the data node
xm11 Q data VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the wire off the data node
cwire Q VSS 5f $ wire-load estimate to the next divider stage

.ends psc_in
