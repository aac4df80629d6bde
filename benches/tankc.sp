tankc: large-signal capacitance and loss of the varactor pair and the bank
* each block gets its own antiphase tank drive, 0.64 v peak about vdd through 1 ohm

.param run=0
.param vt={run == 0 ? 0.2 : run == 1 ? 1.6 : 0.9}
.param code0={run - 2*floor(run/2)}
.param code1={floor(run/2) - 2*floor(run/4)}
.param code2={floor(run/4)}
.param unit_on={run == 0 ? 1 : 0}
.param enable=1
.param famp=0.64 fosc=2.42e9

* supplies
vdd vdda 0 {vdd}
vss vssa 0 0
vvb svb 0 1.65
rvb svb vvarb 1k
vtu stu 0 {vt}
rtu stu vtune 1k
ctu vtune 0 20p $ loop-filter shunt cap at the pin

* enables and code
* with enable=0 the bank wakes 1 ns into a transient
ven sen 0 pulse({enable*vdd} {vdd} 1n 100p 100p 1 2)
ren sen en 1k
venb senb 0 pulse({(1-enable)*vdd} 0 1n 100p 100p 1 2)
renb senb enb 1k
vc0 sc0 0 {code0*vdd}
rc0 sc0 c0 1k
vc1 sc1 0 {code1*vdd}
rc1 sc1 c1 1k
vc2 sc2 0 {code2*vdd}
rc2 sc2 c2 1k

* varactor pair
.include $ROOT/spice/kinvo_var.sp
.include $ROOT/spice/kinvo_bank.sp
vp_var sp_var 0 dc {vdd} sin({vdd} {famp} {fosc})
vn_var sn_var 0 dc {vdd} sin({vdd} {-famp} {fosc})
rp_var sp_var tp_var 1
rn_var sn_var tn_var 1
xvar tp_var tn_var vtune vvarb vssa kinvo_var

* bank
vp_bank sp_bank 0 dc {vdd} sin({vdd} {famp} {fosc})
vn_bank sn_bank 0 dc {vdd} sin({vdd} {-famp} {fosc})
rp_bank sp_bank tp_bank 1
rn_bank sn_bank tn_bank 1
xbank tp_bank tn_bank c0 c1 c2 en enb vdda vssa kinvo_bank

* lsb unit copy
* the same devices as the bank's bit 0, with its gate and divider replaced by sources
vp_unit sp_unit 0 dc {vdd} sin({vdd} {famp} {fosc})
vn_unit sn_unit 0 dc {vdd} sin({vdd} {-famp} {fosc})
rp_unit sp_unit tp_unit 1
rn_unit sn_unit tn_unit 1
vug sug 0 {unit_on*vdd}
rug sug ugate 1k
vub sub 0 {(1-unit_on)*vdd/2}
rub sub ubias 10k
xucp tp_unit ubp sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43
xucn tn_unit ubn sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43
cubp ubp vssa 5.4f
cubn ubn vssa 5.4f
xus ubp ugate ubn vssa sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
xugp ubp ugate vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xugn ubn ugate vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xurp ubias ubp vssa sky130_fd_pr__res_high_po w=0.35 l=30
xurn ubias ubn vssa sky130_fd_pr__res_high_po w=0.35 l=30

.control
set num_threads=1
set failcount = 0
set vgate_peak = failed
set vgs_peak = failed
set vgate16_peak = failed
set vplate_peak = failed
set vplate_lsb_peak = failed
set vds_peak = failed

* fourier window, cycles 100 to 140 of a 60 ns run on a 1 ps grid
* the first 40 ns let the varactor gates and the bank plates recover their bias
let w = 2*pi*2.42e9
let n1 = floor(100/2.42e9/1p + 0.5)
let n2 = floor(140/2.42e9/1p + 0.5) - 1
let cvar = vector(8)*0
let rpvar = vector(8)*0
let cbank = vector(8)*0
let rpbank = vector(8)*0
let cunit = vector(8)*0
let rpunit = vector(8)*0

* power-down leakage
alterparam enable=0
reset
op
let ipd = -i(vdd)*1e9
let ipd_varb = -i(vvb)*1e9
echo "ipd_na = $&ipd"
echo "ipd_varb_na = $&ipd_varb"

* bias current while running
alterparam enable=1
alterparam run=4
reset
op
let idd4 = -i(vdd)*1e6
echo "idd_bank_code4_ua = $&idd4"
alterparam run=0
reset
op
let idd0 = -i(vdd)*1e6
echo "idd_bank_code0_ua = $&idd0"
let plate0 = v(xbank.b0p)
let plate2 = v(xbank.b2p)
set plate0_final = "$&plate0"
set plate2_final = "$&plate2"
echo "vbias_off_lsb_v = $&plate0"
echo "vbias_off_msb_v = $&plate2"

* off-plate bias 156 ns after enable, code 0, no tank swing
alterparam enable=0
alterparam famp=0
reset
tran 10p 160n 0 50p
linearize
let nwake = floor(157n/10p + 0.5)
let wake_error = abs(v(xbank.b0p)[nwake] - $plate0_final)*1e3
let wake_error2 = abs(v(xbank.b2p)[nwake] - $plate2_final)*1e3
if wake_error2 > wake_error
  let wake_error = wake_error2
end
echo "vplate_wake_err_mv = $&wake_error"
alterparam enable=1
alterparam famp=0.64

* fundamental admittance per side
foreach k 0 1 2 3 4 5 6 7
  alterparam run=$k
  reset
  tran 1p 60n 0 4p
  linearize
  if $k = 0
    let vgate = vecmax(v(xvar.gatep)[n1,n2])
    let vgs = vecmax(v(xvar.gatep)[n1,n2] - v(vtune)[n1,n2])
    let vplate = vecmax(v(xbank.b2p)[n1,n2])
    let vplate_lsb = vecmax(v(xbank.b0p)[n1,n2])
    let vds = vecmax(v(xbank.b2p)[n1,n2] - v(xbank.b2n)[n1,n2])
    set vgate_peak = "$&vgate"
    set vgs_peak = "$&vgs"
    set vplate_peak = "$&vplate"
    set vplate_lsb_peak = "$&vplate_lsb"
    set vds_peak = "$&vds"
  end
  if $k = 1
    let vgate16 = vecmax(v(xvar.gatep)[n1,n2])
    set vgate16_peak = "$&vgate16"
  end
  let sn = sin(w*time)
  let cs = cos(w*time)
  foreach blk var bank unit
    let vmag = 0
    let cpf = 0
    let rp = 0
    let va = mean(v(tp_$blk)[n1,n2]*sn[n1,n2])
    let vb = mean(v(tp_$blk)[n1,n2]*cs[n1,n2])
    let ia = -mean(i(vp_$blk)[n1,n2]*sn[n1,n2])
    let ib = -mean(i(vp_$blk)[n1,n2]*cs[n1,n2])
    let m2 = va*va + vb*vb
    let vmag = 2*sqrt(m2)
    let cpf = (ib*va - ia*vb)/m2/w*1e12
    let rp = m2/(ia*va + ib*vb)
    if abs(vmag - 0.64) > 0.05
      let count = $failcount + 1
      set failcount = "$&count"
      echo "fourier check failed: run $k, $blk, v1 = $&vmag"
    end
    let c{$blk}[$k] = cpf
    let rp{$blk}[$k] = rp
  end
end

* varactor
let cvar02 = cvar[0]
let cvar09 = cvar[2]
let cvar16 = cvar[1]
let swing = cvar02 - cvar16
let rpvar02 = rpvar[0]
let rpvar09 = rpvar[2]
let rpvar16 = rpvar[1]
echo "cvar_02_pf = $&cvar02"
echo "cvar_09_pf = $&cvar09"
echo "cvar_16_pf = $&cvar16"
echo "cvar_swing_pf = $&swing"
echo "rpvar_02_ohm = $&rpvar02"
echo "rpvar_09_ohm = $&rpvar09"
echo "rpvar_16_ohm = $&rpvar16"
echo "vgate_var_peak_v = $vgate_peak"
echo "vgs_var_peak_v = $vgs_peak"
echo "vgate_var_peak_16_v = $vgate16_peak"

* bank
foreach k 0 1 2 3 4 5 6 7
  let value = cbank[$k]
  echo "cbank_code{$k}_pf = $&value"
end
let unit_on = cunit[0]
let unit_off = cunit[1]
let step = unit_on - unit_off
let step_bank = (cbank[7] - cbank[0])/7
let step_msb = (cbank[4] - cbank[3])/step_bank
let rpbank4 = rpbank[4]
let rpbank7 = rpbank[7]
let rpbank0 = rpbank[0]
let rpunit_on = rpunit[0]
echo "cunit_on_pf = $&unit_on"
echo "cunit_off_pf = $&unit_off"
echo "step_pf = $&step"
echo "step_bank_avg_pf = $&step_bank"
echo "step_msb_lsb = $&step_msb"
echo "rpbank_code0_ohm = $&rpbank0"
echo "rpbank_code4_ohm = $&rpbank4"
echo "rpbank_code7_ohm = $&rpbank7"
echo "rpunit_on_ohm = $&rpunit_on"
echo "vsw_off_peak_v = $vplate_peak"
echo "vsw_off_lsb_peak_v = $vplate_lsb_peak"
echo "vsw_off_vds_peak_v = $vds_peak"

* resonance with the 2 nh coil (3.06 ohm series), 0.51 pf per side from other blocks and wiring
let lcoil = 2e-9
let rcoil = 3.06
let cother = 0.51
let overlap = 1e9
foreach k 0 1 2 3 4 5 6 7
  let clow = (cbank[$k] + cvar02 + cother)*1e-12
  let chigh = (cbank[$k] + cvar16 + cother)*1e-12
  let cmid = (cbank[$k] + cvar09 + cother)*1e-12
  let flow = sqrt(2/(lcoil*clow) - (rcoil/lcoil)^2)/(2*pi)/1e6
  let fhigh = sqrt(2/(lcoil*chigh) - (rcoil/lcoil)^2)/(2*pi)/1e6
  let fmid = sqrt(2/(lcoil*cmid) - (rcoil/lcoil)^2)/(2*pi)/1e6
  echo "f_code{$k}_low_mhz = $&flow"
  echo "f_code{$k}_mid_mhz = $&fmid"
  echo "f_code{$k}_high_mhz = $&fhigh"
  if $k > 0
    let gap = fhigh - flow_prev
    if gap < overlap
      let overlap = gap
    end
  end
  let flow_prev = flow
end
echo "overlap_min_mhz = $&overlap"

echo "tankc_failures = $failcount"
.endc
.end
