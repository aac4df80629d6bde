kinvo_det threshold, clear and current

.param amp=0.15 ibias=10u tclear=110n

* supplies
vdet vdda 0 {vdd}
vlogic vlogic 0 {vdd}

* tank nodes in antiphase at 2.42 GHz
vtp tp_src 0 sin({vdd} {amp} 2.42g 0 0 0)
rtp tp_src tankp 20
vtn tn_src 0 sin({vdd} {amp} 2.42g 0 0 180)
rtn tn_src tankn 20

* reference clock and enable, enable falls at tclear
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rclk clk_src clk 100
vclken en_src 0 pulse(0 {vdd} 1n 100p 100p {tclear - 1n} 1)
rclken en_src clken 100

* tail bias diode
ibn vlogic vbn {ibias}
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdet tankp tankn clk clken vbn det vdda 0 kinvo_det
xload det 0 0 vlogic vlogic det_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set failed = 0

* A maximum step of 9.7 ps gives 43 points a tank cycle, off the clock's 4 ps grid. Each run ends
* after the decisions at 33.25 and 64.5 ns. The first decision, at 2 ns, comes
* before the rectified level has settled and can only read low.

* below threshold
alterparam amp = 0.15
reset
tran 4p 70n 0 9.7p
let det_max = -1
meas tran det_max max v(det) from=2n to=70n
let det_low_ok = (det_max lt 0.9) * (det_max gt -0.5)
set low_ok = "$&det_low_ok"
echo "det_low_ok = $&det_low_ok"
let i_det = 1
meas tran i_det avg i(vdet) from=33.25n to=64.5n
let idet_ua = -i_det * 1e6
echo "idet_ua = $&idet_ua"

* above threshold, then the clear after the enable falls at 70 ns
alterparam amp = 0.45
alterparam tclear = 70n
reset
tran 4p 120n 0 9.7p
let det_max = -1
meas tran det_max max v(det) from=2n to=70n
let after = -1
meas tran after max v(det) from=101.25n to=120n
let det_high_ok = det_max gt 0.9
set high_ok = "$&det_high_ok"
let det_clear_ok = (det_max gt 0.9) * (after lt 0.1) * (after gt -0.5)
echo "det_high_ok = $&det_high_ok"
echo "det_clear_ok = $&det_clear_ok"
let t_set = -1
meas tran t_set when v(det)=0.9 rise=1
let t_set_ns = t_set * 1e9
echo "t_set_ns = $&t_set_ns"
alterparam tclear = 110n

* bisection on the amplitude, 9 mV resolution
set low = 0.15
set high = 0.45
repeat 5
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam amp = $middle
  reset
  tran 4p 70n 0 9.7p
  let det_max = -1
  meas tran det_max max v(det) from=2n to=70n
  if det_max lt -0.5
    set failed = 1
  end
  if det_max gt 0.9
    set high = $middle
  else
    set low = $middle
  end
end
let valid = $low_ok * $high_ok
let det_thr_v = valid * $high - (1 - valid)
echo "det_thr_v = $&det_thr_v"

* power-down, bias off and enable low at time zero
alterparam ibias = 0
alterparam amp = 0
reset
op
let ipd_na = -i(vdet) * 1e9
echo "ipd_na = $&ipd_na"
echo "failed_measures = $failed"
.endc
.end
