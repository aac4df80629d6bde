osc
.param enable=1 tseed=38n

* supplies
vdda vdda 0 {vdd}
vsource supply 0 {vdd}
vreference reference 0 {vdd}

* ibias source, 100 uA from a cascoded pmos mirror
xpref refmid pbias reference reference sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xprefc pbias pcas refmid reference sky130_fd_pr__pfet_01v8_lvt w=20 l=1
iref pbias 0 100u
xpcas pcas pcas reference reference sky130_fd_pr__pfet_01v8_lvt w=3 l=1
icas pcas 0 100u
xpsrc sourcemid pbias supply supply sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xpsrcc ibias pcas sourcemid supply sky130_fd_pr__pfet_01v8_lvt w=20 l=1
* the low-voltage cascode reference has a second, non-physical solution, so its op is seeded
.nodeset v(pbias)={vdd-1.0} v(refmid)={vdd-0.3}

* enables
ven enable_drive 0 pwl(0 0 5n 0 5.1n {vdd*enable})
venb enableb_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd*(1-enable)})
ren enable_drive en 1k
renb enableb_drive enb 1k

* core
.include $ROOT/spice/kinvo_pair.sp
.include $ROOT/spice/kinvo_tail.sp
xcoil tankp tankn vdda coil
xpair tankp tankn vgb tail 0 kinvo_pair
xtail vdda 0 ibias en enb tail vgb vbn kinvo_tail

* tank load
* the mim stands in for the bank, the varactor and the buffer and detector inputs
xloadp tankp 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=46
xloadn tankn 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=46
* bank, varactor and buffer loss brings the differential rp near 230 ohm
rloss tankp tankn 1k

* detector bias load
xvbnload 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* seed, 0.13 fC into one side
* tseed is where the supply current first reaches 90% of its settled 7.1 mA at tt, and is repeated in the control block
iseed 0 tankp pulse(0 1.3u {tseed} 10p 10p 90p 1)

.save v(tankp) v(tankn) v(tail) v(vgb) v(xpair.gatep) i(vdda) i(vsource) i(ven) i(venb)
.save @m.xpair.xm1.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
tran 4p 300n 0 4p

* oscillation
let tseed = 38n
let t1 = 300n - 20n
let vdiff = v(tankp) - v(tankn)
let vds = v(tankp) - v(tail)
let vdg = v(tankp) - v(xpair.gatep)
let margin = vds - @m.xpair.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let iall = -(i(vdda) + i(vsource))
let vtop = -1
let vbottom = -1
let dpeak = -1
let t90 = -1
let tgrow = -1
let z1 = -1
let z2 = -1
let vts = -1
let iosc = -1
let mmin = -99
let vdgmax = -1
let vdsmax = -1
let ion = -1
meas tran vtop max v(tankp) from=$&t1 to=300n
meas tran vbottom min v(tankp) from=$&t1 to=300n
meas tran dpeak max vdiff from=$&t1 to=300n
let threshold = 0.9 * dpeak
meas tran t90 when vdiff=$&threshold rise=1 td=$&tseed
meas tran tgrow when vdiff=10m rise=1 td=$&tseed
meas tran z1 when vdiff=0 rise=1 td=$&t1
meas tran z2 when vdiff=0 rise=41 td=$&t1
meas tran vts find v(tail) at=$&tgrow
let tbefore = tseed - 2n
meas tran ion avg iall from=$&tbefore to=$&tseed
meas tran iosc avg iall from=$&t1 to=300n
meas tran mmin min margin from=$&t1 to=300n
meas tran vdgmax max vdg from=$&t1 to=300n
meas tran vdsmax max vds from=$&t1 to=300n

let amp = (vtop - vbottom) / 2
let tstart = (t90 - tseed) * 1e9
let freq = 40 / (z2 - z1) / 1e6
let idd = iosc * 1e3
let stress = vdgmax
if vdsmax > stress
  let stress = vdsmax
end

if vtop > 0
  echo "amp_v = $&amp"
else
  echo "amp_v = failed"
end
if t90 > tseed
  echo "t_start_ns = $&tstart"
else
  echo "t_start_ns = failed"
end
if z2 > z1
  echo "freq_mhz = $&freq"
else
  echo "freq_mhz = failed"
end
if iosc > 0
  echo "idd_ma = $&idd"
else
  echo "idd_ma = failed"
end
if tgrow > tseed
  echo "vtail_start_v = $&vts"
else
  echo "vtail_start_v = failed"
end
if mmin > -99
  echo "triode_margin_v = $&mmin"
else
  echo "triode_margin_v = failed"
end
if vdgmax > 0
  echo "vstress_v = $&stress"
else
  echo "vstress_v = failed"
end
let ionma = ion * 1e3
echo "i_before_seed_ma = $&ionma"

* power-down
alterparam enable=0
reset
tran 0.1n 20n
* each pin's signed mean, magnitudes summed
* a failed measure keeps its 1 A start value and fails the figure
let ivdda = 1
let isource = 1
let ien = 1
let ienb = 1
meas tran ivdda avg i(vdda) from=10n to=20n
meas tran isource avg i(vsource) from=10n to=20n
meas tran ien avg i(ven) from=10n to=20n
meas tran ienb avg i(venb) from=10n to=20n
let ipd = abs(ivdda) + abs(isource) + abs(ien) + abs(ienb)
let ipdua = ipd * 1e6
if ipd < 0.5
  echo "ipd_ua = $&ipdua"
else
  echo "ipd_ua = failed"
end
.endc
.end
